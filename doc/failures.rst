=========================
wurfold design failures
=========================

Each failure met while the stage was brought up is kept here with its cause
and its fix. Entries 1 to 17 were written on earlier revisions, with the
amplifier core as a schematic: there "CI run" is the CI run of
``signoff run signoff/wurfold.toml`` on the revision of the time, "signoff
sim" is ``signoff sim signoff/wurfold.toml BENCH --corner CORNER`` on that
revision, and "make design" runs a block testbench of benches/design/. From
entry 18 on, and in the updates of earlier entries, each figure says whether
the core was the schematic or the extracted layout and names its run: "CI
run of REV" is the CI run on that commit, and "scratch run" is a signoff
sim, or a copy of its run.sp with more vectors saved, on a copy of the
project with the change named in the entry. "Sign-off run of REV" is
``signoff run`` of signoff/wurfold.toml or signoff/ota_core.toml on that
commit outside CI, the command that CI runs.

1. Stage code wrong in every AC testbench
=========================================

The operating point of the gain testbench (signoff sim, tt) had 0.80 V of
differential output,
which is the residue of code -1 at zero input. Both comparators were in
evaluation (phi1eb high) and the DC solution put each StrongARM at its
metastable point, with both latch nodes near 0.74 V. Both set inputs of the
NOR latch were then high and forced h = l = 0. Node sets on the latch nodes
were not kept by the solver.

Fix: the comparator clock is a port of its own on the stage core (compclk),
tied to phi1eb in the stage. The AC testbenches hold it low, so the
comparators rest in reset, and 1 kohm pins hold the SR latches in the state
of code 0. The pins carry no current in that state.

2. Summing nodes and CMFB node off by volts in the AC fixture
=============================================================

In the amplifier's block loop testbench (``make design BENCH=ota_ac``, tt),
with 1 Tohm across each 1 pF capacitor, the 1 pS of gmin at every junction
formed a divider of the same size, and leakage of the open CMFB switches
moved cmo by volts. Without a charge source the summing nodes also settled
at the bottom-plate level (0.9 V) rather than at vcmi.

Fix: 1 Gohm per pF (a 1 ms time constant, still far below the 10 Hz of the
gain figure), with a source of the sampled charge (input common mode less
vcmi) in series with each resistor across Cs and Cf.

3. Output common mode 22 mV above t4
====================================

With the bias cell in place of the unit-device stand-in, the output common
mode settled at t4 + 22 mV at tt (signoff sim of gain), over the 20 mV operating-point gate of the
AC testbenches. The switched-capacitor CMFB has no gain of its own, so the
balancing sources xm3d and xm4d must carry exactly the balancing current of
relation 2 of the improved recycling paper with cmo at vbcm.

Fix: xm3d and xm4d widened from 4.9 um to 5.65 um. The common mode is now
t4 + 3 mV at tt (CI run, gain).

4. Comparator flipped by its own threshold kick
===============================================

In ``make design BENCH=comparator_timing`` at tt, the ladder taps had about
9.4 kohm behind them, and the drain swing of the
threshold pair kicked its gates by about 90 mV during the decision and
reversed it.

Fix: 1 pF MIM capacitor on each threshold pin inside the comparator. The
systematic offset is now -1 mV at tt (``make design
BENCH=comparator_offset``).

5. Comparator hysteresis
========================

The StrongARM latch nodes drove the NOR latch directly, and the load of a
NOR input depends on the held state, which gave 7 mV of hysteresis in
``make design BENCH=comparator_offset`` at tt.

Fix: an inverter between each latch node and the NOR latch.

6. Bias current doubled under sign-off
======================================

A bias device written as w=4 nf=4 gave 18 uA under signoff sim of startup
and 10 uA in ``make design BENCH=bias_op``, both at tt. ngspice reads the kit's nf= differently in its hsa
compatibility mode, which the sign-off runs use.

Fix: the bias cell repeats unit instances. Design decks run from
``make design``, which writes the same compatibility mode into the run
folder.

7. Stage figures withheld under supply ripple
=============================================

The stage measurement first required the common mode to move less than
1 mV between every pair of conversions. With ripple (signoff sim, tt), the supply level at
the measuring instant turns over at conversion 8 and the output common mode
follows it by 5.6 mV, so no figure was printed although the CMFB had long
settled.

Fix: the measurement judges the conversions from the first one whose
common mode moved less than 1 mV, which must be conversion 2 or earlier,
so that both ripple polarities keep a positive and a negative full-scale
residue among the judged conversions.

8. Noise analysis without an operating point
============================================

The noise analysis repeated the operating point without the gmin stepping
that the first one needed, and stopped (signoff sim, tt).

Fix: the noise testbench raises the DC iteration limit (itl1 = 1000) and
gives the noise input source an AC value.

9. Amplifier offset over the operating-point gate (fixed)
==========================================================

Over the 10 mismatch samples of the psrr testbench in the CI run, the differential
output at the operating point is 0.4 mV to 15.6 mV, and in one sample the
common mode sits 31 mV from t4. The stage has no offset cancellation, so the
amplifier's offset appears at the output multiplied by 1/beta (about 2.3),
and the recycling mirrors, which carry 14.5 of the 15.5 gm1 of relation 13
of the improved recycling paper, add their own mismatch through that gain.
The switched-capacitor CMFB has no gain, so a mismatch of the balancing
current moves the common mode one to one. Six of the 10 samples fail the
operating-point gate, so no psrr figure is printed for them. The four that
pass give 66.6 dB to 86.7 dB.

Fix: the operating-point gate of the AC testbenches now refuses only an
output outside its swing or a signal-path device under its drain-source
floor, and takes mismatch offset as a valid operating point. Every one of
the 10 samples then gives a figure, 62.3 dB to 82.4 dB with the core
extracted (CI run of ad161b5), and 65.9 dB to 82.4 dB with the core of
entries 27 to 30 (sign-off run of d658665).

10. Stage bias hung on a 1 us supply ramp
=========================================

With the whole stage ramped in 1 us and the clocks running (signoff sim of
startup, tt), the reference
settled with vbp and vbcm both near 0.44 V and the output common mode
565 mV below t4. The start device held vbp on vbcm, but with vbcm low the
vbpc generator carried no current and left vbpc near vdd, so the PMOS
cascodes of the multiplier were off and no current could start it. The
bias alone had started on the same ramp, because the coupling of its own
small loads moved vbp differently.

Fix: a second start device (xstartc) pulls vbpc down while kick is high. The
stage ramp now brings the output common mode to within 5 mV of t4 by
conversion 25 at tt, and within 16 mV at every corner (CI run).

11. vcmi slow after a reset kick (fixed)
========================================

vcmi comes from a resistive divider with about 40 kohm of output resistance
and 1.9 pF of decoupling. In ``make design BENCH=bias_op`` at tt a 1 pF
kick of 0.2 V left it 97 mV low after 40 ns, a time constant near 80 ns. The
top-plate resets kick vcmi in every sampling phase, so it runs in a
periodic state rather than at its DC level. The stage still meets its rows
at tt and ss_cold, because vcmi is a common-mode level of the summing nodes.

Fix: a native source follower drives vcmi, and a matched native replica
follower closes a two-stage loop on the unchanged diode replica (cmref),
so vcmi keeps the replica's level. Its DC level moved by -0.69 mV to
+1.10 mV over the five corners and ten crossings, and 40 ns after the kick
it is within 0.104 mV of rest (make design BENCH=bias_op on the cells of
64ea905, schematic), with at most 1.65 mV of overshoot and one
dip under 0.21 mV. bias_op judges the recovery (within 2 mV from 40 ns to
the end of the run) and every buffer device's 80 mV margin, with tests of
the kick measurement on synthetic waveforms (tests/cases/kick). Attempts
not kept (scratch copies of bias_op): a follower driven by a native
level-shift diode (vcmi 28 mV high at tt), and a replica loop closed by a
single-stage amplifier (up to 11.6 mV off at fs, 1.98 V, -40 C). The
Miller capacitor on the replica's output let the loop ring with a 4 ns
period, so it goes to the follower's gate through 5 kohm. The buffer
costs 0.117 mW at tt, so the bias cell takes 0.270 mW against the plan's
0.25 mW, inside the stage's 2.7 mW.

12. PMOS cascode bias short of its margin (open)
================================================

The vbpc generator puts the source of a PMOS cascode 0.22 V to 0.30 V below
vdd, while the vbp unit device needs about 0.33 V to saturate at tt. The
vbp devices under the PMOS cascodes therefore run 5 mV to 55 mV below
saturation at tt, ss_cold and ss_hot (``make design BENCH=bias_op``).

Fix: open. The unit devices of vbp and vbpc need a new pair of sizes, so
that both the cascode margin and the 0.41 V output swing at ss_cold hold.

13. Deep-triode devices sized by relation 16 (fixed)
=====================================================

In ``make design BENCH=ota_ac`` at tt, xmr1 and xmr2 at the R1 of relation
16 of the improved recycling paper (section 2.5) made the differential
loop gain peak, and xmr3 and xmr4 at its R2 cost about 10 degrees of phase
margin. The relation assumes a single pole at each mirror node, while the
cascoded mirrors here add a second one.

