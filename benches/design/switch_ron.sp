switch_ron: sampler switch on-resistance and output-short leakage
* ============================================================================
* switch_ron.sp: sampler switch on-resistance and output-short leakage
* ============================================================================

.include hdr.spice
.include ../../../cells/bias.spice

* ----------------------------------------------------------------------------
* Supply and signal
* ----------------------------------------------------------------------------

vsupply  vdd     0       {vdd}
vsignal  signal  0       0.81

* Each pair carries 1 mV from the swept signal node to its far side.
vacrossin    farin    signal  1m
vacrosscf    farcf    signal  1m
vacrosslong  farlong  signal  1m

* ----------------------------------------------------------------------------
* Switch pairs of the sampler, gates at the rails
* ----------------------------------------------------------------------------

* Cs input
xinn      signal  vdd  farin  0    sky130_fd_pr__nfet_03v3_nvt  w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58
xinp      signal  0    farin  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58

* Cf input
xcfn      signal  vdd  farcf    0    sky130_fd_pr__nfet_03v3_nvt  w=8   l=0.9   ad=2.32  as=2.32  pd=16.58  ps=16.58
xcfp      signal  0    farcf    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58

* zero and flip
xlongn    signal  vdd  farlong  0    sky130_fd_pr__nfet_03v3_nvt  w=24  l=0.9   ad=6.96  as=6.96  pd=48.58  ps=48.58
xlongp    signal  0    farlong  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=24.58  ps=24.58

* ----------------------------------------------------------------------------
* Top-plate reset at the corner's own vcmi
* ----------------------------------------------------------------------------

* vcmi follows the input quad from 0.48 V to 1.10 V over the corners, so
* the reset is judged at the level the bias cell gives, copied by a buffer
* so that the 1 mV across it draws nothing from vcmi. A second copy, off as
* in phi2, holds its summing-node side 0.1 V below vcmi, where the native
* leaks most.
xbias     vdd 0 vbp vbpc vbnc vbcm vcmi  bias
.nodeset v(vbcm)=0.85  v(vbp)=1.0  v(vbnc)=1.1  v(vbpc)=0.7
evcmi     rstnear  0    vcmi     0    1
vacrossrst farrst  rstnear  1m
xrstnat   rstnear  vdd  farrst   0    sky130_fd_pr__nfet_03v3_nvt  w=6   l=0.6   ad=1.74  as=1.74  pd=12.58  ps=12.58
vrstlow   rstlow   rstnear  -0.1
xrstoff   rstlow   0    rstnear  0    sky130_fd_pr__nfet_03v3_nvt  w=6   l=0.6   ad=1.74  as=1.74  pd=12.58  ps=12.58

* ----------------------------------------------------------------------------
* Output short off, outputs at full swing
* ----------------------------------------------------------------------------

* The amplifier's output short as drawn in ota_core, off as in phi2, with
* the outputs at t4 - 0.4 V and t4 + 0.4 V.
vlow     low    0  {vdd/2-0.4}
vhigh    high   0  {vdd/2+0.4}
xshortn  high   0    low  0    sky130_fd_pr__nfet_03v3_nvt  w=24  l=0.9   nf=3  ad=6.96  as=6.96  pd=48.58  ps=48.58
xshortp  high   vdd  low  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
dc vsignal 0.41 1.21 0.1
let ronin = 1m / abs(i(vacrossin))
let roncf = 1m / abs(i(vacrosscf))
let ronlong = 1m / abs(i(vacrosslong))
echo ron_table signal_v ronin_ohm roncf_ohm ronlong_ohm
let k = 0
while k < length(ronlong)
  let level = v(signal)[k]
  let valuein = ronin[k]
  let valuecf = roncf[k]
  let valuelong = ronlong[k]
  echo ron_row $&level $&valuein $&valuecf $&valuelong
  let k = k + 1
end
let worstin = vecmax(ronin)
let worstcf = vecmax(roncf)
let worstlong = vecmax(ronlong)
set worstin = "$&worstin"
set worstcf = "$&worstcf"
set worstlong = "$&worstlong"

op
let leak = abs(i(vhigh)) * 1e9
echo short_leak_na = $&leak
set leak = "$&leak"
let ronrst = 1m / abs(i(vacrossrst))
echo vcmi = $&v(vcmi)
echo ronreset_ohm = $&ronrst
set ronrst = "$&ronrst"
let rstleak = abs(i(vrstlow)) * 1e9
echo reset_leak_na = $&rstleak
set rstleak = "$&rstleak"

* Verdict
* The flip and zero switches sit in series with 1 pF inside the loop and
* must keep their time constant under a tenth of the loop's, 4.5 ns at the
* 35 MHz crossover of the first settling budget, so they may not exceed
* 450 ohm anywhere in the signal range; the Cs input switch is held to the
* same. The Cf input switch only tracks the input through phi1, ten time
* constants of 1 pF in 45 ns, so it may reach 4.5 kohm. A leak I between the
* outputs costs 2 I / (beta Gm) of residue; the leakage share of the
* settling budget, 0.2 mV, allows 160 nA at beta 0.43 and Gm 3.8 mS.
* The top-plate reset takes a summing node of about 2.25 pF back from a
* kick of 0.5 V at the start of phi1 to within 0.1 mV in 20 ns, 8.5 time
* constants, so it may not exceed 1 kohm at vcmi. Open through the 45 ns
* amplify phase it may leak 1 nA, 0.045 mV on Cf.
let worstin = $worstin
let worstcf = $worstcf
let worstlong = $worstlong
let ronrst = $ronrst
let leak = $leak
let rstleak = $rstleak
echo
if worstin le 450 and worstcf le 4500 and worstlong le 450 and ronrst le 1000 and leak le 160 and rstleak le 1
  echo "verdict pass ronin_max_ohm=$&worstin roncf_max_ohm=$&worstcf ronlong_max_ohm=$&worstlong ronreset_ohm=$&ronrst short_leak_na=$&leak reset_leak_na=$&rstleak"
else
  echo "verdict fail ronin_max_ohm=$&worstin roncf_max_ohm=$&worstcf ronlong_max_ohm=$&worstlong ronreset_ohm=$&ronrst short_leak_na=$&leak reset_leak_na=$&rstleak"
end
.endc

.end
