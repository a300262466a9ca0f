decode_truth: decode outputs for every h, l, phi2 input and their edges
* ============================================================================
* decode_truth.sp: decode truth table and select line edges
* ============================================================================

.include hdr.spice
.include ../../../cells/decode.spice
.include ../../../cells/sampler.spice

* ----------------------------------------------------------------------------
* Supply and static levels
* ----------------------------------------------------------------------------

vsupply  vdd   0  {vdd}
vmid     mid   0  {vdd/2}
vrefhi   refhi 0  {vdd/2+0.4}
vreflo   reflo 0  {vdd/2-0.4}
vcmi     cmi   0  0.5

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* phi2 toggles every 10 ns and h, l step 3 ns after each falling phi2, so
* every state of phi2 meets every code, and each rising phi2 edge meets a
* settled code as in the stage.
vphi2    sphi2  0  pulse(0 {vdd} 10n 0.25n 0.25n 9.75n 20n)
vh       sh     0  pwl(0 0 43n 0 43.25n {vdd})
vl       sl     0  pwl(0 0 23n 0 23.25n {vdd} 43n {vdd} 43.25n 0 63n 0 63.25n {vdd})
rphi2    sphi2  phi2  50
rh       sh     h     50
rl       sl     l     50

* ----------------------------------------------------------------------------
* Decode and its loads
* ----------------------------------------------------------------------------

xdecode  vdd 0 h l phi2 dacp dacpb dacn dacnb dacz daczb d1 d0  decode

* Both samplers of the stage, held in the amplify phase with their
* bottom plates at mid-rail.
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

* States are read 9 ns into each 10 ns step. Edges are taken on the four
* rising phi2 edges, which select codes -1, 0, 0 (bubble) and +1 in turn.
.control
set num_threads=1
save v(vdd) v(phi2) v(h) v(l) v(dacp) v(dacpb) v(dacn) v(dacnb) v(dacz) v(daczb) v(d1) v(d0)
tran 0.01n 82n

meas tran supply find v(vdd) at=1n
let half = supply / 2
let stopped = time[length(time) - 1]
if stopped < 81n
  echo "error: the transient stopped at $&stopped s, no verdict"
  quit 1
end
let low = supply / 10
let high = supply * 0.9

let wrong = 0
let step = 0
while step < 8
  let instant = step * 10n + 9n
  meas tran vh find v(h) at=$&instant
  meas tran vl find v(l) at=$&instant
  meas tran vphi2 find v(phi2) at=$&instant
  meas tran vdacp find v(dacp) at=$&instant
  meas tran vdacpb find v(dacpb) at=$&instant
  meas tran vdacn find v(dacn) at=$&instant
  meas tran vdacnb find v(dacnb) at=$&instant
  meas tran vdacz find v(dacz) at=$&instant
  meas tran vdaczb find v(daczb) at=$&instant
  meas tran vd1 find v(d1) at=$&instant
  meas tran vd0 find v(d0) at=$&instant
  echo state $&step h $&vh l $&vl phi2 $&vphi2 dacp $&vdacp dacpb $&vdacpb dacn $&vdacn dacnb $&vdacnb dacz $&vdacz daczb $&vdaczb d1 $&vd1 d0 $&vd0

  * truth table, a 1 above 90 % of the supply and a 0 below 10 %
  let hi = vh gt half
  let lo = vl gt half
  let on = vphi2 gt half
  let want_dacp = hi * lo * on
  let want_dacn = (1 - hi) * (1 - lo) * on
  let want_dacz = (hi ne lo) * on
  let want_d1 = hi * lo
  let want_d0 = hi ne lo
  foreach name dacp dacn dacz d1 d0
    let want = want_{$name}
    let got = v{$name}
    if (want eq 1 and got lt high) or (want eq 0 and got gt low)
      echo wrong state $&step $name $&got
      let wrong = wrong + 1
    end
  end
  foreach name dacp dacn dacz
    let want = 1 - want_{$name}
    let got = v{$name}b
    if (want eq 1 and got lt high) or (want eq 0 and got gt low)
      echo wrong state $&step {$name}b $&got
      let wrong = wrong + 1
    end
  end
  let step = step + 1
end
echo wrong_outputs = $&wrong

* select line delays from phi2 (50 %) and edges (10 % to 90 %)
meas tran delay_dacn_rise trig v(phi2) val=$&half rise=1 targ v(dacn) val=$&half rise=1
meas tran delay_dacnb_fall trig v(phi2) val=$&half rise=1 targ v(dacnb) val=$&half fall=1
meas tran delay_dacz_rise trig v(phi2) val=$&half rise=2 targ v(dacz) val=$&half rise=1
meas tran delay_daczb_fall trig v(phi2) val=$&half rise=2 targ v(daczb) val=$&half fall=1
meas tran delay_dacp_rise trig v(phi2) val=$&half rise=4 targ v(dacp) val=$&half rise=1
meas tran delay_dacpb_fall trig v(phi2) val=$&half rise=4 targ v(dacpb) val=$&half fall=1
meas tran delay_dacp_fall trig v(phi2) val=$&half fall=4 targ v(dacp) val=$&half fall=1
meas tran delay_dacpb_rise trig v(phi2) val=$&half fall=4 targ v(dacpb) val=$&half rise=1
meas tran edge_dacp_rise trig v(dacp) val=$&low rise=1 targ v(dacp) val=$&high rise=1
meas tran edge_dacpb_fall trig v(dacpb) val=$&high fall=1 targ v(dacpb) val=$&low fall=1
meas tran edge_dacz_rise trig v(dacz) val=$&low rise=1 targ v(dacz) val=$&high rise=1
meas tran edge_daczb_fall trig v(daczb) val=$&high fall=1 targ v(daczb) val=$&low fall=1
meas tran edge_dacn_rise trig v(dacn) val=$&low rise=1 targ v(dacn) val=$&high rise=1
meas tran edge_dacnb_fall trig v(dacnb) val=$&high fall=1 targ v(dacnb) val=$&low fall=1

* positions on at once, counting a position on while either of its
* devices conducts
let onp = (v(dacp) gt half) or (v(dacpb) lt half)
let onn = (v(dacn) gt half) or (v(dacnb) lt half)
let onz = (v(dacz) gt half) or (v(daczb) lt half)
let positions = onp + onn + onz
let most = vecmax(positions)
echo positions_on_max = $&most

* Verdict
* Every output must match the truth table in every state, no two positions
* may conduct at once, and each select line must follow phi2 within the
* 2.5 ns non-overlap gap, so that no line reaches into a neighbouring phase.
let delays = vector(8)
let delays[0] = delay_dacn_rise
let delays[1] = delay_dacnb_fall
let delays[2] = delay_dacz_rise
let delays[3] = delay_daczb_fall
let delays[4] = delay_dacp_rise
let delays[5] = delay_dacpb_fall
let delays[6] = delay_dacp_fall
let delays[7] = delay_dacpb_rise
let slowest_ns = vecmax(delays) * 1e9
echo
if wrong eq 0 and most le 1 and slowest_ns le 2.5
  echo "verdict pass wrong_outputs=$&wrong positions_on_max=$&most slowest_select_ns=$&slowest_ns"
else
  echo "verdict fail wrong_outputs=$&wrong positions_on_max=$&most slowest_select_ns=$&slowest_ns"
end
.endc

.end
