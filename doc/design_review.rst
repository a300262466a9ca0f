=======================
wurfold design review
=======================

The plan of the stage was reviewed before design work by readings that
worked concrete failing cases through it. A second reading of the plan and
the specification added two cases (R13 and R14), and the review of the
landed stage added R15 to R20. A review of the stage at the crossings of the
specification's ranges added R21 to R28, and a reading of the revised
budgets B1 to B5 and two minor points. The vcmi buffer that later went
into the bias cell changed its architecture, so it was reviewed the same
way (V1 to V9, read on 612bca5 with estimated wire loads on the bias
cell, which is not drawn). Each finding is kept below with the test or
run that covers it. R1 to R14 were covered on earlier revisions with the
amplifier core as a schematic, and their figures come from the CI run of
the revision of the time unless the row names another run. R15 to R20 name
their runs; "CI run of REV" is ``make check`` in CI on that commit, and
"sign-off run of REV" is ``signoff run`` of signoff/wurfold.toml on that
commit outside CI, the command that CI runs; both simulate ota_core as
extracted from its drawn layout.

1 Findings
==========

The table below lists each finding, its fix and its coverage. "Run" means
that the covering test or run has been made on the current design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Plain transmission gates at vdd/2 are off on both sides at ss_cold,
       so a +0.8 V conversion followed by 0 V leaves about 0.2 V sampled.
     - serious
     - Mid-rail switches are native nfet_03v3_nvt beside pfet_01v8_lvt.
     - Run: ``make design BENCH=switch_ron`` at ss_cold, ss_hot, ff_cold,
       see section 2.1. Stage testbench at ss_cold (+0.8 V, 0 V, +0.19 V in
       conversions 11 to 13): residue error 0.47 mV.
   * - R2
     - Deep-triode devices with a gate at a rail are off at ss_cold, leaving
       a mirror pole near 0.4 MHz.
     - serious
     - Mr1 to Mr4 are native nfet_03v3_nvt with gates at vdd.
     - Run: ``make design BENCH=ota_op`` at tt and ss_cold, section 2.2.
       Loop testbench at ss_cold: 68.4 deg. The devices are sized for phase
       margin rather than relation 16 (R1 twice, R2 a tenth of it).
   * - R3
     - Plain PMOS input pair has no headroom at ss_cold, and the upper
       mirror's diode node falls below what its cascodes need.
     - serious
     - Input quad, vcmi replica and upper mirror are pfet_01v8_lvt.
     - Run: ``make design BENCH=ota_op`` at ss_cold, section 2.3. Worst
       margin 63 mV (xm9 at full swing) against the 80 mV of the plan, so
       this finding stays open.
   * - R4
     - AC testbenches with the summing and CMFB nodes on 1 Tohm leave both
       loops open at DC and the outputs at the rails.
     - serious
     - Equal-RC resistors with the steady charges, and an operating-point
       gate (under 5 mV differential, within 20 mV of t4).
     - Run: psrr over 10 samples at tt, section 2.4. The gate holds back 6
       of the 10 samples (offset), so the psrr row is pending. The time
       constant is 1 ms rather than 1 s because of gmin (failure 2).
   * - R5
     - The ladder's current in the shared reference lines costs 1 mV.
     - serious
     - Ladder on its own pins, 20 uA.
     - Run: stage testbench at tt and ff_cold. The least v(vrefp) - v(vrefn)
       at the measuring instant is 0.79997 V at tt and 0.79994 V at ff_cold.
   * - R6
     - A model with mid-scale gain only misses the agreement limit.
     - serious
     - Static transfer, static residue per code and slew per side in the
       model.
     - Run: model testbench at every corner, which prints each static term
       beside settle_gap_mv. settle_gap_mv is 0.035 mV at ss_cold and
       0.009 mV at ff_cold, 0.073 mV at worst (ss_hot), once the model also
       carries the slow tail of design failure 32 (sign-off run of cc5027e,
       core extracted). The measured slew is 44.9 V/us to 182.7 V/us per side.
   * - R7
     - A start-up row compared with the same netlist's operating point can
       pass a hung reference; the CMFB never restarts from arbitrary charge.
     - serious
     - Pinned operating point within 30% of the calculator's current;
       planted start-up fault; whole-stage ramp with clocks running.
     - Run: start-up testbench at every corner with the bias and an
       ota_core on each ramp. The planted fault fails startup_slow at tt,
       ss_cold and ff_cold (sign-off run of cc5027e). The stage ramp
       first hung the reference (failure 10). It now runs outside CI
       (``make stage-ramp`` on 612bca5, core extracted, failure 34): at
       ss_cold vcmi settles 0.4 us after the 1 us ramp ends, and the
       output common mode then comes back to t4 by about a third each
       conversion, 18.2 mV above it at conversion 20 and 0.5 mV at
       conversion 25. At tt it is 6.2 mV below t4 at conversion 25, where
       the stage holds it 2 mV to 6 mV below t4. The planted fault fails
       startup_slow at three corners (sign-off run of 612bca5).
   * - R8
     - The SC CMFB starts from a floating node and converges slowly.
     - serious
     - CMFB started at its steady charge, common mode printed per
       conversion, figures only once it moves less than 1 mV.
     - Run: stage testbench at every corner. At ff_cold the common mode
       still moves 1.1 mV at conversion 2, so no figure is printed there
       (pending).
   * - R9
     - A closed-stage binary search with restarts costs 10 CPU minutes a
       sample.
     - minor
     - One transient a sample, interleaved searches.
     - Run: 550 s of CPU for the 20 samples at tt, at most 31 s a sample. CI
       prints every testbench's CPU time.
   * - R10
     - The next-stage load keeps its previous residue, and reading the
       residue at the outputs hides a slow load switch.
     - serious
     - Load copies with a defined phi1 state at the opposite full scale,
       full-scale reversals, residue read as the charge held on the load.
     - Run: stage testbench at ss_cold. For the -0.8 V to +0.8 V reversal
       (conversion 3) the held residue is 0.79953 V and
       v(voutp) - v(voutn) at the same instant 0.79927 V.
   * - R11
     - A ripple with no set phase may miss the measuring instant.
     - minor
     - One edge a conversion, 2, 3, 3.5, 4 and 5 ns before the hold.
     - Run: stage testbench at tt with ripple = 0.1, see R29.
   * - R12
     - Relation 10 balances at k = 2.34, not 2.25.
     - minor
     - The calculator's tests expect the 3% imbalance at k = 2.25.
     - Run: pytest of model/rfc.py.
   * - R13
     - In phi1 the next stage and Cf are off the outputs, leaving about
       0.33 pF, so the CM loop bandwidth rises about eight times and its
       margin is never checked.
     - serious
     - The loop testbench also breaks the CM loop with the switches in
       their phi1 state and prints the lower margin as pm_cm_deg.
     - Run: loop testbench. Sampling-phase CM margin 73.9 deg at 455 MHz
       at tt (70.1, 74.7 and 72.1 deg at ss_cold, ss_hot, ff_cold), the
       lower of the two phases at every corner. No phi1 load capacitor is
       needed.
   * - R14
     - The ripple edge before the measuring instant always has the same
       direction, so the worse polarity may never be tested.
     - serious
     - Each full-scale polarity meets a rising and a falling edge at every
       phase, and stage_post.py refuses a ripple run that misses one.
     - Run: stage testbench at tt with ripple = 0.1, see R29. Test:
       test_stage_post.py.

   * - R15
     - At ss_hot the amplify phase ended in a 7.8 mVpp limit cycle near
       2.9 ns period; the loop gave 20.1 deg there. One sampled instant
       could pass on the ringing's phase.
     - serious
     - Deep-triode gates on a replica of the mirror diode (xmrp, xmrd,
       xmra), xmr1 and xmr2 at 2.0 um, loop margin judged at the worst of
       every unity crossing, settling judged as the worst error over the
       last 2 ns before the load's switch opens.
     - Run: loop testbench, sign-off run of d658665: least margin
       57.7 deg (ff_cold, crossover 128 MHz), 65.5 deg at tt. Test: tests/cases/stage_ringing.txt, a
       ringing that one instant would pass, fails in test_stage_post.py;
       test_ac_post.py covers a peak beyond crossover and two crossings in
       both orders. Design failures 18 and 22.
   * - R16
     - Loop gain collapsed at full-scale output at the skewed corners (4.4 mV
       and 5.1 mV short at sf and fs, 1.62 V, 85 C); the cascode generators
       dropped a fixed 0.25 V.
     - serious
     - Cascode generators that replicate a mirror finger under its cascode
       with I R between their gates; standard-threshold upper mirrors and
       cascodes; vbnc resistor 52 um. The gain testbench prints the gain at
       plus and minus 0.4 V per side, unjudged.
     - Run: sign-off run of d658665: mid-scale gain 76.6 dB (fs_hot) to
       83.1 dB (ss_cold); at plus and minus 0.4 V per side 55.2 dB at
       fs_hot and 59.3 dB at ss_hot. Full-scale settling errors 0.93 mV at
       fs_hot, 1.04 mV at ss_hot and 0.91 mV at ss_cold. Open: xm7 19 mV
       into triode at full swing at fs_hot (``make design BENCH=ota_op``,
       stack_margin in signoff/pending). Design failures 19, 20 and 27.
   * - R17
     - psrr gave no figure for 6 of 10 samples: the operating-point gate
       refused ordinary mismatch offset.
     - serious
     - The gate refuses only an output outside t4 plus and minus its swing or
       a signal-path device under its drain-source floor.
     - Run: sign-off run of d658665: all 10 samples print a figure. Tests:
       tests/cases/op_valid.txt (offset, passes) and op_full_swing.txt;
       a railed case fails in test_ac_post.py. Design failure 9.
   * - R18
     - No figure at ff_cold and at ff, 1.98 V, 85 C: the CMFB started away
       from its steady charge, and bench sources tied the outputs to the
       CMFB node through 3.3 Gohm in the transient.
     - serious
     - The stage testbench finds the CMFB's steady charge in a first run
       of 40 ns in phi1 and three runs of conversion 0, and starts the
       CMFB capacitors and outputs there with .ic; no ideal element joins
       two stage nodes in the transient.
     - Run: sign-off run of d658665: every corner prints its figures,
       judged from conversion 1. Design failures 16 and 31.
   * - R19
     - The README named signoff as the command of this workplace, and a
       pending reason said "rings" where the waveform showed an oscillation.
     - minor
     - The README calls it the sign-off command installed beside the kit;
       each pending reason says what the waveform or log showed.
     - Read: README.md, Use; signoff/pending.
   * - R20
     - Between phi2 falling and phi1 rising the open-loop amplifier railed
       every cycle, and the common mode fell to 0.18 V at ss_cold.
     - serious
     - The output short is gated by phi2b, so it also holds the outputs
       through both non-overlap gaps, and the flip switches take phi2
       through 5 kohm, which delays their edges by 0.05 ns to 0.12 ns, so
       they open after it has begun to close; the
       stage testbench checks the common
       mode (within 150 mV of t4) and each output (within 0.45 V of t4)
       through each gap.
     - Run: sign-off run of d658665: no railing; each output and the
       common mode stay within their windows through every gap at every
       corner, with the flip switches opening after the short closes
       (design failure 24). Tests:
       tests/cases/stage_gaps.txt passes, stage_gaps_railed.txt fails.
   * - R21
     - At sf, 1.62 V, 85 C the full-scale residue was 5.26 mV short and at
       ff there 4.14 mV, in proportion to the residue; the gain testbench
       gave 43.6 dB to 50.8 dB at plus and minus 0.4 V per side there.
     - serious
     - Stacks re-biased at lower density with replica cascode bias, and the
       off-leakage of the native switches on the outputs removed: the
       output short and the sampler's flip, zero and Cf input switches are
       natives at L = 0.9 (design failures 36, 39 and 44).
     - Run: the stage at every crossing in make crossings on 612bca5, see
       "wurfold at the crossings of its ranges". The gain testbench sets
       each output at t4 plus and minus 0.4 V (design failure 58) and,
       core extracted, gives 66.2 dB at fs_hot and 69.9 dB at ss_hot
       (sign-off run of 612bca5), and 66.2 dB to 68.9 dB at the 1.62 V,
       85 C crossings (scratch runs on 612bca5). Open: the 80 mV margin
       and the 70 dB at full swing (stack_margin and full_swing_gain in
       signoff/pending, five attempts in design failure 44).
   * - R22
     - The input quad ran in strong inversion, gm/ID 5.6 at tt, so its
       source-gate voltage starved the tail at 1.62 V, 85 C and the mirrors
       set the noise (475.6 uV at tt).
     - serious
     - Quad at L = 0.5 and 0.74 uA/um, gm/ID 12.6 at tt; tail of 20 vbp
       units; m = n = 1/4, so the mirror pair stays clear of the crossover;
       vcmi from an input-device replica (design failures 36 to 38 and 47).
     - Run: ``make design BENCH=ota_op`` prints gm/ID and the margin of
       every device (quad 10.0 at fs_hot to 17.4 at ss_cold, 12.6 at tt).
       Noise testbench split by group and band: datasheet section 4,
       249.6 uV at tt (sign-off run of 612bca5). Open: noise_stretch at
       ss_hot and fs_hot and noise_budget in signoff/pending.
   * - R23
     - The drawn core turns supply ripple into a differential error, because
       matched nets differ in extracted capacitance by 6 % to 30 %.
     - serious
     - Open: the halves are to be drawn as mirror images, with a table of
       the matched nets from the extracted netlist.
     - settling_ripple is met at tt, see R29 (design failures 23, 57 and
       60). The match of the halves is open.
   * - R24
     - The stage testbench refused ordinary inputs: a common mode that moved
       1 mV to 2.5 mV with the residue stopped the figures.
     - serious
     - The start-up drift is judged on seven repeated warm-up runs of
       conversion 0, by the drift still to come extrapolated from their last
       three steps (under 1 mV), and every conversion of the sequence is
       then judged (design failure 43). The levels carried from run to run
       and the common mode written for the gate keep their steps below a
       microvolt (design failure 52).
     - Tests: test_stage_post.py, a common mode moving 3 mV with the
       residue passes, drifting starts and failed measures fail, the
       extrapolation is checked on geometric sequences.
   * - R25
     - At sf, 1.98 V, -40 C the stage gave no figure: the output common
       mode fell 153 mV to 159 mV below t4 in the gap after phi2.
     - serious
     - The stage runs at all ten crossings in make crossings, and its gap
       windows are judged there. The common mode fell in that gap because
       the output short closed while a flip switch still conducted: the
       short now closes about 1 ns after the flip switches open (design
       failure 48). At the 1.98 V, -40 C crossings the summing nodes now
       reset over the whole range of vcmi (design failure 53).
     - Run: make crossings on d97829a, see "wurfold at the crossings of
       its ranges".
   * - R26
     - bias_op's verdict failed at tt: its P probe was half a vbp unit under
       a low-threshold cascode, and the tail carried 289 uA against the
       plan's 360 uA.
     - minor
     - bias_op probes a whole vbp unit under its cascode at vbpc, as the
       CMFB reference draws it, a vbcm unit, and a tail unit with an input
       device at the quad's density, and judges 10 % and 80 mV. The plan's
       tail current is revised in the bias cell's comments: 20 units,
       208 uA at tt, set by the slew of a full-scale reversal (design
       failures 36 and 47).
     - Run: ``make design BENCH=bias_op`` passes at the five corners and
       the ten crossings (schematic, make crossings on 612bca5), with the
       recovery of vcmi from a reset kick judged too (design failure 11).
   * - R27
     - The loop crossed over at 88 MHz to 128 MHz, and a slow tail near
       9 ns set the error at 45 ns.
     - minor
     - The crossover follows from the quad's gm and Gm / gm1 = 8.44. Twenty
       tail units, for the 15 ns slew of a full-scale reversal at ss_hot
       (design failure 47), and deep-triode devices of 2.8 um, so the
       mirror pair sits three times or more above the crossover with a Q
       near 1 (design failures 50 and 57). The 104.6 MHz at ss_hot that
       had looked like a conflict between the crossover and slew budgets
       was read on the peaked response; without the peak both hold.
     - Run: loop testbench, core extracted (sign-off run of 612bca5 and
       scratch runs on it at the crossings): 75.7 MHz at ss_hot, 63.2 MHz
       to 128.9 MHz over the corners and crossings, margin 61.4 deg to
       73.1 deg. The lower mirror's pair, fitted to the diode nodes'
       response, lies 3.14 (ss, 1.62 V, 85 C) to 5.42 times above the
       crossover. Each output reaches 90 % of a full-scale step within
       8.5 ns at ss_hot. The model testbench prints the tail per corner
       (datasheet section 5).
   * - R28
     - ``make stage`` failed on a fresh clone: the layout that the
       configuration simulates was not built.
     - serious
     - ``make stage`` and ``make bench`` build the layout first.
     - Run: .ci/run runs ``make stage`` on its fresh clone before
       ``make check``, and fails on an unmeasured row that
       signoff/pending does not list.
   * - R29
     - Supply edges 2 to 5 ns before the hold moved codes +1 and -1 by
       2.0 mV through unequal reference switches.
     - serious
     - Reference pfets at 28 um.
     - Run: stage testbench, ripple, tt: 0.606 mV (CI run of
       3e85a67).
   * - B1
     - 200 V/us of slew would force a 309 MHz crossover at gm/ID 12.
     - serious
     - The slew line of the budget is a slew and linear-settling split.
     - Run: the model testbench prints the slew of each output and
       direction per corner (datasheet section 5).
   * - B2
     - 80 mV above saturation for two stack devices does not fit 0.41 V at
       0.12 V of overdrive.
     - serious
     - Stack devices at 0.10 V to 0.13 V of saturation voltage at the 1.62 V,
       85 C crossings.
     - Run: ota_op at the ten crossings, 43.2 mV (fs, 1.62 V, 85 C, the
       conditions of fs_hot) to 89.2 mV (make crossings on 612bca5). Open:
       stack_margin (design failure 44).
   * - B3
     - The settling split had no line for leakage; native switches leak
       0.45 uA to 0.55 uA at the hot crossings.
     - serious
     - Every native switch that faces an output in the amplify phase at
       L = 0.9 (design failure 39).
     - Run: switch_ron, under 1 nA through the open output short and the
       top-plate reset at every corner and crossing; gain testbench at ff,
       1.62 V, 85 C, 68.8 dB at full swing (core extracted, scratch run on
       612bca5); stage at the hot crossings in make crossings on 612bca5.
   * - B4
     - A rule on total capacitance cannot see a coupling of the summing
       nodes to one clock.
     - serious
     - Open, with R23.
     - Open.
   * - B5
     - The model was expected to lack the slow tail.
     - not borne out
     - None needed: the model takes its tail from a transistor run.
     - model_agreement in CI.
   * - minor
     - The quad at L = 1 would load each summing node with 0.8 pF.
     - minor
     - Quad at L = 0.5: 0.2 pF of gate a summing node. The top-plate
       reset is one native at 6/0.6 with its dummy, and the stage no
       longer counts the summing-node route twice (design failure 56).
     - Model testbench: beta 0.4062 (ff_cold) to 0.4288 (ss_cold) in the
       sign-off run of 612bca5, and 0.4014 (ss, 1.62 V, 85 C) to 0.4273
       over the crossings (loop and gain testbenches, scratch runs on
       612bca5).
   * - minor
     - A warm-up step of 1 mV still leaves r / (1 - r) mV to come.
     - minor
     - The warm-up gate judges the extrapolated remaining drift.
     - test_stage_post.py.
   * - V1
     - The buffer's nulling resistor, 5 kohm, is under 1/gm of xnbufgain
       (6.5 kohm to 8.2 kohm), so the compensation zero lies in the right
       half plane at 62 MHz to 135 MHz, not in the left as the cell's
       comment said.
     - minor
     - Comment corrected. The zero sits five times or more above the
       loop's crossover, and V4 holds with it.
     - Run: operating points at tt, ss_cold, ff_cold and fs_hot (scratch
       decks).
   * - V2
     - No testbench shows the vcmi loop stable or vcmi started: the loop
       testbench breaks only the amplifier's loops, and the start-up
       testbench prints reference currents, so a vcmi held at a rail would
       pass it.
     - minor
     - Open: a loop break at the replica pair's gate with a phase margin
       per corner, and vcmi against its replica at the end of each ramp
       in the start-up testbench. Until then V4 and V5 stand on scratch
       runs, and make stage-ramp shows vcmi settled 0.4 us after a 1 us
       ramp at ss_cold (612bca5).
     - Open.
   * - V3
     - The bias cell draws 150 uA at tt against 85 uA before the buffer,
       0.27 mW against the plan's 0.25 mW.
     - minor
     - The amplifier uses far less than its 1.9 mW, and the stage takes
       1.10 mW of its 2.7 mW at tt, so the bias line of the budget gives
       way (design failure 11).
     - Run: stage power at tt, sign-off run of 612bca5.
   * - V4
     - Loop stability of the buffer at the worst corner.
     - not borne out
     - None needed.
     - Run: double injection at the replica pair's gate with 4.8 pF through
       500 ohm on vcmi, at the five corners, ten crossings and four more
       1.62 V, -40 C corners: 59.8 dB to 65.1 dB at 1 kHz, crossover
       5.9 MHz to 11.2 MHz, 66.5 deg to 74.4 deg and at least 13.1 dB of
       gain margin; 58.7 deg at ss, 1.62 V, 85 C with ten times the wire
       estimates on the internal nodes (scratch decks).
   * - V5
     - A second state of the buffer after a supply ramp.
     - not borne out
     - None needed.
     - Run: ramps of 1 ns, 1 us and 100 us at ten points end within 1.1 mV
       of the replica, and starts forced to either rail recover at five
       corners (scratch decks).
   * - V6
     - Headroom of the buffer's devices at 1.62 V.
     - not borne out
     - None needed.
     - Run: 143 mV above saturation at least (xpbufrep, fs_hot) at each
       point's own vcmi, 18 points (scratch decks); bias_op judges 80 mV.
   * - V7
     - Input range of the buffer's pair over vcmi of 0.48 V to 1.10 V.
     - not borne out
     - None needed.
     - Run: cmref forced from 0.44 V to 1.14 V at 18 points; every device
       keeps 80 mV wherever that point's vcmi lies (scratch decks).
   * - V8
     - vcmi under the 100 mVpp supply ripple.
     - not borne out
     - None needed. vcmi follows vdd less than its replica above a few
       MHz, and the stage is no worse for it.
     - Run: stage with the ripple at ss_cold, 1.99 mV against 2.21 mV with
       the old bias (a corner that the ripple row does not name), 1.16 mV
       at fs_hot (scratch runs, core extracted).
   * - V9
     - Mismatch offset of the buffer.
     - not borne out
     - None needed. Its offset, 4.6 mV to 4.8 mV rms over 40 seeds, is a
       fifteenth of the spread of vcmi that the reference current's
       mismatch gives (68 mV to 75 mV rms).
     - Run: 120 operating points at tt, ss_cold and fs_hot (scratch
       decks). The spread can put vcmi outside the 0.55 V to 0.68 V that
       the bias cell's comment gives at fs_hot, so the stage's deck of the
       sign-off run of 612bca5 was rerun at fs_hot with mismatch and four
       seeds (scratch runs, core extracted): vcmi came to 0.584 V to
       0.763 V, and each run kept the nominal spread of the residue error
       about its own offset (within 0.60 mV of it). The offsets, -13.3 mV to
       +9.0 mV of residue, are the amplifier's mismatch, which no row of
       the specification names.

