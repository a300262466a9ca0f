=========================
wurfold design failures
=========================

Each failure met while the stage was brought up is kept here with its cause
and its fix. Every figure is from the schematic. The run that made it is
named: "CI run" is ``signoff run signoff/wurfold.toml`` in CI on this
revision, "signoff sim" is ``signoff sim signoff/wurfold.toml BENCH --corner
CORNER`` on the revision of the time, and "make design" runs a block
testbench of benches/design/.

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

9. Amplifier offset over the operating-point gate (open)
=========================================================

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

Fix: open. Reaching the gate in every sample needs about three times less
offset, which means several times the area in the input quad and the
mirrors, at a cost in speed and phase margin. The row stays on the pending
list.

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

11. vcmi slow after a reset kick (open)
=======================================

vcmi comes from a resistive divider with about 40 kohm of output resistance
and 1.9 pF of decoupling. In ``make design BENCH=bias_op`` at tt a 1 pF
kick of 0.2 V left it 97 mV low after 40 ns, a time constant near 80 ns. The
top-plate resets kick vcmi in every sampling phase, so it runs in a
periodic state rather than at its DC level. The stage still meets its rows
at tt and ss_cold, because vcmi is a common-mode level of the summing nodes.

Fix: open. A source follower or a larger decoupling capacitor would make
vcmi stiff.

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

14. Slew rate under the plan (open)
===================================

A step on the sampling-capacitor bottom plates of the amplifier alone, at
tt, in a block run that is not one of the project's testbenches, gave 90
to 179 V/us per side, uneven between the edges, against the 200 V/us of the
plan's settling budget. The stage still settles within its limit at tt and
ss_cold (CI run).

Fix: open. The slew rate of each side and polarity is to be measured by a
project testbench with the model's block benches, and the tail and mirror
currents set against it.

15. Differential loop ringing at ss_hot (open)
==============================================

At ss_hot the loop gain has a resonant peak near 300 MHz and crosses unity
there with 20.1 deg of margin, so the full-scale residues miss by 1.84 mV
and the DC gain is 71.0 dB (CI run). The deep-triode devices and the upper
mirror's poles move with temperature.

Fix: open, with the other corners.

16. Common mode slow to start at ff_cold (open)
===============================================

At ff_cold the stage's common mode moves 2.2 mV and then 1.1 mV in the first
conversions, so the stage testbench prints no figure, although every
residue is within 0.34 mV (CI run). The initial operating point in the
sampling phase differs from the periodic state of the CMFB there.

Fix: open, with the other corners.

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
