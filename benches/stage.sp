wurfold stage: 16 conversions of the closed stage with its next-stage load
* ============================================================================
* stage.sp: closed-stage transient, residue and power
* ============================================================================

.include ../cells/wurfold_stage.spice
.include ../cells/sampler.spice

.param ripple = 0
.param rh     = {ripple/2}
.param clock_start = 0
.param amplify     = 45n
.param cm     = {vdd/2}
.param vref   = 0.8
.param lvcmi  = 0.5

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------
* Differential input per conversion. Full-scale reversals run under both
* ripple polarities (conversions 1 to 3 and 8 to 11), and four inputs sit
* within 10 mV of a threshold.

.param vin0  =  0      vin1  =  0.8    vin2  = -0.8    vin3  =  0.8
.param vin4  =  0.21   vin5  = -0.21   vin6  = -0.19   vin7  =  0.1
.param vin8  = -0.8    vin9  =  0.8    vin10 = -0.8    vin11 =  0.8
.param vin12 =  0      vin13 =  0.19   vin14 =  0.5    vin15 = -0.5

* Level left on the next stage in its own amplify phase, opposite in sign
* to the coming residue, so that each conversion starts the load a full
* scale away.

.param lvl0  =  0.8    lvl1  = -0.8    lvl2  =  0.8    lvl3  = -0.8
.param lvl4  =  0.8    lvl5  = -0.8    lvl6  =  0.8    lvl7  = -0.8
.param lvl8  =  0.8    lvl9  = -0.8    lvl10 =  0.8    lvl11 = -0.8
.param lvl12 =  0.8    lvl13 = -0.8    lvl14 = -0.8    lvl15 =  0.8

* ----------------------------------------------------------------------------
* Supply with ripple
* ----------------------------------------------------------------------------
* Square ripple edges sit at 90 ns (4 ns before the residue is held) and
* 46.5 ns (phi1e falling). The edge at 846.5 ns is left out, so the edge
* before the measuring instant rises in conversions 0 to 7 and falls in 8
* to 15.

vsupply  vdd_dc  0    dc {vdd}
vripple  vdd     vdd_dc  pwl(
+ 0n {-rh}  89.5n {-rh}  90.5n {rh}  146n {rh}  147n {-rh}  189.5n {-rh}
+ 190.5n {rh}  246n {rh}  247n {-rh}  289.5n {-rh}  290.5n {rh}  346n {rh}
+ 347n {-rh}  389.5n {-rh}  390.5n {rh}  446n {rh}  447n {-rh}  489.5n {-rh}
+ 490.5n {rh}  546n {rh}  547n {-rh}  589.5n {-rh}  590.5n {rh}  646n {rh}
+ 647n {-rh}  689.5n {-rh}  690.5n {rh}  746n {rh}  747n {-rh}  789.5n {-rh}
+ 790.5n {rh}  889.5n {rh}  890.5n {-rh}  946n {-rh}  947n {rh}  989.5n {rh}
+ 990.5n {-rh}  1046n {-rh}  1047n {rh}  1089.5n {rh}  1090.5n {-rh}  1146n {-rh}
+ 1147n {rh}  1189.5n {rh}  1190.5n {-rh}  1246n {-rh}  1247n {rh}  1289.5n {rh}
+ 1290.5n {-rh}  1346n {-rh}  1347n {rh}  1389.5n {rh}  1390.5n {-rh}  1446n {-rh}
+ 1447n {rh}  1489.5n {rh}  1490.5n {-rh}  1546n {-rh}  1547n {rh}  1589.5n {rh}
+ 1590.5n {-rh} )

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* The input moves 4 ns before each sampling phase, while the input switches
* are open.

