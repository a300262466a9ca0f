wurfold stage: conversions of the closed stage with its next-stage load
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

* The ripple run goes on to conversion 28, for the supply edges of its own.
.param conversions = {ripple > 0 ? 29 : 16}
.csparam conversions = {conversions}
.csparam ripple_pp   = {ripple}

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------
* Differential input per conversion. Four inputs sit within 10 mV of a
* threshold. Conversions 16 to 28 are full-scale residues in pairs of one
* sign, run under the ripple alone.

.param vin0  =     0   vin1  =   0.8   vin2  =  -0.8   vin3  =   0.8
.param vin4  =  0.21   vin5  = -0.21   vin6  = -0.19   vin7  =   0.1
.param vin8  =  -0.8   vin9  =   0.8   vin10 =  -0.8   vin11 =   0.8
.param vin12 =     0   vin13 =  0.19   vin14 =   0.5   vin15 =  -0.5
.param vin16 =  -0.8   vin17 =   0.8   vin18 =   0.8   vin19 =  -0.8
.param vin20 =  -0.8   vin21 =   0.8   vin22 =   0.8   vin23 =  -0.8
.param vin24 =  -0.8   vin25 =   0.8   vin26 =   0.8   vin27 =  -0.8
.param vin28 =  -0.8

* Level left on the next stage in its own amplify phase, opposite in sign
* to the coming residue, so that each conversion starts the load a full
* scale away.

.param lvl0  =   0.8   lvl1  =  -0.8   lvl2  =   0.8   lvl3  =  -0.8
.param lvl4  =   0.8   lvl5  =  -0.8   lvl6  =   0.8   lvl7  =  -0.8
.param lvl8  =   0.8   lvl9  =  -0.8   lvl10 =   0.8   lvl11 =  -0.8
.param lvl12 =   0.8   lvl13 =  -0.8   lvl14 =  -0.8   lvl15 =   0.8
.param lvl16 =   0.8   lvl17 =  -0.8   lvl18 =  -0.8   lvl19 =   0.8
.param lvl20 =   0.8   lvl21 =  -0.8   lvl22 =  -0.8   lvl23 =   0.8
.param lvl24 =   0.8   lvl25 =  -0.8   lvl26 =  -0.8   lvl27 =   0.8
.param lvl28 =   0.8

* ----------------------------------------------------------------------------
* Supply with ripple
* ----------------------------------------------------------------------------
* One 1 ns edge a conversion at most, centred the given time before the
* load's switch opens at 94 ns, so that the supply holds each level for
* about 100 ns before it. Every full-scale polarity meets a rising and a
* falling edge at 2, 3, 3.5, 4 and 5 ns before the hold: conversions 1, 2,
* 8 and 9 at 2 ns, 3, 10, 11 and 16 at 3 ns, 17 to 20 at 3.5 ns, 21 to 24 at
* 4 ns and 25 to 28 at 5 ns. Conversions 0, 7 and 15 have no edge, so the
* direction turns over against the sign of the input.

.func edge(conversion, before) {conversion*100n + 94n - before*1n}