2 Review runs
=============

2.1 Switch on-resistance (R1)
-----------------------------

The on-resistance of the sampler's switch pairs was swept from 0.41 V to
1.21 V of signal with the gates at the rails (``make design
BENCH=switch_ron``). The table gives the range over the sweep.

========  ======================  ======================  ==========================
Corner    w=8 pair (ohm)          w=12 flip pair (ohm)    Native leakage off (A)
========  ======================  ======================  ==========================
ss_cold   182 to 303              119 to 201              9.9e-12
ss_hot    317 to 390              208 to 255              4.1e-08
ff_cold   139 to 162              92 to 107               2.9e-10
========  ======================  ======================  ==========================

The leakage is that of a native device with 0.4 V across it and its source
at 0.41 V. At ss_hot, 41 nA on 1 pF for 45 ns would move a floating node by
1.8 mV, so every native switch beside a floating node is to be checked at
ss_hot with the other corners.

2.2 Deep-triode devices (R2)
----------------------------

The operating point of the deep-triode devices at mid-scale output is given
below (``make design BENCH=ota_op``, bias cell in place).

======  ==========  =========  =========  ===============  ===========  ===========
Device  vgs tt (V)  vth tt     gds tt     vgs ss_cold (V)  vth ss_cold  gds ss_cold
======  ==========  =========  =========  ===============  ===========  ===========
xmr1    1.023       0.158 V    131 uS     0.827            0.261 V      124 uS
xmr2    1.023       0.158 V    131 uS     0.827            0.261 V      124 uS
xmr3    0.615       -0.101 V   2.90 mS    0.770            0.020 V      4.23 mS
xmr4    0.615       -0.101 V   2.90 mS    0.770            0.020 V      4.23 mS
======  ==========  =========  =========  ===============  ===========  ===========