Fix: R1 is about twice the relation's value (7.4 kohm at tt) and R2 about a
tenth of it (0.36 kohm at tt). The loop testbench gives 72.1 deg at tt and
68.4 deg at ss_cold (CI run).

14. Slew rate under the plan (closed)
=====================================

A step on the sampling-capacitor bottom plates of the amplifier alone, at
tt, in a block run that is not one of the project's testbenches, gave 90
to 179 V/us per side, uneven between the edges, against the 200 V/us of the
plan's settling budget. The stage still settles within its limit at tt and
ss_cold (CI run).

Closed: the model testbench now measures the slew of each output and
direction on the closed stage, from 20 % to 80 % of a full-scale reversal
with the long amplify phase of the static testbench. It gives 95 V/us to
120 V/us at tt, and the least is 44.9 V/us, voutp rising at ss_cold, where
the falling edges reach 103 V/us; the most is 182.7 V/us at ff_cold
(sign-off run of cc5027e, core extracted). These measured rates replace
the plan's 200 V/us in the datasheet and the model, and the settling row
is met at every corner with them.

15. Differential loop ringing at ss_hot (fixed)
===============================================

At ss_hot the loop gain has a resonant peak near 300 MHz and crosses unity
there with 20.1 deg of margin, so the full-scale residues miss by 1.84 mV
and the DC gain is 71.0 dB (CI run). The deep-triode devices and the upper
mirror's poles move with temperature.

Fix: the gates of xmr1 and xmr2 follow a replica of the mirror diode
(xmrp, xmrd, xmra) instead of vdd, so their resistance tracks 1/gm of the
mirror (entry 19 gives the later width). The least margin over the five
corners, at the worst of every unity crossing, is 62.1 deg at ff_cold with
the core extracted (CI run of ad161b5).

16. Common mode slow to start at ff_cold (fixed)
================================================

At ff_cold the stage's common mode moves 2.2 mV and then 1.1 mV in the first
conversions, so the stage testbench prints no figure, although every
residue is within 0.34 mV (CI run). The initial operating point in the
sampling phase differs from the periodic state of the CMFB there.

Fix: the stage testbench starts the CMFB capacitors at their steady charge
and the summing nodes at vcmi with .ic, so the common mode starts where the
CMFB holds it. ff_cold prints 0.257 mV with the core extracted (CI run of
ad161b5).

17. Planted start-up fault no longer caught at tt on the slow ramp (open)
=========================================================================

The planted fault first disabled xstart alone, and it failed startup_slow
at tt with the bias cell alone on each ramp. After xstartc was added and an
ota_core was hung on each ramped reference, the two patches tried (the
pull-up of kick with its gate at vdd, then both start devices with their
gates on their sources) still let the reference start on the slow ramp at
tt (signoff sim of startup on a patched copy). The leakage path that starts
it has not been traced.

Fix so far: the planted fault disables both start devices. It fails
startup_fast at every corner and startup_slow at ss_cold and ff_cold (CI
run), so the fault is caught, but not at tt on the slow ramp.

Update: with the start-up probe made a whole vbp unit (entry 25), the
planted fault fails startup_slow at ss_cold and ff_cold, 100 % there, and
passes at the other three corners (CI run of 1b00db7).

Update: with the core of entries 27 to 30 the planted fault also fails
startup_slow at tt (99.999 %), and passes at ss_hot and fs_hot (sign-off
run of d658665). The path that starts the reference there without its
start devices is still not traced.

18. Loop judged at its first unity crossing (fixed)
===================================================

The loop testbench's post-processing read the phase margin where the loop
gain first fell through unity. With the core of 829e36a extracted, the gain
at fs_hot rose back to unity near 227 MHz after crossing at 71 MHz, and the
margin there was 62.1 deg against about 85 deg at the first crossing (CI run of
829e36a, which already judged every crossing). A peak that lifts the gain
above unity again is the one the closed loop rings at.

Fix: ac_post.phase_margin returns the least margin over every downward
crossing of unity. Its tests are a 300 MHz pole pair of Q 20 beyond a 50 MHz
crossing, and two crossings of 30 deg and 60 deg in both orders.

19. Low-threshold upper mirrors at fs_hot (fixed)
=================================================

With pfet_01v8_lvt upper mirrors, the diode's source-gate voltage at fs_hot
was 0.48 V with a threshold of 0.20 V. The diode and its cascode are stacked
under that voltage, so xm7a and xm7b ran 112 mV into triode at mid-scale
and xm7 114 mV at full swing (``make design BENCH=ota_op``, fs_hot,
schematic). The DC gain was 69.1 dB at fs_hot and the full-scale residues
2.98 mV short (CI run of 829e36a, core extracted).

Attempts: (1) the upper mirrors at L = 1 with the deep-triode gates on a
mirror replica (edbe6fa): 69.1 dB and 2.98 mV as above. (2) A lower bias
current, the degeneration resistor 36 um long instead of 29.5 um: 2.44 mV
at fs_hot but 3.5 mV at ss_hot (scratch runs, core extracted). (3) The
mirrors and their cascodes, with both replicas of the vbpc generator, made
standard-threshold: ota_op then shows no device of the diode stack in
triode at any corner, and the DC gain is 73.5 dB to 80.9 dB over the five
corners (CI run of e5bd3aa, core extracted).

Fix: attempt 3. Mirror and cascode keep one threshold type, because the
vbpc generator sets the mirror's drain voltage from the difference of their
source-gate voltages; a standard mirror under a low-threshold cascode would
take 0.4 V more than planned.

20. Output cascodes squeezed at full swing (fixed)
==================================================

After entry 19, ota_op at fs_hot with the outputs at t4 plus and minus
0.4 V showed xm6 63 mV into triode while xm4 kept 155 mV and xm4d 70 mV
above saturation (schematic). The NMOS cascode bias stood too high: the
margin of the output cascode at the low output is that output less vbnc
less the cascode's threshold, whatever its width.

Fix: the resistor of the vbnc generator is 52 um long instead of 71 um.
xm6 then keeps 7 mV and xm4d 17 mV at fs_hot, and every device of the
signal path is in saturation at full swing at all five corners but
fs_hot, where xm7 is 16 mV short (``make design BENCH=ota_op``).

21. CMFB sinks unlike the vbcm unit (fixed)
===========================================

The output common mode at the hold sat 24 mV to 33 mV below t4 at ss_cold,
18 mV below at ss_hot and 4 mV above at tt (stage testbench, core of
0ac7d02 extracted, scratch runs). The SC CMFB has no gain of its own: the
common mode moves one to one with the difference between vbcm and the gate
voltage that the sinks need, and xm3d and xm4d were 5.4/1 devices while
vbcm comes from a 1/0.5 unit.

Attempts: (1) vbcm from a replica of one xm3d finger fed by two vbp units:
20 mV low at tt and 33 mV low at ss_cold. (2) xm3d four times wider with
a two-finger replica: 19 mV and 22 mV low; with a three-finger replica
14 mV high at tt and 31 mV high at fs_hot, and the wider gates slowed the
common mode so that tt and ff_cold printed no figure. (3) xm3d at L = 0.5
and 5.4 um, with the vbnc resistor at 60 um: 58 mV low at fs_hot (ota_op). (4) xm3d and xm4d built of four
vbcm units each, 1/0.5, at the unit's own current density.

Fix: attempt 4. With the bias of entry 20, ota_op puts the output common
mode 2 mV to 4 mV above vdd/2 at ss_cold, ss_hot and fs_hot, 16 mV above at
tt and 22 mV above at ff_cold (``make design BENCH=ota_op``, schematic).

22. Lower deep-triode devices peaking the loop at fs_hot (fixed)
================================================================

After entries 19 to 21 the loop gain at fs_hot rose back to unity near
230 MHz, with 49.3 deg of margin there (scratch run, core extracted). The
upper deep-triode devices were not the cause: xmr3 and xmr4 at 2.5 um and
4 um gave 51.6 and 51.4 deg. With xmr1 and xmr2 at 1.0 um the margin at
fs_hot was 95.8 deg, but the loop at ss_cold and ff_cold crossed unity a
second time with negative margin.

Fix: xmr1 and xmr2 at 2.0 um. The least margin over the five corners is
62.1 deg, at ff_cold (CI run of ad161b5, core extracted).

23. The drawn core coupled the supply into one half (met, halves not matched)
=============================================================================

With the first drawn core in place, settling_ripple at tt was 7.85 mV
(scratch run, core extracted), against about 1 mV for the schematic. A
supply step 2 ns before the measuring window moved the output by 6 mV
whatever the residue's sign. Removing every wiring capacitance from the
extracted netlist left 5.7 mV, so the devices were the cause: each row's
end dummy shared the end strip of the row and had gate, drain and source
on that net, and only one net of each matched pair ends a row (fold1 and
a2 carried dummies, fold2 and a1 did not).