vsupply  vdd_dc  0    dc {vdd}
vripple  vdd     vdd_dc  pwl(
+ 0  {-rh}
+ {edge(1,2)-0.5n}  {-rh}  {edge(1,2)+0.5n}  {rh}
+ {edge(2,2)-0.5n}  {rh}  {edge(2,2)+0.5n}  {-rh}
+ {edge(3,3)-0.5n}  {-rh}  {edge(3,3)+0.5n}  {rh}
+ {edge(4,4)-0.5n}  {rh}  {edge(4,4)+0.5n}  {-rh}
+ {edge(5,4)-0.5n}  {-rh}  {edge(5,4)+0.5n}  {rh}
+ {edge(6,4)-0.5n}  {rh}  {edge(6,4)+0.5n}  {-rh}
+ {edge(8,2)-0.5n}  {-rh}  {edge(8,2)+0.5n}  {rh}
+ {edge(9,2)-0.5n}  {rh}  {edge(9,2)+0.5n}  {-rh}
+ {edge(10,3)-0.5n}  {-rh}  {edge(10,3)+0.5n}  {rh}
+ {edge(11,3)-0.5n}  {rh}  {edge(11,3)+0.5n}  {-rh}
+ {edge(12,4)-0.5n}  {-rh}  {edge(12,4)+0.5n}  {rh}
+ {edge(13,4)-0.5n}  {rh}  {edge(13,4)+0.5n}  {-rh}
+ {edge(14,4)-0.5n}  {-rh}  {edge(14,4)+0.5n}  {rh}
+ {edge(16,3)-0.5n}  {rh}  {edge(16,3)+0.5n}  {-rh}
+ {edge(17,3.5)-0.5n}  {-rh}  {edge(17,3.5)+0.5n}  {rh}
+ {edge(18,3.5)-0.5n}  {rh}  {edge(18,3.5)+0.5n}  {-rh}
+ {edge(19,3.5)-0.5n}  {-rh}  {edge(19,3.5)+0.5n}  {rh}
+ {edge(20,3.5)-0.5n}  {rh}  {edge(20,3.5)+0.5n}  {-rh}
+ {edge(21,4)-0.5n}  {-rh}  {edge(21,4)+0.5n}  {rh}
+ {edge(22,4)-0.5n}  {rh}  {edge(22,4)+0.5n}  {-rh}
+ {edge(23,4)-0.5n}  {-rh}  {edge(23,4)+0.5n}  {rh}
+ {edge(24,4)-0.5n}  {rh}  {edge(24,4)+0.5n}  {-rh}
+ {edge(25,5)-0.5n}  {-rh}  {edge(25,5)+0.5n}  {rh}
+ {edge(26,5)-0.5n}  {rh}  {edge(26,5)+0.5n}  {-rh}
+ {edge(27,5)-0.5n}  {-rh}  {edge(27,5)+0.5n}  {rh}
+ {edge(28,5)-0.5n}  {rh}  {edge(28,5)+0.5n}  {-rh} )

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
+ 1396n {cm+0.5*vin14}  1495n {cm+0.5*vin14}  1496n {cm+0.5*vin15}  1595n {cm+0.5*vin15}
+ 1596n {cm+0.5*vin16}  1695n {cm+0.5*vin16}  1696n {cm+0.5*vin17}  1795n {cm+0.5*vin17}
+ 1796n {cm+0.5*vin18}  1895n {cm+0.5*vin18}  1896n {cm+0.5*vin19}  1995n {cm+0.5*vin19}
+ 1996n {cm+0.5*vin20}  2095n {cm+0.5*vin20}  2096n {cm+0.5*vin21}  2195n {cm+0.5*vin21}
+ 2196n {cm+0.5*vin22}  2295n {cm+0.5*vin22}  2296n {cm+0.5*vin23}  2395n {cm+0.5*vin23}
+ 2396n {cm+0.5*vin24}  2495n {cm+0.5*vin24}  2496n {cm+0.5*vin25}  2595n {cm+0.5*vin25}
+ 2596n {cm+0.5*vin26}  2695n {cm+0.5*vin26}  2696n {cm+0.5*vin27}  2795n {cm+0.5*vin27}
+ 2796n {cm+0.5*vin28} )
vsinn  sinn  0  pwl(
+ 0 {cm-0.5*vin0}  95n {cm-0.5*vin0}  96n {cm-0.5*vin1}  195n {cm-0.5*vin1}
+ 196n {cm-0.5*vin2}  295n {cm-0.5*vin2}  296n {cm-0.5*vin3}  395n {cm-0.5*vin3}
+ 396n {cm-0.5*vin4}  495n {cm-0.5*vin4}  496n {cm-0.5*vin5}  595n {cm-0.5*vin5}
+ 596n {cm-0.5*vin6}  695n {cm-0.5*vin6}  696n {cm-0.5*vin7}  795n {cm-0.5*vin7}
+ 796n {cm-0.5*vin8}  895n {cm-0.5*vin8}  896n {cm-0.5*vin9}  995n {cm-0.5*vin9}
+ 996n {cm-0.5*vin10}  1095n {cm-0.5*vin10}  1096n {cm-0.5*vin11}  1195n {cm-0.5*vin11}
+ 1196n {cm-0.5*vin12}  1295n {cm-0.5*vin12}  1296n {cm-0.5*vin13}  1395n {cm-0.5*vin13}
+ 1396n {cm-0.5*vin14}  1495n {cm-0.5*vin14}  1496n {cm-0.5*vin15}  1595n {cm-0.5*vin15}
+ 1596n {cm-0.5*vin16}  1695n {cm-0.5*vin16}  1696n {cm-0.5*vin17}  1795n {cm-0.5*vin17}
+ 1796n {cm-0.5*vin18}  1895n {cm-0.5*vin18}  1896n {cm-0.5*vin19}  1995n {cm-0.5*vin19}
+ 1996n {cm-0.5*vin20}  2095n {cm-0.5*vin20}  2096n {cm-0.5*vin21}  2195n {cm-0.5*vin21}
+ 2196n {cm-0.5*vin22}  2295n {cm-0.5*vin22}  2296n {cm-0.5*vin23}  2395n {cm-0.5*vin23}
+ 2396n {cm-0.5*vin24}  2495n {cm-0.5*vin24}  2496n {cm-0.5*vin25}  2595n {cm-0.5*vin25}
+ 2596n {cm-0.5*vin26}  2695n {cm-0.5*vin26}  2696n {cm-0.5*vin27}  2795n {cm-0.5*vin27}
+ 2796n {cm-0.5*vin28} )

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
+ 1406n {cm+0.5*lvl14}  1505n {cm+0.5*lvl14}  1506n {cm+0.5*lvl15}  1605n {cm+0.5*lvl15}
+ 1606n {cm+0.5*lvl16}  1705n {cm+0.5*lvl16}  1706n {cm+0.5*lvl17}  1805n {cm+0.5*lvl17}
+ 1806n {cm+0.5*lvl18}  1905n {cm+0.5*lvl18}  1906n {cm+0.5*lvl19}  2005n {cm+0.5*lvl19}
+ 2006n {cm+0.5*lvl20}  2105n {cm+0.5*lvl20}  2106n {cm+0.5*lvl21}  2205n {cm+0.5*lvl21}
+ 2206n {cm+0.5*lvl22}  2305n {cm+0.5*lvl22}  2306n {cm+0.5*lvl23}  2405n {cm+0.5*lvl23}
+ 2406n {cm+0.5*lvl24}  2505n {cm+0.5*lvl24}  2506n {cm+0.5*lvl25}  2605n {cm+0.5*lvl25}
+ 2606n {cm+0.5*lvl26}  2705n {cm+0.5*lvl26}  2706n {cm+0.5*lvl27}  2805n {cm+0.5*lvl27}
+ 2806n {cm+0.5*lvl28} )
vsln   sln   0  pwl(
+ 0 {cm-0.5*lvl0}  105n {cm-0.5*lvl0}  106n {cm-0.5*lvl1}  205n {cm-0.5*lvl1}
+ 206n {cm-0.5*lvl2}  305n {cm-0.5*lvl2}  306n {cm-0.5*lvl3}  405n {cm-0.5*lvl3}
+ 406n {cm-0.5*lvl4}  505n {cm-0.5*lvl4}  506n {cm-0.5*lvl5}  605n {cm-0.5*lvl5}
+ 606n {cm-0.5*lvl6}  705n {cm-0.5*lvl6}  706n {cm-0.5*lvl7}  805n {cm-0.5*lvl7}
+ 806n {cm-0.5*lvl8}  905n {cm-0.5*lvl8}  906n {cm-0.5*lvl9}  1005n {cm-0.5*lvl9}
+ 1006n {cm-0.5*lvl10}  1105n {cm-0.5*lvl10}  1106n {cm-0.5*lvl11}  1205n {cm-0.5*lvl11}
+ 1206n {cm-0.5*lvl12}  1305n {cm-0.5*lvl12}  1306n {cm-0.5*lvl13}  1405n {cm-0.5*lvl13}
+ 1406n {cm-0.5*lvl14}  1505n {cm-0.5*lvl14}  1506n {cm-0.5*lvl15}  1605n {cm-0.5*lvl15}
+ 1606n {cm-0.5*lvl16}  1705n {cm-0.5*lvl16}  1706n {cm-0.5*lvl17}  1805n {cm-0.5*lvl17}
+ 1806n {cm-0.5*lvl18}  1905n {cm-0.5*lvl18}  1906n {cm-0.5*lvl19}  2005n {cm-0.5*lvl19}
+ 2006n {cm-0.5*lvl20}  2105n {cm-0.5*lvl20}  2106n {cm-0.5*lvl21}  2205n {cm-0.5*lvl21}
+ 2206n {cm-0.5*lvl22}  2305n {cm-0.5*lvl22}  2306n {cm-0.5*lvl23}  2405n {cm-0.5*lvl23}
+ 2406n {cm-0.5*lvl24}  2505n {cm-0.5*lvl24}  2506n {cm-0.5*lvl25}  2605n {cm-0.5*lvl25}
+ 2606n {cm-0.5*lvl26}  2705n {cm-0.5*lvl26}  2706n {cm-0.5*lvl27}  2805n {cm-0.5*lvl27}
+ 2806n {cm-0.5*lvl28} )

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
*
* The warm-up runs at reltol = 1e-5, set again after every reset, because
* its steps are judged down to 10 uV. At the sign-off's 1e-4 they wandered
* by some 20 uV from run to run, and at sf, 1.62 V, 85 C a step of 15.6 uV
* followed one of 14.0 uV. The sequence after the last reset runs at the
* configuration's 1e-4.