2.3 Headroom at ss_cold (R3)
----------------------------

With the outputs at 0.40 V and 1.20 V at ss_cold, the least drain-source
voltage above saturation is 63 mV on xm9 (upper mirror output, output low on
its side) and 75 mV on xm10. The NMOS cascodes keep 80 mV or more. At
mid-scale the least margin is 69 mV (xm9, xm10).

2.4 Operating points of the psrr samples (R4)
---------------------------------------------

The psrr testbench was run over its 10 mismatch samples at tt in the CI run
of ``signoff run signoff/wurfold.toml``. The operating point of each is given
below.

======  ================  ===================  ===========
Sample  vod (mV)          cm - t4 (mV)         psrr (dB)
======  ================  ===================  ===========
1       7.52              15.0                 no figure
2       1.10              18.9                 79.7
3       -9.23             8.6                  no figure
4       1.42              6.8                  71.2
5       15.56             15.9                 no figure
6       4.74              8.2                  86.7
7       0.37              0.5                  66.6
8       -5.09             -1.1                 no figure
9       6.96              19.2                 no figure
10      3.26              31.0                 no figure
======  ================  ===================  ===========

No sample sits near a rail, but the stage's own offset, or in sample 10 its
common-mode error, exceeds the gate in 6 of them (failure 9).