Fix so far: the dummies stand on islands of their own with every terminal
on the rail, and the two spines of each matched pair take mirror places
about the vdd spine over the same span. The step's error at mid-scale fell
to 1.0 mV. settling_ripple was 3.08 mV at tt (CI run of 829e36a), and a1
and a2 still differ by 5.3 fF, mostly in the row tracks: with the
capacitances of a1, a2, ga1 and ga2 removed from the extracted netlist the
window error of conversion 1 falls from 1.76 mV to 0.45 mV (scratch run).
Ordering each band's tracks as mirror pairs about the supply track gave
1.78 mV and was not kept. With the later core the common mode moves more
than 1 mV between conversions under the ripple (up to 6.7 mV where the
ripple's polarity turns over), so no figure is printed; the errors in the
window are at most 1.97 mV (CI run of ad161b5).

With the changes of entries 27 to 31 the common mode holds under the
ripple and the figure is printed: 2.37 mV at tt (scratch run, core
extracted). The supply step moves the differential output by 1 mV to 2 mV,
most in the conversions of code +1 and -1, and the loop has not taken it
out in the last 2 ns. With every wiring capacitance of the drawn core
removed it was 1.52 mV, so the devices themselves nearly use up the limit.
With the whole sampler on a clean supply it was 1.79 mV; with the bias
cell or the core's pfet wells on a clean supply it rose to 3.5 mV and
3.4 mV, so those paths partly cancel others (scratch runs, diagnostic
changes that were not kept).

Attempt kept: the pfet wells of the sampler sit on vdd through 100 kohm
and 1 pF, which gave 1.80 mV (sign-off run of d658665, core extracted).
With the re-biased amplifier the figure was 2.33 mV (sign-off run of
d97829a). The deep-triode devices at 2.8 um, which took the Q of the
mirror pair from near 1.8 to near 1 (entry 57), the lighter top-plate
reset (entry 56) and the vcmi buffer (entry 11) brought it to 1.52 mV
(sign-off run of 612bca5, core extracted), met with 0.08 mV to spare. The
supply step still moves the held output by up to 1.02 mV in the
conversions of code +1 and -1. The mismatch of the drawn halves (design
review R23) is still to be removed.

24. Output past full scale in the gap at ss_cold (fixed)
========================================================

When phi2 falls, the charge of the flip switches kicks the summing nodes
by up to 30 mV, and before the output short holds them the low output
runs 0.47 V below t4 at ss_cold, past the t4 - 0.45 V that the stage
testbench allows in a gap, for about 100 ps (0.3386 V with t4 at
0.8089 V, core of 0ac7d02 extracted, scratch run). With the common mode
low at ss_cold (entry 21) the margin was smaller still. The testbench then prints no
figure at ss_cold, and at ss_hot while the common mode sat low there.

Attempts (scratch runs at ss_cold): (1) a native short three times wider:
0.3528 V, but its leakage in the amplify phase left 2.41 mV of residue
error at tt. (2) Half-width dummies on both outputs to take back the
short's channel charge: 0.3334 V. (3) Half-width dummies on the feedback
node against the flip switches' charge: 0.3408 V. (4) The common mode set
right (entry 21): 0.3459 V, and 0.3484 V with the mirror clamp of entry 27
(CI runs of e5bd3aa and ad161b5). Halving the flip switches
raised the low point by 7 mV and leaving the short out lowered it to
0.267 V (schematic), so the flip switches and the short's timing set it.

(5) The flip switches' gates take phi2 and phi2b through 5 kohm of
poly, which delays their edges by 0.12 ns (phi2) and 0.05 ns (phi2b) at
ss_cold, so they open after the output short has begun to close: the low
point rose 12 mV (0.3648 V against 0.3534 V at ss_cold, scratch runs, core
extracted); 10 kohm gave 0.3677 V but let the common mode fall 162 mV in
the gap, past its 150 mV window.

Fix: attempt 5 with 5 kohm, together with the common mode held within
12 mV of t4 (entries 29 and 30). Every output stays within t4 plus and minus 0.45 V
and the common mode within 150 mV of t4 through every gap at every corner
(sign-off run of d658665, core extracted).

25. Start-up probe half a unit (fixed)
======================================

After the vbp unit went from 2 um to 4 um wide, the start-up testbench's
probe stayed a 2 um device and read 5.89 uA at tt against the 13.3 uA that
model/reference.py calculates, outside the 30 % that the post-processing
allows, so start-up printed no figure (CI run of 829e36a).

Fix: the probe is a whole vbp unit under its cascode. Start-up errors are
0.0016 % at most on both ramps (CI run of e5bd3aa).

26. Drawn core's testbench out of step with the gain testbench (fixed)
======================================================================

The ota testbench of the drawn core wrote op.txt and gain.txt, while the
gain post-processing had moved to mid-scale and full-swing files, so the
drawn core printed no dc_gain (CI run of 829e36a).

Fix: the sweep of the gain testbench is benches/gain_sweep.spice, which
both the gain and the ota testbenches include; they differ only in where
the cells come from.

27. Standard-threshold mirrors slow to recover from a full-scale slew (fixed)
=============================================================================

With the mirrors of entry 19, the full-scale residues at ss_hot are 3.4 mV
to 3.6 mV short at the hold and those at ss_cold about 4 mV (CI run of
e5bd3aa, core extracted). In a full-scale step at ss_hot the gate of one
upper mirror rises from 0.52 V to 1.40 V while the other falls to 0.18 V,
because the cross-coupled device pushes current into the high one while
its own sink is off; it took 12 ns to come back, the output overshot by
90 mV, and the common mode fell 50 mV and recovered with the amplify-phase
CMFB at about 17 MHz. With low-threshold mirrors the gate sits near 1.1 V
and cannot rise as far, and the same corner gave 1.86 mV.

Attempts: (1) a standard pfet clamping each gate at a threshold above
ground: 2.2 mV at ss_hot (schematic). (2) Two diodes between the mirror
gates, limiting their difference to one threshold: 2.3 mV at ss_hot and
2.3 mV at ss_cold with the schematic core; with the core extracted 3.8 mV
and 4.1 mV in the last 2 ns and 2.6 mV and 2.7 mV at the hold (CI run of
ad161b5). Attempt 2 is kept.

With the core of ad161b5 extracted, at ss_hot the full-scale output still
overshot by 80 mV after the slew, while b1 came back from 1.32 V over
10 ns: its gate capacitance of about 0.9 pF (xm9, xm9a through xmr3 and
xm10b, all L = 1) was discharged by the 40 uA of xm5c alone.

(3) Low-threshold clamp diodes, 4 um and 8 um wide: 1.6 mV to 1.7 mV at
the hold but 2.3 mV to 2.4 mV in the last 2 ns at ss_hot (scratch runs,
core extracted), not kept. (4) The upper mirrors at L = 0.5 and half the width, a quarter of
the gate area at the same W/L: 1.48 mV in the last 2 ns at ss_hot, and
1.38 mV with the 8 um clamps of attempt 3 (scratch runs). With an ideal
extra common-mode transconductance added to the latter as a diagnostic it
gave 0.78 mV, so the rest was the common mode (entry 28). (5) With entry 28 in place, ss_cold still fell short: the diode
could not carry the slew current within 1.62 V, so the common mode fell
164 mV during a full-scale slew and was 5 mV low at the hold, and the
common mode at the hold moved 8 mV with the residue.

Fix: the upper mirrors at L = 0.5 and their first widths, half the gate
area at twice the W/L. Settling errors are 0.27 mV at tt, 1.04 mV at
ss_hot, 0.91 mV at ss_cold, 0.18 mV at ff_cold and 0.93 mV at fs_hot, and
the mid-scale gain 76.6 dB at fs_hot (sign-off run of d658665, core
extracted). The noise estimate rose from 405.4 uV to 475.6 uV at tt with
the larger mirror gm (the noise row is a stretch row). The vbpc generator's
mirror replica stays at L = 1: at L = 0.5 it set vbpc so that xm9 ran up
to 7 mV into triode at full swing at four corners, while at L = 1 xm9
keeps 40 mV there and xm7 is 19 mV short at fs_hot, as before (make
design BENCH=ota_op, schematic).

Attempt on the open xm7 margin, not kept: the replica at L = 0.5 with
73 um of resistor (ba891aa) left every amplifier device at least 13 mV
above saturation at full swing at every corner (xm6 at fs_hot the least),
but it lowered the upper mirrors' drain-source voltage at mid-scale: in
mismatch sample 10 of the psrr testbench xm10 and xm9 had 49 mV and
51 mV, under the 75 mV floor of its operating-point gate, so that sample
printed no figure (sign-off run of ba891aa), where the L = 1 replica
leaves 86 mV (CI run of 36e9719). It also left the stage at ff with
1.62 V and 85 C at 4.18 mV (make crossings on ba891aa). The headroom at 1.62 V does not hold both xm7 at
full swing at fs_hot and xm9 at mid-scale under mismatch with this
generator, so the row stack_margin stays open.

28. Common-mode loop too slow for a full-scale slew (fixed)
===========================================================

The amplify-phase common-mode loop crossed over at 13 MHz at ss_hot (loop
testbench, CI run of ad161b5): the CMFB sinks were four vbcm units at
their density, about 0.26 V of overdrive at ss_hot, so their gm was low for
their current.
A full-scale slew pulled the output common mode down 60 mV, and it came
back with a time constant near 10 ns; at full scale the two output stacks
turn some of it into differential error.

Fix: the CMFB sinks xm3d and xm4d carry the same four vbp units at a
quarter of the density (16 um each). Their own unit xmcd, fed by a vbp unit
and cascoded at xm5's density by xmcc, sets vbcmf, which the refresh
capacitors now take as the CMFB reference, so vbcm leaves the core's
ports. The common-mode loop crosses over at 24 MHz at ss_hot and 32 MHz
at tt (sign-off run of d658665, core extracted).

29. CMFB reference unit carrying 35 % more than a tail unit (fixed)
===================================================================

The first vbcmf unit took its vbp unit straight from vdd, with 1.07 V
across it against the tail's 0.30 V, and carried 13.8 uA against 10.2 uA
per tail unit at tt (make design BENCH=ota_op, schematic). cmi sat below
vbcmf and the output common mode 18 mV below t4 at tt, and the low output
left t4 - 0.45 V in the gap after phi2 fell at four of the five corners
(scratch runs).

Fix: xmcq cascodes the unit's vbp device from vbpc at xm7a's density. It
carries 9.5 uA at tt. The output common mode sits 3 mV to 12 mV below t4
at the hold at every corner (sign-off run of d658665, core extracted),
which the gap windows keep (entry 24).

30. Output common mode moving with the residue at ff_cold (fixed)
=================================================================

With entries 28 and 29, ff_cold and fs_hot printed no stage figure: the
common mode at the hold moved up to 12 mV with the residue at ff_cold, so
it never held within 1 mV between conversions. With the cmo-side CMFB
switches replaced by ideal ones it stayed within 3 mV after the first four
conversions; with the output-side ones ideal it moved as before (scratch
runs). The cmo-side switch was a native device beside a low-threshold
pfet; by their thresholds the native device opens late in phi2's falling
edge, after the output-side switch of the high output and before that of
the low one, so the share of its channel charge that reaches cmo changes
with the residue.

Fix: the cmo-side switches xcbpn and xcbnn are plain nfets, which by
their threshold open early in phi2's falling edge, before the output side
at any output level; at ss_cold the pfet alone carries them. They moved
from the native rows of the drawn core to the row of the CMFB sinks, since
the native rows sit under the thick-oxide marker. At ff_cold the common
mode at the hold now moves at most 1.1 mV between conversions (sign-off
run of d658665, core extracted).

31. Stage testbench started away from the steady CMFB charge (fixed)
====================================================================

With the common mode now independent of the residue, the stage testbench
still started it 6 mV to 8 mV away from where the conversions left it, and
the switched-capacitor loop takes half of that out per conversion, so at
ff_cold it moved more than 1 mV between conversions 1, 2 and 3 and gave no
figure. The start took t4 - vbcmf across the sensing capacitors, which
leaves out the charge of the CMFB switches.

Fix: after its first 40 ns in phi1, the stage testbench runs conversion 0,
whose input is zero, three times, each from the output common mode and
CMFB node that the run before left at 100 ns, in phi1 as at the start.
The common mode then moves less than 1 mV from conversion 0 to 1 at every
corner, so every conversion from 1 on is judged (sign-off run of d658665);
later it still moves with the residue, by up to 5.1 mV between
conversions at ss_cold and 1.1 mV at ff_cold.

32. Model without its slow tail outside the agreement limit (fixed)
===================================================================

The first model carried finite gain with its compression at full swing,
the static error of each code, crossover, phase margin, slew and
thresholds, and settled within 15 ns of phi2. The transistor stage was
still moving by 0.3 mV to 0.7 mV at the hold, so the model's settle_gap
was 0.754 mV at ss_cold and 0.388 mV at ss_hot against 0.48 mV (scratch
runs of the model testbench, core extracted). At ss_cold the excess error
decays with a time constant near 9 ns, the common-mode recovery of entry
28, and grows with the square of the step from the previous residue:
0.18 mV at the hold for a step of 0.8 V and 0.72 mV for a full-scale
reversal.

Fix: the static testbench ends with two full-scale reversals, and the
model testbench fits an exponential to the excess error of each from 35 ns
to 55 ns into phi2. The model adds that tail, scaled by the square of the
step from its previous residue. settle_gap is now 0.009 mV to 0.073 mV
(sign-off run of cc5027e, core extracted); conversions 1 and 8, which are
no reversals and serve no fit, agree within 0.073 mV at every corner
(ss_hot the widest).

33. Amplify-phase noise set by the lower mirrors (open)
=======================================================

The noise estimate is 475.6 uV at tt against the stretch row's 250 uV
(sign-off run of cc5027e, core extracted). A .noise run that keeps every
generator (scratch run at tt, schematic core, 467.4 uV at the input before
kT/C) gives 84 % of the amplify-phase noise power to the lower mirrors:
xmr1 and xmr2 39 %, xm3a and xm4a 30 %, xm3b and xm4b 15 %. The input quad
gives 7 %, and the bias block, CMFB, switches and poly resistors under 1 %
each. 86 % of the power lies above 10 MHz, inside the closed-loop
bandwidth, and 16 % is flicker, nearly all of it in the lower mirrors.
The signal current of xm1a reaches the output through these mirrors, whose
gm (0.87 mS in xm3a and xm3b at tt) is twice that of xm1a (0.40 mS), so
their noise current enters at a1 beside the signal. The fully-on native
devices xmr3, xmr4 and the flip switches give a negative thermal density
in the kit's models, as the kit's nfet_g5v0d10v5 does when fully on; their
sum is -85 uV^2 of 218,000 uV^2 at the input, so the estimate stands.

Attempt, not kept: lower-mirror fingers of 1.6 um for 2.6 um, with the
replica xmra unchanged, cut the mirrors' gm by 21 %. The estimate fell to
431.7 uV at tt and 502.5 uV at fs_hot, and pm_diff rose to 59.9 deg at
ff_cold. Every binding row still held, but the higher a1 took xm1a 37 mV
into triode at fs_hot (make design BENCH=ota_op, schematic), where dc_gain
fell from 76.6 dB to 73.9 dB and the settling error rose from 0.93 mV to
1.17 mV; psrr fell 1.7 dB (scratch runs, core extracted). A stretch row
that stays 70 % over its limit does not pay for a signal-path device out of
saturation at a locked corner, so the change was not kept. The noise needs
lower mirror gm for the same current, which the 0.41 V of each output
stack at 1.62 V does not leave room for at this tail current.

With the quad in moderate inversion (entries 36 to 38) the estimate was
279.3 uV at tt (sign-off run of d97829a), the deep-triode devices giving
5.2 times the quad's noise power. Their noise grows with their resistance,
so the deep-triode devices at 2.8 um, set for the mirror pair (entry 57),
took tt to 249.6 uV, just inside the stretch limit, with the deep-triode
devices at 2.8 times the quad's. ss_hot and fs_hot stay over it, 266.8 uV
and 309.6 uV (sign-off run of 612bca5, core extracted). Wider, the
deep-triode zero that gives the cold corners their margin is lost (51 deg
at ff_cold with 8 um), and the lower mirrors' own 52 % of the power is
left at tt in any case.

34. Sign-off run over its 30 minutes (fixed)
============================================

With the model testbench and the two new planted faults, the CI run of
358eb4f took 31.8 minutes on 8 cores. signoff shares the cores between
the planted faults of a configuration, two each of the eight with three
faults, and the start-up fault reruns the whole start-up testbench at
every corner. Of its 314 s at tt, 284 s went to the third run, which ramps
the whole stage with clocks running and which no row judges (ngspice's
rusage, scratch run).

Fix: that run has its own deck (benches/stage_ramp.sp), run by
``make stage-ramp`` at tt and ss_cold outside CI and recorded with design
review R7. The start-up testbench keeps the bias and amplifier on both
ramps, which give its rows, and takes 10 s at a corner. The CI run of
cc5027e took 19.4 minutes, and the start-up fault was still caught
(startup_slow 100 % at ss_cold).

35. Model testbench measurements that misread (fixed)
=====================================================

Three measurements of the model testbench were wrong in their first cut
(scratch runs and the sign-off run of 7c274a1, core extracted):

* The feedback factor, taken as loop gain over open-loop gain at 10 Hz,
  read 0.499 at every corner. Below a few hundred hertz the AC fixture's
  resistors set the divider, which is 1/2 at DC. Taken at 10 kHz it reads
  0.425 to 0.443.
* The slew rates were taken from every full-scale step of the static
  testbench, one of which starts from the code 0 conversion. Under the
  planted decode fault that step was 58 mV, and the testbench stopped
  with no figure. The rates, like the tails, are now taken from the two
  full-scale reversals alone.
* ngspice's output, read through a pipe, spliced the CPU-time line of the
  stage runs into another line, so their CPU time went unrecorded. ngspice
  now runs under stdbuf -oL, as in the other testbenches.


36. Input quad in strong inversion (fixed)
==========================================

The input devices ran at 4 uA/um and L = 1, gm/ID 5.6 at tt with 0.35 V of
overdrive. Their 0.96 V of source-gate voltage at sf, 1.62 V, 85 C left the
tail 0.8 mV into triode, and their small gm made the mirrors' noise large
once referred to the input (475.6 uV at tt, design review R22).

Fix: the quad is 60 um at L = 0.5 (0.65 uA/um, gm/ID 12.9 at tt, 10.3 to
16.4 over the corners and crossings, ``make design BENCH=ota_op``) and the
tail is 14 vbp units instead of 26, so the crossover stays near its old
value (70 MHz at ss_hot, schematic loop testbench). Fourteen units proved
too few to slew (failure 47): the final cells have twenty, with the quad at
70 um (gm/ID 12.6 at tt).

37. Phase margin lost to the mirror pair with the quad at gm/ID 12 (fixed)
==========================================================================

With the quad at gm/ID 12 and the mirrors at the lower densities that the
headroom needs, the pair of each mirror fell to within twice the crossover.
The schematic loop testbench gave 48.3 deg at ss_hot, and with the lower
mirror at L = 0.35 and the deep-triode devices retuned 47 deg to 52 deg at
the cold crossings, where a pole near 25 MHz and a zero near 120 MHz formed
a doublet. Shorter upper mirrors (L = 0.35) raised the crossover and cost
more margin (43 deg at ff_cold).

Fix: the cross-coupled devices are one finger against the diode's four
(m = n = 1/4 instead of 1/2). Each diode node keeps 3/4 of its gm, and
Gm / gm1 falls from 15.5 to 8.44 (model/rfc.py), which offsets the larger
gm of the quad. Both slew rates are 4 Ia / CL by relations (8) and (9), so
the ratios also balance the slew. The loop testbench gives 67 deg to 91 deg
over the five corners and ten crossings (schematic).

38. vcmi left behind by the quad's smaller source-gate voltage (fixed)
======================================================================

vcmi came from a divider with a weight of 0.1 on vdd less a replica's
source-gate voltage. With the quad's source-gate voltage now 0.43 V (fs_hot)
to 0.64 V (ss, 1.62 V, 85 C), the tail node fell to 0.89 V at fs_hot and the
a-branch input devices ran 12 mV into triode against mirror gates near
0.8 V (ota_op, schematic).

Fix: vcmi is one input-device source-gate voltage, at the quad's density,
below a node held 25 kohm x 20 uA under vdd, so the tail node stays near
vdd - 0.5 V at every corner. The window is narrow at fs_hot: with vcmi
50 mV higher (0.71 V) the tail left saturation while the amplifier slewed
and the full-scale residues grew to 1.65 mV, against 0.53 mV at 0.65 V
(schematic stage testbench). bias_op gives the tail probe 240 mV to 404 mV
above saturation over the corners and crossings, and a reset kick that is
56 mV to 78 mV low after 40 ns, against 93 mV before.

39. Full-swing gain lost to switch leakage, not to the stacks (fixed)
=====================================================================

Design review R21 put the full-swing gain of 44 dB to 51 dB at the 1.62 V,
85 C crossings on the stacks' margins. With every stack device re-biased to
70 mV or more, the gain testbench still gave 44.9 dB at ff, 1.62 V, 85 C
(plus swing). The cause was off-state leakage of native switches that hang
on the outputs in the amplify phase, each of which conducts a fraction of
a microamp at 85 C with 0.4 V to 0.8 V across it and loads the outputs like
a resistor of a few megohm. The scratch runs of the gain testbench at that
crossing, plus swing, were:

* output short's nfet plain instead of native: 44.9 dB to 47.6 dB;
* CMFB refresh switches plain instead of native: no change;
* the sampler's four native nfets low-threshold: 47.9 dB to 69.6 dB;
* with the output short native again (W = 8, L = 0.5), and the Cs input
  switch native again: 42.9 dB;
* the same short at L = 0.9: 69.5 dB;
* the sampler's Cf input and flip switches native again at L = 0.5: 44.1 dB;
  at L = 0.9 (flip and zero 24 um, Cf input 8 um): 69.0 dB.

A native at L = 0.9 leaks about a thousandth of one at L = 0.5 with the
same gate and swing (switch_ron: under 1 nA for the 24 um short at every
corner and crossing). The low-threshold nfets had leaked little too, but
were slow at mid-rail: 1.4 kohm for the flip switch at ss_cold.

Fix: every native switch that faces an output in the amplify phase (the
output short, and the sampler's flip, zero and Cf input switches, which
the next stage's copy hangs on this stage's outputs) is at L = 0.9, with
the flip and zero switches 24 um wide and their pfets 12 um, so the pairs
stay under 450 ohm (switch_ron, 412 ohm at ss_hot). The Cs input switch
stays native at L = 0.5, because its plate is held by the reference in the
amplify phase. The full-swing gain at ff, 1.62 V, 85 C is 69.7 dB
(schematic gain testbench).

40. Outputs kicked past their gap window at the end of phi2 (fixed)
===================================================================

As phi2 falls the load's input switches and this stage's flip switches
release their channel charge onto the outputs, the nfet on the low output
and the pfet on the high one, so the outputs step apart by up to 30 mV
before the output short holds them. With the quad's lower current and a
plain or low-threshold nfet in the short, which closes later in the edge
than a native one, the low output reached 0.42 V at tt against the
testbench's 0.449 V floor, and 0.52 V at ff_cold against 0.539 V (schematic
stage testbench). A 15 kohm gate resistor on the flip switches helped by
11 mV; 50 kohm kept them closed while the short closed and made it worse.
With the Cf input switch at 24 um the phi1 edge pulled the common mode
153 mV below t4 at ff_cold.

