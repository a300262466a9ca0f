ota_op: operating point of ota_core at mid-scale and at full swing
* ============================================================================
* ota_op.sp: device operating points and saturation margins
* ============================================================================

.include hdr.spice
.include ../../../cells/ota_core.spice
.include ../../../cells/bias.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xbias    vdd   0  vbp  vbpc  vbnc  vbcm  vcmi  bias

* ----------------------------------------------------------------------------
* Supplies and clock levels
* ----------------------------------------------------------------------------

vsupply  vdd   0  {vdd}
vcmo     vcmo  0  {vdd/2}
vhigh    high  0  {vdd}
vlow     low   0  0

* ----------------------------------------------------------------------------
* Amplify phase around the OTA
* ----------------------------------------------------------------------------

xota     vdd 0 gaten gatep outp outn vcmo vbp vbpc vbnc cmo cmo
+        low high high low  ota_core

xcfp     topp  outp   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsp     topp  vcmo   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcfn     topn  outn   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21
xcsn     topn  vcmo   sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21

* Equal-RC bench resistors (1 Gohm per pF) hold the steady charge of each
* capacitor, so the DC point is the closed-loop charge solution.
* The CMFB pair is 100 times lower: the switches on cmo leak up to 0.2 nA
* at 85 C, which across 3.33 Gohm moved the output common mode by 0.4 V.
vqfp     qfp   outp   {vcmi_level-vdd/2}
rqfp     topp  qfp    1G
vqsp     qsp   vcmo   {vcmi_level-vdd/2}
rqsp     topp  qsp    1G
vqfn     qfn   outn   {vcmi_level-vdd/2}
rqfn     topn  qfn    1G
vqsn     qsn   vcmo   {vcmi_level-vdd/2}
rqsn     topn  qsn    1G
vqcp     qcp   cmo    {vdd/2-vbcm_level}
rqcp     outp  qcp    33.3Meg
vqcn     qcn   cmo    {vdd/2-vbcm_level}
rqcn     outn  qcn    33.3Meg

* A differential offset at the gates moves the outputs to full swing. With
* the DC feedback factor of 1/2, 0.2 V per gate gives 0.4 V per output.
voffp    gatep topp   0
voffn    gaten topn   0

.param vcmi_level = 0.6
.param vbcm_level = 0.7

.control
set num_threads=1

* PMOS devices by model
set pfet_lvt = ( xm11 xm1 xm1a xm2 xm2a )
set pfet_std = ( xm9a xm9b xm9 xm7a xm7b xm7 xm10a xm10b xm10 xm8a xm8b xm8 )

* bias levels into the charge sources
* Twice, because the first operating point starts from guessed charges and
* can leave the CMFB reference in another state.
op
let qtop = v(vcmi) - v(vcmo)
let qcm  = v(vcmo) - v(xota.vbcmf)
alter vqfp dc = $&qtop
alter vqsp dc = $&qtop
alter vqfn dc = $&qtop
alter vqsn dc = $&qtop
alter vqcp dc = $&qcm
alter vqcn dc = $&qcm
op
let qtop = v(vcmi) - v(vcmo)
let qcm  = v(vcmo) - v(xota.vbcmf)
alter vqfp dc = $&qtop
alter vqsp dc = $&qtop
alter vqfn dc = $&qtop
alter vqsn dc = $&qtop
alter vqcp dc = $&qcm
alter vqcn dc = $&qcm

* mid-scale, then outp low, then outp high
* The tallies are shell variables, because every op opens a new plot.
set worst_all = 1
set static_error = 0
foreach offset 0 0.2 -0.2
  alter voffp dc = $offset
  let negative = -$offset
  alter voffn dc = $&negative
  op
  let outp_v = v(outp)
  let outn_v = v(outn)
  let supply_ua = -1e6*i(vsupply)
  echo
  echo "offset $offset V per gate: outp $&outp_v  outn $&outn_v  supply_ua $&supply_ua"
  let vbcmf_v = v(xota.vbcmf)
  let cmo_v = v(cmo)
  echo "common-mode control: cmi $&cmo_v  vbcmf $&vbcmf_v"
  echo "device   id_ua        gm_id        vgs          vth          vds_margin"
  let worst = 1
  foreach d xm3a xm3b xm3 xm3c xm5a xm5b xm5c xm4a xm4b xm4 xm4c xm6a xm6b xm6c xm5 xm6 xm3d xm4d
    let id  = 1e6*@m.xota.{$d}.msky130_fd_pr__nfet_01v8[id]
    let gmid = @m.xota.{$d}.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xota.{$d}.msky130_fd_pr__nfet_01v8[id])
    let vgs = @m.xota.{$d}.msky130_fd_pr__nfet_01v8[vgs]
    let vth = @m.xota.{$d}.msky130_fd_pr__nfet_01v8[vth]
    let mar = @m.xota.{$d}.msky130_fd_pr__nfet_01v8[vds] - @m.xota.{$d}.msky130_fd_pr__nfet_01v8[vdsat]
    echo "$d  $&id  $&gmid  $&vgs  $&vth  $&mar"
    if mar lt worst
      let worst = mar
    end
  end
  foreach d $pfet_lvt
    let id  = -1e6*@m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[id]
    let gmid = @m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[id])
    let vgs = @m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vgs]
    let vth = @m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vth]
    let mar = abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "$d  $&id  $&gmid  $&vgs  $&vth  $&mar"
    if mar lt worst
      let worst = mar
    end
  end
  foreach d $pfet_std
    let id  = -1e6*@m.xota.{$d}.msky130_fd_pr__pfet_01v8[id]
    let gmid = @m.xota.{$d}.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8[id])
    let vgs = @m.xota.{$d}.msky130_fd_pr__pfet_01v8[vgs]
    let vth = @m.xota.{$d}.msky130_fd_pr__pfet_01v8[vth]
    let mar = abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "$d  $&id  $&gmid  $&vgs  $&vth  $&mar"
    if mar lt worst
      let worst = mar
    end
  end
  echo "worst_vds_margin  $&worst"
  let tally = $worst_all
  if worst lt tally
    set worst_all = "$&worst"
  end
  let swing_error = abs(abs(outp_v - outn_v) - 4 * abs($offset))
  let tally = $static_error
  if swing_error gt tally
    set static_error = "$&swing_error"
  end

  * deep-triode devices
  echo "device   vgs          vth          gds_us       r_kohm"
  foreach d xmr1 xmr2 xmr3 xmr4
    let vgs = @m.xota.{$d}.msky130_fd_pr__nfet_03v3_nvt[vgs]
    let vth = @m.xota.{$d}.msky130_fd_pr__nfet_03v3_nvt[vth]
    let gds = 1e6*@m.xota.{$d}.msky130_fd_pr__nfet_03v3_nvt[gds]
    let res = 1e3/gds
    echo "$d  $&vgs  $&vth  $&gds  $&res"
  end
end

* Verdict
* Every device of the output stacks, the mirrors, the tail and the quad must
* keep 80 mV above saturation at mid-scale and at both full swings. The
* bench closes the loop with a DC feedback factor of 1/2 rather than the
* stage's 0.43, so the 0.6 mV static share of the settling budget is
* 0.52 mV of full-swing error here.
let margin_mv = 1000 * $worst_all
let static_error_mv = 1000 * $static_error
echo
if margin_mv ge 80 and static_error_mv le 0.52
  echo "verdict pass worst_vds_margin_mv=$&margin_mv static_error_mv=$&static_error_mv"
else
  echo "verdict fail worst_vds_margin_mv=$&margin_mv static_error_mv=$&static_error_mv"
end
.endc

.end