3 Budget conflicts
==================

Where two budgets of the plan could not both hold, the specification's
rows came first. The table below gives each conflict found while the
amplifier was re-biased, the budget that gave way, and the runs that show
it. The rows of the specification hold in each case.

.. list-table::
   :header-rows: 1
   :widths: 20 35 25 20

   * - Budgets
     - Conflict
     - Gave way
     - Runs
   * - 80 mV above saturation at full swing, phase margin
     - Wider stacks raised the margins to 72 mV, but their gates load the
       mirror nodes and the margin fell to 48 deg.
     - The 80 mV margin: 43.2 mV at fs_hot (stack_margin).
     - ota_op over the 15 corners, loop testbench (design failure 44).
   * - 70 dB at full swing, the stage's common mode
     - xm5 and xm6 at L = 0.75 gave up to 71.6 dB, but the redrawn rows'
       coupling onto cmo lifted the common mode and the stage refused at
       four corners.
     - The 70 dB: 66.2 dB at fs_hot (full_swing_gain).
     - Gain and stage testbenches, core extracted (design failure 44).
   * - Deep-triode noise under a tenth of the quad's, margin at the cold
       corners
     - A tenth needs their resistance far under 1/gm of the mirror. At
       8 um ff_cold kept 51.3 deg against 55 deg.
     - The noise budget: 2.8 times the quad's (noise_budget).
     - Noise and loop testbenches, core extracted (design failure 57).
   * - Mirror pair three crossovers above, 60 deg of margin
     - With the old top-plate reset no deep-triode width held both: at
       2.1 um the pair was 3.12 times the crossover with 57.8 deg at
       ff_cold.
     - Neither after the lighter reset: at 2.8 um the pair is 3.14 times
       and the margin 61.4 deg.
     - Loop testbench at the 15 points, core extracted (design failures
       56 and 57).
   * - Bias cell power, vcmi recovery
     - The follower and its loop take 65 uA, 0.27 mW in all against
       0.25 mW.
     - The bias line of the power budget; the stage takes 1.10 mW of its
       2.7 mW.
     - bias_op and the stage at tt (design failure 11, V3).