Fix: the short's nfet is native again, at L = 0.9 and 24 um, which closes
first and leaks little; the sampler has half-size dummies on the output
side of its flip switches and on the input side of its input switches,
whose channel charge offsets the switches' own; and the Cf input switch is
8 um, since it only tracks the input. Every gap window then holds at the
five corners (schematic stage testbench).

41. Testbench resistors that turned hot leakage into offset (fixed)
===================================================================

The charge sources on the CMFB node of the ota_op testbench and of the AC
fixture sit behind 3.33 Gohm and 3.3 Gohm. At 85 C the switches on that
node leak up to 0.2 nA, which moved the output common mode by 0.4 V in
ota_op at sf, 1.62 V, 85 C and by 25 mV in the gain testbench at ff,
1.62 V, 85 C. The testbenches then judged the stacks at a common mode that
the stage never has, because in the stage the switched capacitors refresh
that node every 100 ns.

Fix: both resistors are 100 times lower. Across the outputs they load
about 66 Mohm, far above the amplifier's output resistance. ota_op also
repeats its charge set-up once, since its first operating point starts
from guessed charges.

42. Output common mode off t4 after the quad moved to L = 0.5 (fixed)
=====================================================================

At L = 0.5 the two devices of each input pair carry different currents,
because their drains sit 0.5 V apart (xm1 30 % more than xm1a). The CMFB
sinks then need about 0.24 times the tail current, not the 0.4 Ia that
relation (2) gives, and at the old reference ratio the outputs sat 31 mV
above t4. Under a standard-threshold cascode the CMFB reference's own vbp
unit ran 36 mV into triode at tt, which moved the reference again (bias_op,
P probe). On the extracted core the wiring on cmo shifted the common mode
at the hold again, to 19 mV below t4 at tt, and the dip at the end of phi2
then reached 151 mV below t4, outside the gap window (CI run of 5c1f38e,
``make stage``).