option reltol=1e-5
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
  option reltol=1e-5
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
+ i(vloadsupply) xloadp.sample ltopp xloadn.sample ltopn xdut.xcore.t4
let t_stop = conversions*100n + 1n
tran 0.02n $&t_stop 0 0.1n

* the load's own bias cell left out
let power = -v(vdd)*(i(vsupply) + i(vloadsupply))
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
let wave  = v(vdd) - v(vdd_dc)

meas tran s_vdd find v(vdd_dc) at=1n
echo "supply $&s_vdd" > stage_samples.txt
echo "conversion vin d1 d0 held held_min held_max vout cm t4 vref_pins vref_source" >> stage_samples.txt
echo "conversion gap cm_min cm_max outp_min outp_max outn_min outn_max" > stage_gaps.txt
echo "ripple $&ripple_pp" > stage_edges.txt
echo "conversion start end mean" >> stage_edges.txt
let k = 0
while k < conversions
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

  * supply wave over the 8 ns before the switch opens, under the warm-up's
  * measure names to keep the figure line short
  let t_wave = t_open - 8n
  meas tran start_t4   find wave at=$&t_wave
  meas tran start_out  find wave at=$&t_open
  meas tran start_cmfb avg  wave from=$&t_wave to=$&t_open
  echo "$&k $&start_t4 $&start_out $&start_cmfb" >> stage_edges.txt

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
