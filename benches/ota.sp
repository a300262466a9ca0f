wurfold ota: open-loop differential gain of the drawn core with its bias
* ============================================================================
* ota.sp: DC gain of ota_core at mid-scale output
* ============================================================================

.include ../cells/bias.spice
.include ../cells/ladder.spice

.param cm   = {vdd/2}
.param vref = 0.8

* ----------------------------------------------------------------------------
* Supply, ladder and bias
* ----------------------------------------------------------------------------

vsupply  vdd    0  dc {vdd}

vsladt   sladt  0  dc {cm+vref/2}
vsladb   sladb  0  dc {cm-vref/2}
rladt    sladt  ladder_top     10
rladb    sladb  ladder_bottom  10
xladder  ladder_top ladder_bottom t3 t4 t5 0  ladder

xbias    vdd 0 vbp vbpc vbnc vbcm vcmi  bias

* ----------------------------------------------------------------------------
* Clocks held in the amplify phase
* ----------------------------------------------------------------------------

vphi1    cphi1   0  dc 0
vphi1b   cphi1b  0  dc {vdd}
vphi2    cphi2   0  dc {vdd}
vphi2b   cphi2b  0  dc 0
rphi1    cphi1   phi1   50
rphi1b   cphi1b  phi1b  50
rphi2    cphi2   phi2   50
rphi2b   cphi2b  phi2b  50

* ----------------------------------------------------------------------------
* Core in its amplify-phase network
* ----------------------------------------------------------------------------
* The summing nodes feed inn from outp and inp from outn, as in the stage.

xdut  vdd 0 gaten gatep outp outn t4 vbp vbpc vbnc vbcm cmo cmo
+     phi1 phi1b phi2 phi2b  ota_core

xcfp  topp  outp  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsp  topp  t4    sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcfn  topn  outn  sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsn  topn  t4    sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21

vinjp  gatep  topp  dc 0  ac 0
vinjn  gaten  topn  dc 0  ac 0

* ----------------------------------------------------------------------------
* Equal-RC bench resistors
* ----------------------------------------------------------------------------
* 1 Gohm per pF in parallel with each capacitor holds its steady charge:
* vcmi on the summing nodes with the outputs at t4, and t4 - vbcm across
* the CMFB capacitors (Cc 0.2 pF with Cr 0.1 pF across it in phi2). The
* DC point is then the closed-loop charge solution, and 10 Hz lies below
* the 1 ms time constant.

efp   outp  qfp  t4  vcmi  1
esp   t4    qsp  t4  vcmi  1
efn   outn  qfn  t4  vcmi  1
esn   t4    qsn  t4  vcmi  1
rqfp  qfp   topp  1e9  noisy=0
rqsp  qsp   topp  1e9  noisy=0
rqfn  qfn   topn  1e9  noisy=0
rqsn  qsn   topn  1e9  noisy=0

ecp   outp  qcp  t4  vbcm  1
ecn   outn  qcn  t4  vbcm  1
rqcp  qcp   cmo  3.3e9  noisy=0
rqcn  qcn   cmo  3.3e9  noisy=0

.control
set num_threads=1
op
let vod = v(outp) - v(outn)
let cm  = (v(outp) + v(outn))/2
let t4  = v(t4)
echo "vod $&vod" > op.txt
echo "cm $&cm" >> op.txt
echo "t4 $&t4" >> op.txt

alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 10 1 1g
let a = (v(outp) - v(outn))/(v(gaten) - v(gatep))
set wr_singlescale
set wr_vecnames
wrdata gain.txt a
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
