comparator_timing: sub-ADC decision time, kickback and power
* ============================================================================
* comparator_timing.sp: sub-ADC decision time, kickback and power
* ============================================================================

.include hdr.spice
.include ../../../cells/comparator.spice
.include ../../../cells/decode.spice
.include ../../../cells/sampler.spice

* Trapezoidal integration stops at the first phi2 fall, where the sampler
* bottom plates are left floating, so Gear is used. At 1.62 V and 85 C Gear
* still stops at the second fall unless reltol is tightened to the 1e-4 that
* the sign-off configuration uses.
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------

vsupply  vdd     0  {vdd}
vphi1eb  sphi1eb 0  pulse(0 {vdd} 46.375n 0.25n 0.25n 53.25n 100n)
vphi2    sphi2   0  pulse(0 {vdd} 49.375n 0.25n 0.25n 44.75n 100n)
rphi1eb  sphi1eb phi1eb 50
rphi2    sphi2   phi2   50

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------

* One differential level a conversion, stepped early in the reset phase:
* 0, then +0.2 V plus and minus 5 mV and 1 mV for comparator H, then
* -0.2 V minus and plus 5 mV and 1 mV for comparator L. Each level flips
* the comparator it is aimed at.
.param cm = {vdd/2}
.param d0 = 0       d1 = 0.205   d2 = 0.195   d3 = 0.201   d4 = 0.199
.param d5 = -0.205  d6 = -0.195  d7 = -0.201  d8 = -0.199
vinp  sinp  0  pwl(0 {cm+d0/2} 110n {cm+d0/2} 110.5n {cm+d1/2} 210n {cm+d1/2} 210.5n {cm+d2/2}
+                  310n {cm+d2/2} 310.5n {cm+d3/2} 410n {cm+d3/2} 410.5n {cm+d4/2}
+                  510n {cm+d4/2} 510.5n {cm+d5/2} 610n {cm+d5/2} 610.5n {cm+d6/2}
+                  710n {cm+d6/2} 710.5n {cm+d7/2} 810n {cm+d7/2} 810.5n {cm+d8/2})
vinn  sinn  0  pwl(0 {cm-d0/2} 110n {cm-d0/2} 110.5n {cm-d1/2} 210n {cm-d1/2} 210.5n {cm-d2/2}
+                  310n {cm-d2/2} 310.5n {cm-d3/2} 410n {cm-d3/2} 410.5n {cm-d4/2}
+                  510n {cm-d4/2} 510.5n {cm-d5/2} 610n {cm-d5/2} 610.5n {cm-d6/2}
+                  710n {cm-d6/2} 710.5n {cm-d7/2} 810n {cm-d7/2} 810.5n {cm-d8/2})

* ----------------------------------------------------------------------------
* Source impedances
* ----------------------------------------------------------------------------

* Inputs through 50 ohm onto the bottom plates of both samplers (2 pF a
* side in the sampling phase); thresholds through the Thevenin resistance
* of the 5 kohm ladder taps.
rinp     sinp   vinp  50
rinn     sinn   vinn  50
cinp     vinp   0     2p
cinn     vinn   0     2p
vt5      st5    0     {vdd/2+0.1}
vt3      st3    0     {vdd/2-0.1}
rt5      st5    t5    9.4k
rt3      st3    t3    9.4k
ct5      t5     0     20f
ct3      t3     0     20f

* ----------------------------------------------------------------------------
* Sub-ADC
* ----------------------------------------------------------------------------

xcomph   vdd 0 vinp vinn t5 t3 phi1eb h hb  comparator
xcompl   vdd 0 vinp vinn t3 t5 phi1eb l lb  comparator
xdecode  vdd 0 h l phi2 dacp dacpb dacn dacnb dacz daczb d1 d0  decode

* ----------------------------------------------------------------------------
* Decode loads
* ----------------------------------------------------------------------------

vmid     mid    0  {vdd/2}
vrefhi   refhi  0  {vdd/2+0.4}
vreflo   reflo  0  {vdd/2-0.4}
vcmi     cmi    0  0.5
xloadp   vdd 0 mid topp outp refhi reflo zero cmi 0 vdd 0 vdd vdd 0
+        dacp dacpb dacn dacnb dacz daczb  sampler
xloadn   vdd 0 mid topn outn reflo refhi zero cmi 0 vdd 0 vdd vdd 0
+        dacp dacpb dacn dacnb dacz daczb  sampler
rtopp    topp  mid  1meg
rtopn    topn  mid  1meg
routp    outp  mid  1k
routn    outn  mid  1k
rzero    zero  mid  1meg

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* The latch is counted resolved when its two nodes are half a supply apart,
* whichever way it goes, so a decision time is printed even where a 1 mV
* overdrive loses to the offset. The output then does not move, and its
* delay reads none. A failed measure keeps its old value, so each is
* cleared first.
.control
set num_threads=1
save v(vdd) i(vsupply) v(h) v(l) v(vinp) v(vinn) v(sinp) v(sinn) v(t5) v(t3) v(xcomph.outa) v(xcomph.outb) v(xcompl.outa) v(xcompl.outb)
tran 0.02n 900n