Fix: the reference cascode xmcq is low-threshold, so the unit keeps 240 mV
or more above saturation, and xmcd is sized on the extracted core, 8.6 um:
the common mode at the hold is 6 mV below t4 at tt and the lowest gap
common mode 132 mV below it (scratch run of the stage testbench, core
extracted).

43. Warm-up gate that refused a settled start (fixed)
=====================================================

The first cut of the warm-up gate refused two equal warm-up values as a
failed measurement. At tt the common mode settled within 2 uV, so runs 4
and 5 were equal and the ratio of two microvolt steps read 2.0. Steps that
small are the solver's resolution, not drift.

Fix: the deck zeroes each warm-up measure before it is taken, so a failed
one shows as a common mode far from t4, which the gate refuses. A last step
under 0.01 mV counts as settled. Tests cover both, and a step just over the
floor that grows is still refused.

44. Stack margins short of 80 mV (open, three attempts)
=======================================================

The plan gives every output-stack, mirror and tail device 80 mV above
saturation at full swing at every corner and crossing. With the twenty-unit
tail (entry 47) ota_op gives 43.2 mV to 89.8 mV over the five corners:
the cascodes xm7 and xm8 43.2 mV at fs_hot and at fs, 1.62 V, 85 C, 48.0 mV
at ss there, the upper mirrors xm9 and xm10 65.6 mV at ss_cold and
77.9 mV to 80.0 mV at the 1.98 V, -40 C crossings (make design
BENCH=ota_op on the cells of 388ef99, and make crossings on d97829a). At 1.62 V the
two stack devices of each side share 0.41 V, and their saturation voltages
add to 0.21 V to 0.25 V at the
hot crossings, which leaves about 80 mV each only if the cascode bias
splits the rest exactly. The vbpc generator sets xm9's drain from I R
across a res_high_po resistor, and I R is lower at the cold corners, where
xm9 needs 25 mV more. Sizing the CMFB reference for the extracted core's
common mode (failure 42) raised the schematic common mode by 14 mV, which
took xm7 at fs_hot from 64 mV to 50 mV. Attempts (make design BENCH=ota_op
over the 15 corners, schematic):

* Wider stacks (mirror fingers 2.6 um to 4.5 um at L = 0.5, upper mirrors
  to 120 um, cascodes to 200 um at L = 0.75): margins rose from -75 mV to
  72 mV, but the phase margin fell to 48 deg (failure 37).
