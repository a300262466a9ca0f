switch_ron: sampler switch on-resistance and native leakage
* ============================================================================
* switch_ron.sp: sampler switch on-resistance and native leakage
* ============================================================================

.include hdr.spice

* ----------------------------------------------------------------------------
* Supply and signal
* ----------------------------------------------------------------------------

vsupply  vdd     0       {vdd}
vsignal  signal  0       0.81

* Each pair carries 1 mV from the swept signal node to its far side.
vacross8   far8   signal  1m
vacross12  far12  signal  1m

* ----------------------------------------------------------------------------
* Switch pairs, gates at the rails
* ----------------------------------------------------------------------------

xnative8   signal  vdd  far8   0    sky130_fd_pr__nfet_03v3_nvt  w=8   l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
xlvt8      signal  0    far8   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58
xnative12  signal  vdd  far12  0    sky130_fd_pr__nfet_03v3_nvt  w=12  l=0.5   ad=3.48  as=3.48  pd=24.58  ps=24.58
xlvt12     signal  0    far12  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ----------------------------------------------------------------------------
* Native device off
* ----------------------------------------------------------------------------

* Gate at vss with 0.4 V across it, once at the bottom of the signal range
* (worst, the gate sits 0.41 V under the source) and once at the top.
vlowa    lowa   0  0.41
vlowb    lowb   0  0.81
vhigha   higha  0  0.81
vhighb   highb  0  1.21
xofflow   lowb   0  lowa   0  sky130_fd_pr__nfet_03v3_nvt  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
xoffhigh  highb  0  higha  0  sky130_fd_pr__nfet_03v3_nvt  w=8  l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
dc vsignal 0.41 1.21 0.1
let ron8 = 1m / abs(i(vacross8))
let ron12 = 1m / abs(i(vacross12))
echo ron_table signal_v ron8_ohm ron12_ohm
let k = 0
while k < length(ron8)
  let level = v(signal)[k]
  let value8 = ron8[k]
  let value12 = ron12[k]
  echo ron_row $&level $&value8 $&value12
  let k = k + 1
end
let worst8 = vecmax(ron8)
let worst12 = vecmax(ron12)
echo ron8_max_ohm = $&worst8
echo ron12_max_ohm = $&worst12
set worst8 = "$&worst8"
set worst12 = "$&worst12"

op
let leak_low = abs(i(vlowb))
let leak_high = abs(i(vhighb))
echo leak_native_low_a = $&leak_low
echo leak_native_high_a = $&leak_high

* Verdict
* A switch in series with 1 pF must keep its time constant under a tenth of
* the loop's, 4.5 ns at the 35 MHz crossover that the settling budget
* assumes, so neither pair may exceed 450 ohm anywhere in the signal range.
* The leakage is printed, not judged, because in the amplify phase an open
* native switch faces a driven node, or the CMFB node, where it moves only
* the common mode.
let worst8 = $worst8
let worst12 = $worst12
echo
if worst8 le 450 and worst12 le 450
  echo "verdict pass ron8_max_ohm=$&worst8 ron12_max_ohm=$&worst12 leak_native_low_a=$&leak_low"
else
  echo "verdict fail ron8_max_ohm=$&worst8 ron12_max_ohm=$&worst12 leak_native_low_a=$&leak_low"
end
.endc

.end