meas tran supply find v(vdd) at=1n
let half = supply / 2
let stopped = time[length(time) - 1]
if stopped < 899n
  echo "error: the transient stopped at $&stopped s, no verdict"
  quit 1
end
let splith = abs(v(xcomph.outa) - v(xcomph.outb))
let splitl = abs(v(xcompl.outa) - v(xcompl.outb))

* latch resolution and output delay from the rising clock edge
let unresolved = 0
let slowest = 0
let cycle = 1
while cycle < 9
  let edge = cycle * 100n + 46.5n
  let after = edge + 0.1n
  let next = edge + 50n
  let resolve = 0
  let output = 0
  if cycle < 5
    meas tran resolve when splith=$&half rise=1 td=$&after
    meas tran output when v(h)=$&half cross=1 td=$&edge
  else
    meas tran resolve when splitl=$&half rise=1 td=$&after
    meas tran output when v(l)=$&half cross=1 td=$&edge
  end
  let resolve_ns = (resolve - edge) * 1e9
  let output_ns = (output - edge) * 1e9
  if resolve < edge
    echo decision cycle $&cycle unresolved
    let unresolved = unresolved + 1
  else
    if output < edge or output > next
      echo decision cycle $&cycle resolve_ns $&resolve_ns output_ns none
    else
      echo decision cycle $&cycle resolve_ns $&resolve_ns output_ns $&output_ns
      if output_ns > slowest
        let slowest = output_ns
      end
    end
  end
  let cycle = cycle + 1
end

* decisions against the input, read in the amplify phase, a 1 above 90 %
* of the supply and a 0 below 10 %
compose want_h values 1 0 1 0 0 0 0 0
compose want_l values 1 1 1 1 0 1 0 1
compose judged values 1 1 0 0 1 1 0 0
let wrong_5mv = 0
let wrong_1mv = 0
let cycle = 1
while cycle < 9
  let instant = cycle * 100n + 56.5n
  meas tran level_h find v(h) at=$&instant
  meas tran level_l find v(l) at=$&instant
  let index = cycle - 1
  let wanth = want_h[index]
  let wantl = want_l[index]
  let bad_h = (wanth eq 1 and level_h lt 0.9 * supply) or (wanth eq 0 and level_h gt 0.1 * supply)
  let bad_l = (wantl eq 1 and level_l lt 0.9 * supply) or (wantl eq 0 and level_l gt 0.1 * supply)
  if bad_h or bad_l
    echo wrong decision cycle $&cycle h $&level_h l $&level_l
    if judged[index] eq 1
      let wrong_5mv = wrong_5mv + 1
    else
      let wrong_1mv = wrong_1mv + 1
    end
  end
  let cycle = cycle + 1
end

* input and threshold disturbance in the decision of cycle 3
let inputs = (v(vinp) - v(vinn)) - (v(sinp) - v(sinn))
let thresholds = v(t5) - v(t3) - 0.2
meas tran kick_input_max max inputs from=346.5n to=366.5n
meas tran kick_input_min min inputs from=346.5n to=366.5n
meas tran kick_threshold_max max thresholds from=346.5n to=366.5n
meas tran kick_threshold_min min thresholds from=346.5n to=366.5n
meas tran threshold_at_edge find thresholds at=346.4n

* supply power over eight conversions
meas tran charge integ i(vsupply) from=100n to=900n
let power_uw = -charge * supply / 800n * 1e6
echo power_uw = $&power_uw

* Verdict
* Every decision must resolve, and h and l must cross mid-supply within
* 3 ns of the clock edge, before phi2 rises and the decode passes the code
* to the DAC switches. The 5 mV cycles must decide right, because the
* threshold budget keeps only 13 mV of the 50 mV beyond ladder mismatch,
* random offset and kickback. The 1 mV cycles are printed, not judged.
echo
if unresolved eq 0 and slowest le 3 and wrong_5mv eq 0
  echo "verdict pass slowest_output_ns=$&slowest wrong_5mv=$&wrong_5mv wrong_1mv=$&wrong_1mv unresolved=$&unresolved"
else
  echo "verdict fail slowest_output_ns=$&slowest wrong_5mv=$&wrong_5mv wrong_1mv=$&wrong_1mv unresolved=$&unresolved"
end
.endc

.end