* PMOS cascodes at L = 0.5 instead of 0.75 at the same width: the best
  split of the vbpc resistor gave 63 mV, at the cost of 3 dB of full-swing
  gain at the hot crossings.
* A sweep of both generator resistors (vbnc 25 um to 52 um, vbpc 40 um to
  100 um): the best split is 64 mV (PMOS) and 80 mV (NMOS), at 71 um and
  35 um.

The full-swing gain that the margins leave is 66.5 dB at fs_hot and
70.1 dB at ss_hot (sign-off run of d97829a, core extracted), and 66.5 dB
to 69.2 dB at the 1.62 V, 85 C crossings where the gain testbench prints
one (scratch runs on d97829a), short of the plan's 70 dB there, while the
static error stays within its budget (ota_op, 0.41 mV at most against
0.52 mV). A generator whose drop follows the mirrors' saturation voltage
over temperature, rather than a resistor's I R, is the next step.

The full-swing gain is set first by the low output's NMOS cascodes xm5 and
xm6, whose sources see the folding node's 144 uS (gds 52.5 uS at 104 mV
above saturation against 17.2 uS at mid-scale, ss, 1.62 V, 85 C, scratch
ota_op at full swing, schematic), and then by xm7 and xm8 at the high
output. Two attempts on the NMOS cascodes, with the gain testbench of
entry 58 (core extracted, scratch runs), were not kept:

* xm5 and xm6 at 120/0.75: 67.3 dB at fs_hot and 67.9 dB at ss, 1.62 V,
  85 C, but 75.9 mV above saturation at fs_hot, and the stage refused at
  ss_hot, fs_hot and ss_cold, its common mode still rising after the
  warm-up (21.7 mV and 25.4 mV above t4).
* xm5 and xm6 at 80/0.75 with xmcc at their density: 67.0 dB and 67.5 dB
  there and 70.0 dB to 71.6 dB at the other hot points, but the stage
  refused at four corners by the same drift. The schematic stage at
  ss_hot settled to 0.451 mV against 0.544 mV with the common mode where
  it was, so the shift came from the redrawn rows' coupling onto cmo, not
  from the devices.

45. Reference current moved by mismatch (fixed)
===============================================

In the psrr testbench's ten mismatch samples at tt the tail node ran from
1.24 V to 1.58 V and xm9's drain from 72 mV to 215 mV under vdd, and sample
10 gave no figure because its upper mirrors sat under the operating-point
gate's 75 mV (CI run of f68b7ec). The beta multiplier's K = 4 pair of
1 um by 0.5 um units moved the reference current by up to 30 %, and with
it vcmi and the cascode bias.

Fix: every vbcm unit of the bias cell is 2 um by 1 um, four times the
area at the same W/L. The ten samples then span 1.34 V to 1.53 V at the
tail node and all give a figure, 59.2 dB to 79.4 dB (scratch run, core
extracted).

46. Noise split refused at ff_cold (fixed)
==========================================

The noise testbench's split requires its device groups to add up to the
output noise within 0.5 %. The kit's models leave the channel noise of a
fully-on native switch as nan, a negative density that onoise_total still
includes; with the longer and wider natives of failure 39 the groups came
to 101.14 % at ff_cold, and the estimate gave no figure (CI run of f68b7ec).

Fix: where such nan generators are present, the groups may exceed the total
by up to 5 %, and the excess is printed as the left over. Without them the
0.5 % closure holds in both directions (tests).

47. Full-scale reversal too slow with fourteen tail units (fixed)
=================================================================

With 14 vbp units in the tail (Ia near 78 uA at tt) the stage missed
settling at ss_cold: 4.64 mV against 1.6 mV (CI run of 1739e44, core
extracted). In the model testbench's long amplify phase the full-scale
reversal at ss_hot still slewed 35 ns into phi2 and overshot its final
value by 51 mV, and at ss_cold the held residue was still moving at 92 ns.
The crossover budget had been met (70 MHz at ss_hot), but the slew and
linear-settling split of the plan asks for the reversal to slew in within
15 ns at ss_hot, which at 1 pF and beta near 0.43 needs more current than
that crossover allows at gm/ID 12.

Fix: 20 units (208 uA at tt), with every device of the quad, the mirrors,
the cascodes and the CMFB sinks widened by 10/7 at its length, so that the
densities and the ratios stay. The mirror fingers are 3.0 um (lower) and
7.85 um (upper); the deep-triode devices are 1.0 um wide, since at 0.8 um
the loop testbench gave 49 deg at fs_hot and 22 deg at ss, 1.62 V, 85 C
(schematic). The reversal now ends its slew about 14 ns into phi2 at
ss_hot, and the settling error at ss_cold is 0.46 mV (scratch runs of the
model and stage testbenches on the cells of 7e690d2, core extracted). The
crossover rose with the current, to 104.6 MHz at ss_hot (extracted, model
testbench's loop run), above the plan's 100 MHz: the settling row comes
first, and the conflict is recorded in the design review (R27).

48. Common mode rung through the gap after phi2 (fixed)
=======================================================

With twenty tail units the stage gave no figure at tt, ss_cold and
ff_cold: in the gap after phi2 the output common mode fell 158 mV (tt),
185 mV (ss_cold) and 202 mV (ff_cold) below t4 in the conversions with a
full-scale residue, against the testbench's 150 mV window (scratch runs of
the stage testbench on the cells of 7e690d2 before this fix, core
extracted). The waveform at ss_cold showed the cause. The output short
closed early in the falling edge of phi2, while the flip switch of the low
output, whose native nfet turns off last, still conducted. The collapsing
outputs then carried the summing node of that side 0.12 V up through Cf,
the other summing node stayed, and the amplifier, open-loop in the gap
with its outputs shorted, was driven hard: its lower mirrors split by
0.26 V and the output common mode swung from -160 mV to +33 mV with a
period near 4.5 ns until phi1.

Fix: the stage drives the amplifier's phi2 and phi2b through 10 kohm, so
the short closes about 1 ns after the flip switches open. The outputs are
then free for that nanosecond, and the charge of the next stage's input
switches kicked the low output 11 mV out of its gap window at ff_cold
(20 kohm: 21 mV); with the input-side dummies at the switches' full size
instead of half it stayed 7 mV inside, and with the CMFB reference unit at
9.6 um instead of 8.6 um, which lifts the common mode at the hold from
18 mV to 24 mV below t4 to 12 mV to 18 mV below it at ff_cold (and to 2 mV
to 6 mV below it at tt, 3 mV to 8 mV above it at the hot corners), 12.6 mV
inside. The least margins to the gap windows are then 57.5 mV for the
common mode (ss_cold) and 12.6 mV for an output (ff_cold) at the five
corners (scratch runs on the cells of 7e690d2, core extracted). A 5 kohm
delay with the full-size dummies gave about the same margins.

49. Model testbench refused a ringing tail and the load's sampling step (fixed)
===============================================================================

With twenty tail units the model testbench gave no figure at ss_hot and
ss_cold (scratch runs on the cells of 7e690d2). At ss_hot the full-scale
reversal overshoots by 36 mV at 20 ns and crosses back through its final
value near 35 ns, the first point of the fixed tail window, so the fit
refused a tail that changed sign. At ss_cold the static residue was read as
still moving by 26 uV over 100 ns: the waveform is flat to 1 uV from 100 ns
to 194.5 ns into phi2, and the 26 uV is the step that the load's
bottom-plate switch makes as it opens, which the hold instant includes and
the instant 100 ns earlier does not.

Fix: the tail is fitted from the largest excess after its last change of
sign before 45 ns, over a window of the same 20 ns, and the static drift is
judged over the 100 ns that end as the load's switch starts to open. The
20 uV limit is unchanged. Tests: a ringing tail with a known size and time
constant in both signs, a ring inside the window still refused, a short
waveform refused; a step at the edge alone passes, and a drift of 30 uV
before it fails in both senses.

50. Mirror pair peaked by the deep-triode devices (fixed)
=========================================================

With the deep-triode devices of the lower mirrors (xmr1, xmr2) at 1.0 um,
the sign-off run of 9ffb715 (core extracted) gave a phase margin of
45.3 deg at fs_hot against 55 deg. Its loop gain stays flat between
150 MHz and 200 MHz, 0.6 dB above unity, and then falls 6 dB in a third of
an octave while its phase drops from -101 deg to -157 deg: a lightly
damped pair near 230 MHz, which the margin reads at the last crossing,
220.9 MHz. At ss, 1.62 V, 85 C, where the bias current is highest, the
extracted core kept 30.8 deg (scratch run of the loop testbench on the
cells of 9ffb715). The gate resistance of each deep-triode device, in the
loop of the mirror diode, makes the diode node inductive, and with the
extracted capacitance of the node it resonates; the width of 1.0 um had
been set on the schematic (entry 47), and the loop testbench had not been
run at the crossings with the core extracted.

Fix: xmr1 and xmr2 at 1.4 um, the width of the replica xmrd. The loop
testbench with the core extracted then gives 64.6 deg to 80.1 deg over
the five corners and ten crossings: 64.6 deg at ff_cold and 65.3 deg to
77.9 deg at the crossings (scratch runs on the cells of 9ffb715 with the
change). At 1.2 um the least was 66.5 deg at ff_cold but 71.1 deg at
ss, 1.62 V, 85 C, where the response still shelved near 200 MHz, 0.2 dB
above unity; at 1.6 um ff_cold fell to 63.2 deg and the hot crossings
gained nothing. With the peak gone the crossover at ss_hot is 84.7 MHz,
inside the plan's 60 MHz to 100 MHz: the 104.6 MHz of entry 47 was read on
the peaked response.