vsinp  sinp  0  pwl(
+ 0 {cm+0.5*vin0}  95n {cm+0.5*vin0}  96n {cm+0.5*vin1}  195n {cm+0.5*vin1}
+ 196n {cm+0.5*vin2}  295n {cm+0.5*vin2}  296n {cm+0.5*vin3}  395n {cm+0.5*vin3}
+ 396n {cm+0.5*vin4}  495n {cm+0.5*vin4}  496n {cm+0.5*vin5}  595n {cm+0.5*vin5}
+ 596n {cm+0.5*vin6}  695n {cm+0.5*vin6}  696n {cm+0.5*vin7}  795n {cm+0.5*vin7}
+ 796n {cm+0.5*vin8}  895n {cm+0.5*vin8}  896n {cm+0.5*vin9}  995n {cm+0.5*vin9}
+ 996n {cm+0.5*vin10}  1095n {cm+0.5*vin10}  1096n {cm+0.5*vin11}  1195n {cm+0.5*vin11}
+ 1196n {cm+0.5*vin12}  1295n {cm+0.5*vin12}  1296n {cm+0.5*vin13}  1395n {cm+0.5*vin13}
+ 1396n {cm+0.5*vin14}  1495n {cm+0.5*vin14}  1496n {cm+0.5*vin15} )
vsinn  sinn  0  pwl(
+ 0 {cm-0.5*vin0}  95n {cm-0.5*vin0}  96n {cm-0.5*vin1}  195n {cm-0.5*vin1}
+ 196n {cm-0.5*vin2}  295n {cm-0.5*vin2}  296n {cm-0.5*vin3}  395n {cm-0.5*vin3}
+ 396n {cm-0.5*vin4}  495n {cm-0.5*vin4}  496n {cm-0.5*vin5}  595n {cm-0.5*vin5}
+ 596n {cm-0.5*vin6}  695n {cm-0.5*vin6}  696n {cm-0.5*vin7}  795n {cm-0.5*vin7}
+ 796n {cm-0.5*vin8}  895n {cm-0.5*vin8}  896n {cm-0.5*vin9}  995n {cm-0.5*vin9}
+ 996n {cm-0.5*vin10}  1095n {cm-0.5*vin10}  1096n {cm-0.5*vin11}  1195n {cm-0.5*vin11}
+ 1196n {cm-0.5*vin12}  1295n {cm-0.5*vin12}  1296n {cm-0.5*vin13}  1395n {cm-0.5*vin13}
+ 1396n {cm-0.5*vin14}  1495n {cm-0.5*vin14}  1496n {cm-0.5*vin15} )

* ----------------------------------------------------------------------------
* Next-stage load levels
* ----------------------------------------------------------------------------

vslp   slp   0  pwl(
+ 0 {cm+0.5*lvl0}  105n {cm+0.5*lvl0}  106n {cm+0.5*lvl1}  205n {cm+0.5*lvl1}
+ 206n {cm+0.5*lvl2}  305n {cm+0.5*lvl2}  306n {cm+0.5*lvl3}  405n {cm+0.5*lvl3}
+ 406n {cm+0.5*lvl4}  505n {cm+0.5*lvl4}  506n {cm+0.5*lvl5}  605n {cm+0.5*lvl5}
+ 606n {cm+0.5*lvl6}  705n {cm+0.5*lvl6}  706n {cm+0.5*lvl7}  805n {cm+0.5*lvl7}
+ 806n {cm+0.5*lvl8}  905n {cm+0.5*lvl8}  906n {cm+0.5*lvl9}  1005n {cm+0.5*lvl9}
+ 1006n {cm+0.5*lvl10}  1105n {cm+0.5*lvl10}  1106n {cm+0.5*lvl11}  1205n {cm+0.5*lvl11}
+ 1206n {cm+0.5*lvl12}  1305n {cm+0.5*lvl12}  1306n {cm+0.5*lvl13}  1405n {cm+0.5*lvl13}
+ 1406n {cm+0.5*lvl14}  1505n {cm+0.5*lvl14}  1506n {cm+0.5*lvl15} )
vsln   sln   0  pwl(
+ 0 {cm-0.5*lvl0}  105n {cm-0.5*lvl0}  106n {cm-0.5*lvl1}  205n {cm-0.5*lvl1}
+ 206n {cm-0.5*lvl2}  305n {cm-0.5*lvl2}  306n {cm-0.5*lvl3}  405n {cm-0.5*lvl3}
+ 406n {cm-0.5*lvl4}  505n {cm-0.5*lvl4}  506n {cm-0.5*lvl5}  605n {cm-0.5*lvl5}
+ 606n {cm-0.5*lvl6}  705n {cm-0.5*lvl6}  706n {cm-0.5*lvl7}  805n {cm-0.5*lvl7}
+ 806n {cm-0.5*lvl8}  905n {cm-0.5*lvl8}  906n {cm-0.5*lvl9}  1005n {cm-0.5*lvl9}
+ 1006n {cm-0.5*lvl10}  1105n {cm-0.5*lvl10}  1106n {cm-0.5*lvl11}  1205n {cm-0.5*lvl11}
+ 1206n {cm-0.5*lvl12}  1305n {cm-0.5*lvl12}  1306n {cm-0.5*lvl13}  1405n {cm-0.5*lvl13}
+ 1406n {cm-0.5*lvl14}  1505n {cm-0.5*lvl14}  1506n {cm-0.5*lvl15} )

