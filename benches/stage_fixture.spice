* ============================================================================
* stage_fixture.spice: clocks, references and next-stage load of the stage
* ============================================================================

* ----------------------------------------------------------------------------
* Clocks through 50 ohm
* ----------------------------------------------------------------------------
* 0.25 ns ramps give 0.2 ns from 10% to 90%. The run starts at the rising
* edge of phi1. The including deck sets clock_start to hold the clocks in
* the sampling phase for longer, and amplify to stretch the amplify phase,
* which lengthens the conversion by the same time. Each clock's high level
* is vdd, ripple included, as from clock drivers on the stage's own supply.

vphi1e    uphi1e    0  pulse(1  0  {clock_start+46.5n}  0.25n  0.25n  {amplify+8.25n}  {amplify+55n})
vphi1eb   uphi1eb   0  pulse(0  1  {clock_start+46.5n}  0.25n  0.25n  {amplify+8.25n}  {amplify+55n})
vphi1     uphi1     0  pulse(1  0  {clock_start+47n}    0.25n  0.25n  {amplify+7.75n}  {amplify+55n})
vphi1b    uphi1b    0  pulse(0  1  {clock_start+47n}    0.25n  0.25n  {amplify+7.75n}  {amplify+55n})
vphi2     uphi2     0  pulse(0  1  {clock_start+49.5n}  0.25n  0.25n  {amplify-0.25n}  {amplify+55n})
vphi2b    uphi2b    0  pulse(1  0  {clock_start+49.5n}  0.25n  0.25n  {amplify-0.25n}  {amplify+55n})
vlphi1e   ulphi1e   0  pulse(0  1  {clock_start+49.5n}  0.25n  0.25n  {amplify-0.75n}  {amplify+55n})
vlphi1eb  ulphi1eb  0  pulse(1  0  {clock_start+49.5n}  0.25n  0.25n  {amplify-0.75n}  {amplify+55n})

bphi1e    cphi1e    0  v = v(vdd)*v(uphi1e)
bphi1eb   cphi1eb   0  v = v(vdd)*v(uphi1eb)
bphi1     cphi1     0  v = v(vdd)*v(uphi1)
bphi1b    cphi1b    0  v = v(vdd)*v(uphi1b)
bphi2     cphi2     0  v = v(vdd)*v(uphi2)
bphi2b    cphi2b    0  v = v(vdd)*v(uphi2b)
blphi1e   clphi1e   0  v = v(vdd)*v(ulphi1e)
blphi1eb  clphi1eb  0  v = v(vdd)*v(ulphi1eb)

rphi1e    cphi1e    phi1e    50
rphi1eb   cphi1eb   phi1eb   50
rphi1     cphi1     phi1     50
rphi1b    cphi1b    phi1b    50
rphi2     cphi2     phi2     50
rphi2b    cphi2b    phi2b    50
rlphi1e   clphi1e   lphi1e   50
rlphi1eb  clphi1eb  lphi1eb  50

* ----------------------------------------------------------------------------
* Input, references and ladder
* ----------------------------------------------------------------------------

rinp   sinp  vinp  50
rinn   sinn  vinn  50

vsrefp  srefp  0  dc {cm+vref/2}
vsrefn  srefn  0  dc {cm-vref/2}
rrefp   srefp  vrefp  10
rrefn   srefn  vrefn  10

vsladt  sladt  0  dc {cm+vref/2}
vsladb  sladb  0  dc {cm-vref/2}
rladt   sladt  ladder_top     10
rladb   sladb  ladder_bottom  10

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

xdut  vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+     phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd 0  wurfold_stage

* ----------------------------------------------------------------------------
* Next-stage load
* ----------------------------------------------------------------------------
* Two sampler copies sample the residue in phi2. In phi1 both bottom plates
* of each copy are driven to the level its own amplify phase would leave.
* The copies reset their top plates to the vcmi of a bias cell of their own
* on the same supply. Its current passes vloadsupply, so that a deck can
* leave it out of the stage's power.

rlp    slp   lheldp  50
rln    sln   lheldn  50

vloadsupply  vdd  vddload  0
xloadbias    vddload 0 lvbp lvbpc lvbnc lvbcm lvcmi  bias

xloadp  vdd 0 voutp ltopp lheldp lheldp lheldp lheldp lvcmi phi2 phi2b lphi1e lphi1eb
+       phi1 phi1b phi1 phi1b 0 vdd 0 vdd  sampler
xloadn  vdd 0 voutn ltopn lheldn lheldn lheldn lheldn lvcmi phi2 phi2b lphi1e lphi1eb
+       phi1 phi1b phi1 phi1b 0 vdd 0 vdd  sampler

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* Both plates of each floating capacitor get a level, because .ic holds a
* node only in the initial operating point and the charge the run starts
* with follows from the two plates. The summing nodes start at vcmi through
* the closed reset switches. The including deck sets the levels, either
* whole or as a base and an offset in mV. alterparam writes a value with
* six digits, 10 uV on a level above 1 V, so a deck that carries a level
* from run to run carries its change in the offset, where six digits
* resolve far below a microvolt.

.param out_base = {vdd/2}  out_mv = 0  cmfb_base = {vdd/2-0.15}  cmfb_mv = 0
.param outp_start = {out_base+out_mv*1e-3}  outn_start = {out_base+out_mv*1e-3}
.param cmfb_start = {cmfb_base+cmfb_mv*1e-3}

.ic v(voutp)={outp_start}  v(voutn)={outn_start}  v(xdut.cmfb)={cmfb_start}
* The load's top plates float in phi1 and start near its vcmi.
.ic v(ltopp)={vdd/2-0.1}  v(ltopn)={vdd/2-0.1}