51. Planted patches that no longer fitted the cells (fixed)
===========================================================

The weak_startup patch still carried the start-up sense device as it was
before the bias units became 2 um by 1 um (5c1f38e), so its hunk no longer
applied to cells/bias.spice, and the floating_cascode patch applied to the
device table only by fuzz, after the deep-triode devices changed width. No
test looked at the patches themselves.

Fix: both patches regenerated on the current cells, and
tests/test_faults.py applies every patch that a configuration plants to a
copy of the files it touches, with no fuzz and no offset, and checks its
first line. Tests: a changed context line is refused, and lines moved by
two are refused as inexact.

52. Warm-up levels carried with six digits (fixed)
==================================================

At ss, 1.98 V, -40 C the stage testbench gave no figure: the warm-up
steps of the common mode at the hold fell by about 0.6 a run to 20 uV,
then gave 12 uV and 13 uV, and the gate refused a ratio above 1 (make
crossings on 388ef99, core extracted). ngspice writes a vector into
alterparam with six significant digits, so each run's final output common
mode, near 1.01 V there, was carried into the next run's start in steps of
10 uV, and the cm column of the warm-up file had 1 uV steps. The last
warm-up steps were the rounding, not the circuit: a scratch copy of the
same run with 16 warm-up runs stopped moving at run 7, after steps of
6 uV, 7 uV and 6 uV.

Fix: the fixture's start levels are a base and an offset in mV; the
testbench adds each run's change of the output common mode and CMFB node,
measured against the levels the run started from, to the offsets, and
writes the common mode at the hold in mV from t4. The post-processor takes
the steps of that difference. The 10 uV floor and the 1 mV limit are
unchanged. Tests: steps of 12.4 uV shrinking by 0.9 keep their ratio
through the file, and a t4 that moves with the common mode is no drift
while the same common mode against a steady t4 is.

53. Summing nodes left unreset at the high end of vcmi (fixed)
===============================================================

At fs, 1.98 V, -40 C the stage's residues were wrong by 236 mV to 443 mV,
and at ff, 1.98 V, -40 C the output common mode in the gap before phi2
reached 151 mV below t4 after full-scale conversions (scratch runs of the
stage testbench on the cells of 388ef99, and make crossings on 388ef99,
core extracted). vcmi follows the input quad's source-gate voltage, and
since the quad moved to moderate inversion (entry 36) it lies between
0.48 V (ss, 1.62 V, 85 C) and 1.10 V (fs, 1.98 V, -40 C) instead of near
0.5 V. The top-plate reset was a 4 um nfet, which passes 1.08 V with
2.0 kohm at ff, 1.98 V, -40 C and 1.10 V with 17 kohm at fs there (scratch
operating points). The waveform at ff, 1.98 V, -40 C showed the summing
nodes still 16 mV apart 20 ns into phi1 after the kick of a full-scale
residue, the amplifier with its outputs shorted driven off balance until
then, and the CMFB node 95 mV under its steady level through the rest of
phi1. At fs the nodes never came back within phi1, and each conversion
carried charge into the next.

Fix: the reset is an 8 um nfet and, beside it, an 8 um native at
L = 0.9, which carries the high end of vcmi, with half-size dummies of
both. The switch_ron testbench judges the pair at the vcmi that the bias
cell gives at each corner, at most 1 kohm (a 2.25 pF summing node back
from 0.5 V to 0.1 mV in 20 ns): 200 ohm to 603 ohm at tt, ss_cold, ss_hot,
fs_hot and the crossings of ss, 1.62 V, 85 C and ff and fs with 1.98 V,
-40 C (make design). The stage then gives residue errors of 0.248 mV at
fs, 1.98 V, -40 C and 0.388 mV at ff there, and holds its gap windows with
the common mode 64 mV or more inside (scratch runs on the cells of 546f392
with this reset, core extracted). A transmission gate with an 8 um
low-threshold pfet was tried first and is entry 54.

54. Held residue tail from a pfet on the filtered well (fixed)
==============================================================

With the top-plate reset as a transmission gate, its pfet and the pfet's
dummy on the sampler's filtered well nwf (100 kohm and 1 pF to vdd), the
model testbench refused every corner: in its static run the held residue
still moved 20 uV to 131 uV over the 100 ns before the hold, 95 ns to
195 ns into phi2, against its 20 uV limit (sign-off run of 546f392, core
extracted). The pfets' channel leakage with the gate off and 10 mV across
is under 1 fA (scratch operating points), so it was not the cause. Their
drain junctions couple each summing node to nwf, which moves with the
step at the start of phi2 and returns with its own time constant near
100 ns, and the summing node follows it.

Fix: the native of entry 53 in place of the pfet, whose junctions face the
substrate. In the static run at tt the held residue then moves 3 uV or
less over those 100 ns (scratch run of the model testbench on the cells
of 546f392 with the change, core extracted).

55. Noise split refused the short's delayed clock nets (fixed)
==============================================================

The noise testbench gave no estimate at any corner in the sign-off run of
9ffb715: its post-processor stopped at "net xdut.phi2s is neither inside
ota_core nor one of its ports". Since the stage drives the core's phi2 and
phi2b through the 10 kohm resistors of entry 48, the core's clock ports
sit on the stage's nets phi2s and phi2bs, and the resistors belonged to no
noise group.

Fix: the core's ports map to phi2s and phi2bs, and xrshn and xrshp count
with the resistors. Test: a listing with the short on phi2bs and its
resistor places each in its group (a synthetic excerpt in tests/cases).

56. Feedback factor under 0.40 at ff_cold (fixed)
=================================================

The model testbench gave beta 0.3995 at ff_cold (sign-off run of d97829a,
core extracted), about 0.44 pF on each summing node at 10 kHz against
Cs = Cf = 0.88 pF at the kit's low capacitor corner. Split by device
copies held at the loop testbench's amplify-phase levels and by injection
at the amplifier's input (ff_cold, fF per node): the quad's gates 168, the
extracted wiring of inn 27, the rest of the gate side 12, the top-plate
reset pair and its dummies 33 (the dummy native at L = 0.9 alone 15), the
sampler's wire estimate 15 and the stage's 15. A further 172 fF is the
Miller term of about 4 fF between each summing node and its own folding
node (2.9 fF of it extracted wiring), which swings 46 times the gate at
10 kHz, below the output pole. The stage's estimate counted the same
route from the top plates to the amplifier as the sampler's own.

Attempts (loop and gain testbenches, core extracted, scratch runs on the
cells of 663ca37 and 2f6c967): (1) the reset as
one native 8/0.6 with a 4/0.6 dummy, beta 0.4027 at ff_cold and 0.3979 at
ss, 1.62 V, 85 C; (2) the native at 6/0.6 with a 3/0.6 dummy, 0.4034 and
0.3987. A native at L = 0.5 leaks 0.12 uA with 0.1 V across at sf, 1.62 V,
85 C and at L = 0.6 0.13 nA, so L = 0.6 is the shortest.

Fix: attempt 2, and the stage's duplicate wire estimate removed. The
reset passes every vcmi with 354 ohm to 763 ohm, and switch_ron now also
judges its off-leakage (at most 1 nA with 0.1 V across, 0.098 nA at worst).
Its charge step with the dummy is 0.006 mV to 0.029 mV on 2.2 pF (scratch
transients). The held residue rose by 0.04 mV to 0.06 mV at ff_cold and
tt, through the load copies of the sampler: with the old reset in the
load the stage's own figures were unchanged. With the duplicate estimate
gone beta is 0.4062 at ff_cold and at least 0.4089 at the other locked
corners (sign-off run of 612bca5), and 0.4014 at ss, 1.62 V, 85 C, the
least of the crossings (loop and gain testbenches, scratch runs on
612bca5, core extracted). The Miller term to the folding nodes is left
for the redrawn core, whose wiring gives two thirds of it.

57. Mirror pair within three crossovers at the slow crossings (fixed)
=====================================================================

The loop testbench had been reading the mirror pair where the loop's phase
passes -135 deg, which folds every pole beyond the crossover into one
number. A fit of the lower mirror's own response (the diode nodes a1 and
a2 against the quad's gates, as a pair with the deep-triode zero under it
and one far pole) put the pair of the deep-triode devices at 1.4 um at
293 MHz with a Q of 1.8 at ss, 1.62 V, 85 C, 2.28 times the crossover of
128.7 MHz, and 2.74 times at fs_hot (scratch runs of the loop testbench,
core extracted). The low resistors of the ss crossings raise the bias
current, and the crossover grows faster with it than the pair, whose
frequency goes with the square root of the mirror's gm.

The deep-triode resistance sets both the pair and the zero that gives the
cold corners their margin, so each width was run where they bind (loop
testbench, core extracted, scratch runs on the cells of 9d6ba60 with each
width, the reset of entry 56 only in the last two rows):