.include stage_fixture.spice

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start levels and warm-up
* ----------------------------------------------------------------------------
* A first run of 40 ns in phi1 lets the common-mode loop settle the CMFB
* node at the level that the balancing sources need, with t4 - vbcmf across
* the sensing capacitors, the charge that the refresh capacitors give them.
* Switch charge moves the steady charge some mV from this, and the
* switched-capacitor loop takes only about a third of the rest out per
* conversion. So conversion 0, whose input is zero, is then run seven
* times, each starting from the output common mode and CMFB node that the
* one before left at 100 ns, in phi1 as at the start. Only these two carry
* charge from one conversion to the next, because every other floating
* plate is reset in phi1. Each run's change of the two levels is added to
* their offsets in mV (out_mv, cmfb_mv) on the first estimate, measured
* against the levels the run started from, so the levels carry their
* steps below a microvolt. The offsets live in shell variables, because
* each tran starts a plot that does not see the vectors of the one before.
* The common mode at the hold of each run goes to stage_warmup.txt in mV
* from t4, from which the post-processor extrapolates the drift still to
* come. A failed measure keeps the zero it
* is given before, which the post-processor refuses. The warm-up measures
* take the names of the sequence's, because signoff lists only 30 names on
* a bench's figure line and the row figures must stay on it: s_rp and s_rn
* hold the levels a run starts from.

tran 0.02n 40n 0 0.1n
meas tran start_t4    find v(xdut.xcore.t4)    at=0
meas tran start_vbcm  find v(xdut.xcore.xota.vbcmf)  at=0
meas tran start_cmfb  find v(xdut.cmfb)        at=40n
let start_out = start_cmfb + start_t4 - start_vbcm
alterparam out_base = $&start_out
alterparam cmfb_base = $&start_cmfb
reset

set outmv = 0
set cmfbmv = 0
echo "run cm_t4_mv t4" > stage_warmup.txt
foreach run 0 1 2 3 4 5 6
  tran 0.02n 100.5n 0 0.1n
  let cmout = (v(voutp) + v(voutn))/2
  let s_op = 0
  let s_on = 0
  meas tran s_op        find v(voutp)          at=94.25n
  meas tran s_on        find v(voutn)          at=94.25n
  meas tran s_t4        find v(xdut.xcore.t4)  at=94.25n
  meas tran s_rp        find cmout             at=0
  meas tran s_rn        find v(xdut.cmfb)      at=0
  meas tran start_out   find cmout             at=100n
  meas tran start_cmfb  find v(xdut.cmfb)      at=100n
  let s_cm = ((s_op + s_on)/2 - s_t4)*1e3
  echo "$run $&s_cm $&s_t4" >> stage_warmup.txt
  let out_mv = $outmv + (start_out - s_rp)*1e3
  let cmfb_mv = $cmfbmv + (start_cmfb - s_rn)*1e3
  set outmv = "$&out_mv"
  set cmfbmv = "$&cmfb_mv"
  alterparam out_mv = $outmv
  alterparam cmfb_mv = $cmfbmv
  reset
end

save vdd vdd_dc sinp sinn srefp srefn vrefp vrefn voutp voutn d1 d0 i(vsupply)
+ xloadp.sample ltopp xloadn.sample ltopn xdut.xcore.t4
tran 0.02n 1601n 0 0.1n

let power = -v(vdd)*i(vsupply)
meas tran power_w avg power from=200n to=1600n
let power_mw = power_w*1e3
print power_mw

* ----------------------------------------------------------------------------
* Samples per conversion
* ----------------------------------------------------------------------------
* The held residue is the voltage across the load's capacitors, taken after
* the load's phi1e has fallen (94.25 ns) and as its extremes over the last
* 2 ns before (92 ns to 94 ns). The output extremes cover both non-overlap
* gaps with 0.5 ns for the clock edges at each end.

let held  = (v(xloadp.sample) - v(ltopp)) - (v(xloadn.sample) - v(ltopn))
let cmout = (v(voutp) + v(voutn))/2

meas tran s_vdd find v(vdd_dc) at=1n
echo "supply $&s_vdd" > stage_samples.txt
echo "conversion vin d1 d0 held held_min held_max vout cm t4 vref_pins vref_source" >> stage_samples.txt
echo "conversion gap cm_min cm_max outp_min outp_max outn_min outn_max" > stage_gaps.txt
let k = 0
while k < 16
  let t_in   = k*100n + 46.9n
  let t_code = k*100n + 90n
  let t_late = k*100n + 92n
  let t_open = k*100n + 94n
  let t_hold = k*100n + 94.25n
  meas tran s_inp  find v(sinp)  at=$&t_in
  meas tran s_inn  find v(sinn)  at=$&t_in
  meas tran s_d1   find v(d1)    at=$&t_code
  meas tran s_d0   find v(d0)    at=$&t_code
  meas tran s_held find held     at=$&t_hold
  meas tran s_hmin min  held     from=$&t_late to=$&t_open
  meas tran s_hmax max  held     from=$&t_late to=$&t_open
  meas tran s_op   find v(voutp) at=$&t_hold
  meas tran s_on   find v(voutn) at=$&t_hold
  meas tran s_t4   find v(xdut.xcore.t4) at=$&t_hold
  meas tran s_rp   find v(vrefp) at=$&t_hold
  meas tran s_rn   find v(vrefn) at=$&t_hold
  meas tran s_sp   find v(srefp) at=$&t_hold
  meas tran s_sn   find v(srefn) at=$&t_hold
  let s_vin  = s_inp - s_inn
  let s_vout = s_op - s_on
  let s_cm   = (s_op + s_on)/2
  let s_pins = s_rp - s_rn
  let s_src  = s_sp - s_sn
  echo "$&k $&s_vin $&s_d1 $&s_d0 $&s_held $&s_hmin $&s_hmax $&s_vout $&s_cm $&s_t4 $&s_pins $&s_src" >> stage_samples.txt

  * gaps after phi1 (46.5 ns to 50 ns) and after phi2 (94 ns to 100.5 ns)
  let gap = 0
  while gap < 2
    let t_from = k*100n + 46.5n + gap*47.5n
    let t_to   = t_from + 3.5n + gap*3n
    let g_start = 46.5 + gap*47.5
    meas tran g_cmin min cmout   from=$&t_from to=$&t_to
    meas tran g_cmax max cmout   from=$&t_from to=$&t_to
    meas tran g_pmin min v(voutp) from=$&t_from to=$&t_to
    meas tran g_pmax max v(voutp) from=$&t_from to=$&t_to
    meas tran g_nmin min v(voutn) from=$&t_from to=$&t_to
    meas tran g_nmax max v(voutn) from=$&t_from to=$&t_to
    echo "$&k $&g_start $&g_cmin $&g_cmax $&g_pmin $&g_pmax $&g_nmin $&g_nmax" >> stage_gaps.txt
    let gap = gap + 1
  end
  let k = k + 1
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