=====  =====================  ==========================  ==================
Width  Reset                  Pair over crossover, least  Margin at ff_cold
=====  =====================  ==========================  ==================
1.4    nfet and native        2.28 (ss, 1.62 V, 85 C)     61.5 deg
1.8    nfet and native        2.81 (ss, 1.62 V, 85 C)     59.0 deg
2.1    nfet and native        3.12 (ss, 1.62 V, 85 C)     57.8 deg
2.4    nfet and native        3.38 (ss, 1.62 V, 85 C)     56.8 deg
8      nfet and native        5.53 (ss, 1.62 V, 85 C)     51.3 deg
2.1    native of entry 56     2.62 (ss, 1.62 V, 85 C)     63.5 deg
2.8    native of entry 56     3.14 (ss, 1.62 V, 85 C)     61.4 deg
=====  =====================  ==========================  ==================

With the old reset no width kept both the pair at three crossovers and
60 deg at ff_cold. The reset of entry 56 raised the crossover (ss_hot
68 MHz to 79 MHz at 2.1 um) and the margin together, which made room.

Fix: xmr1 and xmr2 at 2.8 um. The pair is 3.14 to 5.42 times the
crossover over the five corners and ten crossings with a Q of 0.93 to
1.12, the loop keeps 61.4 deg to 73.1 deg, the crossover at ss_hot is
75.7 MHz, the ripple case at tt fell to 1.56 mV and the noise estimate at
tt to 249.6 uV (deep-triode devices 2.8 times the quad's noise power,
against 5.2). The loop testbench prints the fitted pair at every corner,
with tests on synthetic responses (a known pair, one at half the
frequency, a response with no pair, and one that the fit cannot follow).

58. Full-swing gain refused at the slow 1.62 V, 85 C crossings (fixed)
======================================================================

The gain testbench drove its full-swing cases with a fixed 0.2 V between
each summing node and its amplifier input, which assumes a DC feedback
factor of 1/2 and leaves the summing nodes 0.2 V off vcmi. At ss and sf,
1.62 V, 85 C the off switches on the summing nodes leak across the 1 Gohm
resistors of the fixture, so the offset needed was -171 mV and -164 mV
and the outputs went 484 mV and 506 mV from t4, outside the 450 mV window
(scratch runs on 9d6ba60, core extracted). The stage holds plus and minus
0.4 V per side there with its common mode within 6 mV of t4.

Fix: the testbench searches the differential offset and a common-mode
offset at the loop break until each output sits at t4 plus or minus 0.4 V
within 0.2 mV, and ac_post checks each output against that point within
2 mV. The two crossings give 66.7 dB and 68.9 dB. Tests cover a known
answer, both orders of the sides, a common mode off t4, the old refused
point and a missing entry.

59. vcmi still falling when phi1e opened (fixed)
=================================================

With the vcmi follower of entry 11 at two sink units, each top-plate reset
pushed vcmi about 10 mV up and only the sinks pulled it back. At ss_cold
vcmi was still falling 0.078 mV/ns when phi1e opened, against 0.035 mV/ns
with the old divider, and the held residue grew from 0.392 mV to 0.412 mV
(stage, core extracted, scratch runs on the cells of a04a9e7). Raising
vcmi by 6.6 mV changed
nothing, so the slope at the instant, not the level, was the cause.

Fix: four sink units under the follower, 0.027 mV/ns at ss_cold and a
residue of 0.388 mV there (stage, core extracted, scratch run on the
cells of 64ea905). The larger current needed 0.8 pF of Miller
capacitance through 5 kohm to keep the loop free of overshoot.

60. Supply edge turned into a code-dependent error by the reference switches (fixed)
=====================================================================================

The ripple run of the stage testbench had put its supply edge at one
phase, 4 ns before the hold, with clean clock levels and an ideal 0.5 V
vcmi on the next-stage load, and gave 1.519 mV at tt (sign-off run of
612bca5). The testbench now puts one edge a conversion at 2, 3, 3.5, 4 and
5 ns before the hold, each direction on each full-scale polarity, drives
the clocks to a high level that follows vdd and resets the load to the
vcmi of a bias cell of its own. On the cells of 151a64f it gives 2.158 mV
(stage testbench of ff9c248, signoff sim at tt, core extracted). A rising
edge shrank the held residue of codes +1 and -1 by up to 2.0 mV and a
falling one grew it by up to 1.2 mV, whatever the residue, while the code 0
conversions moved by under 0.2 mV.

The design testbench ripple_trace puts the square wave on one part of the
stage at a time (make design BENCH=ripple_trace at tt, schematic, on
bb430f8 with the cells of 151a64f). The held change of the four full-scale
conversions against a run without the wave was:

========================================  ==========================  ==========================
Part with the wave                        Edge 3 ns before the hold   Edge 4 ns before the hold
========================================  ==========================  ==========================
ota_core (sources and n-wells)            1.27 mV to 1.43 mV          1.70 mV to 1.85 mV
Bias cell with the vcmi buffer            0.08 mV to 0.45 mV          0.64 mV to 0.90 mV
Clock high level                          0.29 mV to 0.32 mV          0.11 mV to 0.14 mV
Next-stage load with its bias cell        0.07 mV to 0.10 mV          0.06 mV to 0.09 mV
Decode and comparators                    0.017 mV                    0.016 mV
Samplers and their well filter            0.003 mV                    0.005 mV
Every part                                1.32 mV to 1.66 mV          1.11 mV to 1.29 mV
========================================  ==========================  ==========================

The parts do not add up to the whole within about 0.3 mV, because a wave
on the amplifier alone or on the bias cell alone breaks the tracking of
vbp and vbpc with the amplifier's sources. A code +1 conversion with a
residue of 0 or -0.38 V moved as much as a full-scale one (1.56 mV and
1.60 mV for a rising edge), and a code 0 conversion with a residue of
0.38 V did not (0.04 mV), so the error follows the code.

Cause: a 100 mV edge lifts the summing nodes' common mode by some 15 mV
within 1 ns, through the input quad, whose n-well is vdd and whose tail
moves 31 mV, and through Cf from the output common mode. The current this
drives through each Cs reaches the references through the DAC switches. In
codes +1 and -1 the vrefp side passes 1.3 V through its 8 um lvt pfet
(about 770 ohm) and the vrefn side 0.5 V through its 6 um nfet (about
210 ohm), so the bottom plates took a differential pulse of about 5.5 mV
ns, which the loop passed to the held residue with the sign of the code and
of the edge. In code 0 both plates sit on equal zero switches. An edge
10 ns before a hold put the held residue off by up to 1.6 mV 2 ns to 3 ns
after its centre and back within 0.35 mV 6 ns after it (scratch runs of
the stage deck with three conversions, core extracted).

Attempts, each on the cells of 151a64f with the pfet of both reference
positions changed (stage testbench of ff9c248 at tt under the ripple,
signoff sim, core extracted, except where a sample run is named):

==================================  =========================================================
Change                              Result
==================================  =========================================================
pfet 24 um                          sample run: 0.30 mV peak after an edge 10 ns before a hold
pfet 28 um                          0.606 mV, kept
pfet 32 um                          0.674 mV; the early pulse after the edge changes sign
pfet 28 um, flip pfet 20 um or 24   sample run: under 0.1 mV off the 28 um case, not kept
==================================  =========================================================

Fix: the pfet of each reference position at 28 um, about 210 ohm at tt
like the nfet. The heavier select lines still switch within 0.46 ns
(decode_truth at ss_cold). With the fix the trace moves the held residue by
at most 0.36 mV over the last 2 ns with every part rippling (0.18 mV with
the edge 4 ns before the hold) and by 0.19 mV with the clock level alone
(make design BENCH=ripple_trace with the cells of dc2d4ad, tt,
schematic). In the CI run of 3e85a67 settling_ripple is 0.606 mV at tt,
its worst a falling edge 3 ns before the hold, and the settling row
0.296 mV to 0.539 mV over the five corners, against 0.288 mV to 0.620 mV
in the sign-off run of 612bca5 (core extracted). The
balance holds at tt, where the specification sets the ripple row, and
drifts with the skew of the nfet and pfet elsewhere: make crossings on
29be51a (the cells and testbenches of 3e85a67) gives 0.476 mV to 2.269 mV
under the ripple at the ten crossings, above 1.6 mV at ss and fs with
1.62 V and 85 C, where no row judges the ripple.

61. Warm-up steps lost in solver noise at sf, 1.62 V, 85 C (fixed)
===================================================================

After the changes of entry 60, make crossings on dc2d4ad gave no stage
figure at sf, 1.62 V, 85 C. The last warm-up steps of the common mode were
0.0579 mV, 0.0568 mV, 0.0140 mV and 0.0156 mV, and the testbench refuses a
step that is larger than the one before it. At the sign-off's reltol of
1e-4 the steps wander by some 20 uV from run to run, while the drift is
judged down to 10 uV. The same warm-up at 1e-5 gave 0.0618 mV, 0.0408 mV,
0.0272 mV and 0.0182 mV, a ratio of 0.67 and 0.037 mV still to come
(scratch runs of the warm-up alone, core extracted). An option set before
the first warm-up run did nothing, because every reset restores the
options of the netlist.

Fix: the stage testbench sets reltol = 1e-5 before each warm-up run, which
costs about a quarter more CPU time in the warm-up, and runs the sequence
at the configuration's 1e-4.
