====================================================
wurfold: 1.5-bit first stage of a pipelined ADC
====================================================

1 Description
=============

wurfold is the first stage of a 10-bit, 10 MS/s pipelined ADC on SKY130.
It is a fully differential 1.5-bit multiplying DAC on one 1.8 V supply. In
the sampling phase (phi1) the differential input is sampled on a 1 pF
sampling capacitor and a 1 pF feedback capacitor per side, and two
StrongARM comparators resolve the code D. In the amplify phase (phi2) the
feedback capacitor is flipped around the amplifier and the sampling
capacitor is switched to the reference, so that the residue is
2 Vin - D Vref with Vref = 0.8 V differential and thresholds at +0.2 V and
-0.2 V. The code leaves the stage as d1 d0.

The amplifier is a recycling folded-cascode OTA with cross-coupled positive
feedback in both active mirrors (ratios k = 2.25, m = n = 0.25, p = 1,
q = 2.5) and native deep-triode devices in both mirrors. Its output common
mode is held by a switched-capacitor CMFB acting on the balancing sources.

Every figure in this datasheet comes from the sign-off run of cc5027e
(``signoff run signoff/wurfold.toml`` on that commit, the command that
``make check`` runs in CI) unless its paragraph names another run. In that
run every testbench simulates the amplifier core (ota_core with its CMFB)
as extracted from its drawn layout, capacitance only, and the other blocks
as schematics, in ngspice with the kit's models and junction areas. The
model figures come from the real-number model run against that extracted
stage. Between d658665 and cc5027e the cells changed only in their
comments, so the stage's netlists are those of d658665.

The drawn core is signed off alone by ``signoff run signoff/ota_core.toml``
(DRC in KLayout and Magic, LVS in Netgen, and its DC gain row at every
corner), which gave SIGNOFF PASS on cc5027e (section 8).

2 Ports
=======

The stage has the ports below. Every clock comes with its complement.

==============================  =========  ==============================================
Port                            Direction  Description
==============================  =========  ==============================================
vinp, vinn                      in         Differential input, common mode vdd/2
voutp, voutn                    out        Residue, common mode t4 (vdd/2)
vrefp, vrefn                    in         DAC reference, vdd/2 plus and minus 0.4 V
ladder_top, ladder_bottom       in         Sub-ADC reference, same levels, own lines
phi1, phi1b                     in         Sampling phase
phi1e, phi1eb                   in         Early sampling phase; phi1eb clocks the comparators
phi2, phi2b                     in         Amplify phase
d1, d0                          out        Stage code, offset binary (00 = -1, 01 = 0, 10 = +1)
vdd, vss                        supply     1.62 V to 1.98 V
==============================  =========  ==============================================

3 Timing
========

One conversion takes 100 ns. The edges below are given from the rising edge
of phi1, and each takes 0.2 ns from 10% to 90%.

==================  ==========  ==========
Signal              Rises (ns)  Falls (ns)
==================  ==========  ==========
phi1e               0.0         46.5
phi1                0.0         47.0
phi2                49.5        94.5
next-stage phi1e    49.5        94.0
==================  ==========  ==========

The residue is the charge held on the next stage's capacitors when its
early switch opens at 94.0 ns.

4 Characteristics
=================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_cold (1.98 V, -40 C) and fs_hot (1.62 V, 85 C), with the passive
corner that the limits name. The table below gives every row of the
specification at the corners that the row names, with its limit and its
source. "Extracted core" means the transistor stage with ota_core extracted
and the other blocks as schematics, and "model" the real-number model of
section 5 at that corner. A blank cell is a corner that the row does not
name. Figures in bold miss their limit and stand in signoff/pending.

====================================  ============  =========  =========  =========  =========  =========  ==============
Row                                   Limit         tt         ss_cold    ss_hot     ff_cold    fs_hot     Source
====================================  ============  =========  =========  =========  =========  =========  ==============
Residue error, tt alone (mV)          at most 1.6   0.254                                                  extracted core
Residue error, 16 conversions (mV)    at most 1.6   0.254      0.765      0.952      0.171      0.917      extracted core
Settling error, full scale (mV)       at most 1.6   0.273      0.906      1.035      0.175      0.934      extracted core
Settling error, 100 mVpp ripple (mV)  at most 1.6   **1.795**                                              extracted core
Analog supply power (mW)              at most 2.7   1.226                                                  extracted core
DC gain at mid-scale (dB)             at least 72   80.41      83.09      79.42      81.27      76.57      extracted core
Differential phase margin (deg)       at least 55   65.47      66.93      72.13      57.71      75.79      extracted core
Common-mode phase margin (deg)        at least 55   66.63      65.64      67.29      66.05      66.38      extracted core
Start-up error, fast ramp (%)         at most 1     0.0016     0.0000     0.0009     0.0023     0.0000     extracted core
Start-up error, slow ramp (%)         at most 1     0.0000     0.0000     0.0000     0.0000     0.0000     extracted core
Model settle_gap (mV)                 at most 0.48  0.0160     0.0350     0.0725     0.0090     0.0274     model
Noise, estimate (uV rms), stretch     at most 250   **475.6**  **376.8**  **511.2**  **430.9**  **589.8**  extracted core
Transfer INL (% of 1.6 V), stretch    at most 0.05  0.0044     0.0071     0.0156     0.0037     0.0284     model
====================================  ============  =========  =========  =========  =========  =========  ==============

The rows taken over mismatch at tt are given below, from the same run.

=======================================  ===============  ====================  ==============
Row                                      Limit            tt, over the samples  Source
=======================================  ===============  ====================  ==============
Upper threshold, 20 samples (mV)         150 to 250       187.89 to 208.98      extracted core
Lower threshold, 20 samples (mV)         -250 to -150     -222.27 to -185.55    extracted core
Supply rejection at 1 MHz, 10 samples    at least 50 dB   65.90 to 82.38        extracted core
=======================================  ===============  ====================  ==============

The residue error is the largest error of the 16 conversions against
2 Vin - D Vref with the stage's own code. The settling error is the worst
error of the full-scale conversions over the last 2 ns before the hold.
The phase margin is the least over every unity crossing, and the
common-mode margin the lower of the amplify and sampling phases. The
start-up error is the bias current 5 us after a supply ramp of 1 us (fast)
or 1 ms (slow) against its intended operating point. The thresholds are
found by a binary search on the closed stage, with comparator and ladder
mismatch and no trim. The noise is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient. It is
the output noise of a .noise analysis in the amplify phase from 10 Hz to
10 GHz, referred to the input by the stage gain of 2, added in power to
the kT/C noise of 2 pF per side.

The testbenches also print the figures below, which no row judges.

===============================  =====  =======  ======  =======  ======
Figure                           tt     ss_cold  ss_hot  ff_cold  fs_hot
===============================  =====  =======  ======  =======  ======
Analog supply power (mW)         1.226  0.717    0.965   1.466    1.337
DC gain at +0.4 V per side (dB)  76.12  79.05    59.29   79.62    55.24
DC gain at -0.4 V per side (dB)  76.28  79.06    61.43   79.62    56.15
Differential crossover (MHz)     102.7  88.3     87.9    127.7    101.5
Amplify-phase CM margin (deg)    99.97  102.86   105.37  96.97    107.90
Sampling-phase CM margin (deg)   66.63  65.64    67.29   66.05    66.38
Noise, amplify phase (uV rms)    471.2  372.5    506.4   427.1    585.5
Noise, kT/C (uV rms)             64.4   56.7     70.3    56.7     70.3
===============================  =====  =======  ======  =======  ======

The gain at full swing falls to 59.3 dB at ss_hot and 55.2 dB at fs_hot.
It sets most of the static error at those corners (section 5), which is
0.65 mV and 0.84 mV at full scale against 0.2 mV at tt. The noise of the
amplifier in the amplify phase dominates the estimate at every corner.

The common mode at the hold lies 3.2 mV to 11.5 mV below t4 at every
corner. It moves less than 1 mV from conversion 0 to 1, so the stage
testbench judges every conversion from 1 on, and later moves with the
residue by up to 5.1 mV between conversions at ss_cold and 4.2 mV under
the ripple (stage samples). Under the ripple at tt the 100 mV supply step
4 ns before the hold moves the differential output by 1 mV to 2 mV, most
in the conversions of code +1 and -1, and the loop has not taken it out in
the last 2 ns. The waveforms of the stage testbench of d658665, whose
netlists cc5027e keeps, show two excursions outside the judged windows. At
the start of phi1 the reset kick pulls the shorted outputs' common mode
0.5 V to 0.65 V below t4, back within 50 mV 4.6 ns to 6.6 ns into phi1.
During a full-scale slew at ss_cold and ss_hot the low output overshoots
to 0.29 V to 0.31 V about 23 ns before the hold.

.. figure:: plots/residue_error.png

   Residue error of each conversion of the stage testbench at tt, at tt
   with the ripple, and at ss_cold, ss_hot and fs_hot, with the limit of
   1.6 mV (sign-off run of cc5027e, core extracted). Conversions 1 to 3 and
   8 to 11 are full-scale residues, and the ripple edge before the hold
   rises in conversions 0 to 7 and falls in 8 to 15.

.. figure:: plots/settling_step.png

   Error of the residue held on the next-stage load against time after
   phi2 rises, for the two full-scale reversals of the static testbench at
   every corner (sign-off run of cc5027e, core extracted, the model
   testbench's static run). The amplify phase there lasts 195 ns. The gray
   band is the 2 ns that the stage testbench judges before its hold at
   44.5 ns, and the red lines are the limit of 1.6 mV. The upper plots show
   the whole step and the lower ones the last millivolts.

At every corner the residue slews, passes its final value 6.3 ns (ff_cold)
to 15.0 ns (ss_hot) after phi2 rises and overshoots it by 55 mV (ss_cold)
to 129 mV (ff_cold). It crosses back 13.6 ns to 29.4 ns after phi2 rises,
swings 1.3 mV (fs_hot) to 8.9 mV (ff_cold) to the other side, and stays
within 1.6 mV from 18.1 ns (ff_cold) to 36.5 ns (ss_cold) on. At ss_cold
it then recovers from 3.4 mV on the far side with a time constant near
9 ns and is still 0.7 mV off at 44.5 ns, against a static error of
0.15 mV. At ss_hot and fs_hot it approaches a static error of 0.65 mV and
0.84 mV, which the gain at full swing leaves.

.. figure:: plots/loop_gain.png

   Differential loop gain in the amplify phase at every corner, by double
   injection at the amplifier's inputs (sign-off run of cc5027e, core
   extracted).

The loop crosses unity once at every corner. The mirrors' pole pair shows
near 280 MHz to 400 MHz, 3.1 to 3.6 times the crossover, where the loop
gain is 14 dB to 16 dB below unity and the phase comes within 7 deg to
19 deg of -180 deg (20 points a decade).

.. figure:: plots/thresholds.png

   Both thresholds of the 20 mismatch samples at tt, with the limits
   (sign-off run of cc5027e, core extracted, comparators and ladder as
   schematics). The dashed lines are the nominal +0.2 V and -0.2 V.

The plots of sections 4 and 5 are written by scripts/plots.py from the
folder of a sign-off run, and ``make plots`` runs it on build/signoff/wurfold.
Those shown are from the sign-off run of cc5027e.

5 Model
=======

The real-number model (model/wurfold_stage.sv) computes each conversion
from what the transistor testbenches measure at the same corner. The model
testbench (``signoff`` bench model, model/model_bench.py) runs the block
testbenches and the transistor stage at the corner, builds the model with
their figures in Verilator, and runs it twice: once on the 16 inputs of the
stage testbench, and once on a full input ramp of 1601 conversions from
-0.8 V to +0.8 V in steps of 1 mV. The model has the timing of section 3.

The model works as follows.

* The sub-ADC compares the held input with the measured thresholds as
  phi1e falls.
* The static transfer takes 1/A as a quadratic in the differential output
  through the three measured gains (mid-scale and plus and minus 0.8 V).
  The input error that holds the output at v is the integral of 1/A over
  the output, and the closed-loop residue is the solution of
  v = 2 Vin - D Vref - error(v) / beta.
* A fixed offset per code makes that static transfer match the transistor
  stage's static residue error of the code, which the static testbench
  measures at one input per code with a 195 ns amplify phase, so charge
  injection and the reference lines are included.
* The loop is a two-pole loop gain k / s / (1 + s / wp2) that crosses unity
  at the measured crossover wc with the measured phase margin PM, so
  wp2 = wc tan(PM) and k = wc / sin(PM).
* Every amplify phase starts from zero differential output, because the
  outputs are shorted in phi1. The first pole's node moves at k times the
  remaining error, limited to the differential slew rate, and the output
  follows it through the second pole. The rising differential rate is the
  sum of voutp's rising and voutn's falling rate, and the falling one the
  sum of the other two.
* A slow exponential tail rides on the output. Its size 45 ns into phi2 is
  the measured tail per V^2 times the square of the step from the previous
  residue, it lags the step, and it decays with the measured time constant
  of that direction.

The static testbench gives the static errors, the slew rates and the
tails. Each slew rate is taken from 20 % to 80 % of a full-scale reversal
of that output. Each tail is an exponential fitted by least squares to the
excess of the held residue over its static value from 35 ns to 55 ns into
phi2 of a full-scale reversal. The feedback factor is the loop gain over
the open-loop gain at 10 kHz, mid-scale, above the corner of the AC
fixture's resistors, which set the divider to 1/2 at DC. The parameters
at each corner are given below, as the model testbench printed them in the
sign-off run of cc5027e (transistors, core extracted).

================================  =======  =======  =======  =======  =======
Parameter                         tt       ss_cold  ss_hot   ff_cold  fs_hot
================================  =======  =======  =======  =======  =======
Gain, mid-scale (dB)              80.41    83.09    79.42    81.27    76.57
Gain, +0.8 V differential (dB)    76.12    79.05    59.29    79.62    55.24
Gain, -0.8 V differential (dB)    76.28    79.06    61.43    79.62    56.15
Feedback factor beta              0.4344   0.4427   0.4423   0.4248   0.4348
Crossover (MHz)                   102.70   88.31    87.93    127.66   101.51
Phase margin (deg)                65.47    66.93    72.13    57.71    75.79
Slew, voutp rising (V/us)         95.5     44.9     54.9     131.5    85.3
Slew, voutp falling (V/us)        120.3    105.3    54.1     182.7    69.9
Slew, voutn rising (V/us)         95.7     45.5     55.6     132.0    85.6
Slew, voutn falling (V/us)        119.3    103.2    53.6     181.0    69.8
Tail, rising step (mV/V^2)        0.020    0.203    0.111    0.005    0.024
Tail time constant, rising (ns)   7.75     8.83     9.06     13.20    8.87
Tail, falling step (mV/V^2)       0.019    0.212    0.112    none     0.024
Tail time constant, falling (ns)  7.32     8.89     8.99     none     8.65
Static error, code -1 (mV)        0.204    0.152    0.647    0.163    0.840
Static error, code 0 (mV)         -0.084   -0.060   -0.191   -0.070   -0.223
Static error, code +1 (mV)        -0.204   -0.153   -0.653   -0.163   -0.844
Upper threshold (mV)              198.05   198.83   198.05   198.05   196.48
Lower threshold (mV)              -198.05  -200.39  -198.05  -198.05  -196.48
================================  =======  =======  =======  =======  =======

The static errors of codes -1 and +1 are taken at -0.8 V and +0.8 V, and
that of code 0 at +0.19 V (residue 0.38 V). At ff_cold the falling
reversal leaves less than 10 uV of excess at 45 ns, so the model carries
no tail there. A full-scale reversal is a step of 1.6 V, so at ss_cold the
tail is 0.52 mV (rising) and 0.54 mV (falling) at 45 ns.

The measured slew rates replace the 200 V/us per side of the settling
budget, which no corner reaches. The least is 44.9 V/us, voutp rising at
ss_cold, and the rising and falling rates differ by up to a factor of 2.3
there. The settling row is met at every corner with them.

The agreement with the transistors is judged on the full-scale conversions
that the stage testbench judges for settling. For each, the settling error
of the model and of the transistor stage are taken against the stage's
input and code, and settle_gap is the largest difference. The INL is the
largest deviation of the rebuilt input, (residue + D Vref) / 2, from its
best straight line over the ramp, in percent of 1.6 V. Both are given per
corner below.

==================  ============  =======  =======  =======  =======  =======
Figure              Limit         tt       ss_cold  ss_hot   ff_cold  fs_hot
==================  ============  =======  =======  =======  =======  =======
settle_gap_mv       at most 0.48  0.0160   0.0350   0.0725   0.0090   0.0274
Worst conversion                  1        10       1        2, 10    8
inl_pct, stretch    at most 0.05  0.00437  0.00714  0.01561  0.00367  0.02835
==================  ============  =======  =======  =======  =======  =======

Conversions 1 and 8 of the stage testbench follow a residue of 0 V and
0.2 V, so their steps are 0.8 V and 1.0 V, not the reversals that the
tails are fitted on. At ss_hot the model's error there is 0.07 mV short of
the transistors', the largest gap of the run, while the reversals agree
within 0.01 mV.

.. figure:: plots/residue_transfer.png

   Residue of the model over the ramp at tt (above) and its error against
   2 Vin - D Vref at every corner (below), with the thresholds dashed
   (sign-off run of cc5027e, model with the parameters above).

The error is a gain error within each code, bent at full swing by the
gain's fall there, most at fs_hot and ss_hot. The steps at the thresholds
come from the code offsets, and the spikes beside them and at -0.8 V from
the tail after a step of 0.8 V, where the code changes and where the ramp
starts from a residue of 0 V.

6 Blocks
========

The stage consists of the blocks below, one SPICE subcircuit a file in
cells/.

==========  =====  ===============================================================
Block       Count  Construction
==========  =====  ===============================================================
ota_core    1      Recycling folded-cascode OTA, pfet_01v8_lvt input quad of 70/0.5
                   (gm/ID 12.6 at tt) and tail of 80/0.5 (20 vbp units), lower
                   mirrors at L = 0.35 and upper mirrors at L = 0.5 with their
                   cascodes, native deep-triode devices of 1.4/0.9 with a
                   replica-set gate in the lower mirrors, CMFB sinks on their own
                   reference unit (vbcmf), SC CMFB with 0.2 pF sensing and 0.1 pF
                   refresh capacitors, native output short at L = 0.9 gated by
                   phi2b through 10 kohm; drawn by layout/ota_core.py
bias        1      Beta multiplier (K = 4, 10 kohm res_high_po) with wide-swing
                   cascodes, 10 uA units, two start devices; vcmi from a divider
                   of an NMOS diode level and an input-pair replica
sampler     2 + 2  Cs = Cf = 1 pF cap_mim_m3_1, native and lvt transmission gates,
                   natives at L = 0.9 where they face an output, top-plate reset
                   as an nfet and a native beside it, pfet wells on an RC-filtered vdd,
                   flip switch gates through 5 kohm
ladder      1      Eight 5 kohm res_high_po units, 20 uA from its own pins
comparator  2      StrongARM with signal and threshold pairs, inverters, NOR latch,
                   1 pF on each threshold pin
decode      1      Static CMOS gates for the DAC selects and d1 d0
==========  =====  ===============================================================

The supply current at tt is 681 uA for the whole stage (1.226 mW in the
sign-off run of cc5027e), of which the amplifier with its bias cell takes
667 uA at mid-scale (``make design BENCH=ota_op``, schematic).

.. figure:: plots/ota_core_layout.png

   The drawn ota_core with its CMFB, 52.65 um by 155.81 um. From the
   bottom: the tail, the input quad in two common-centroid rows, the NMOS
   mirrors and cascodes, the CMFB sinks with their nfet switches, the
   native deep-triode devices, output short and CMFB switches, then the
   PMOS CMFB switches, cascodes and upper mirrors. The CMFB capacitors
   stand to the right. Written by layout/plot.py (``make layout-plot``).

7 Stage code
============

The stage code, rtl/stage_code.sv, registers the two comparator decisions
on the rising edge of phi2 and maps them to the code for the correction
logic and the three DAC selects. Reset leaves code 0, so no reference is
switched in. The bubble (h = 1, l = 0) gives code 0. The transistor decode
(cells/decode.spice) gates the same selects with phi2, and its truth table
is compared with that of the RTL for every h, l and phi2 by
tests/test_decode.py in ngspice at tt.

The logic has the ports below.

======================================  =========  =========================================================
Port                                    Direction  Description
======================================  =========  =========================================================
rst_n                                   in         Asynchronous reset, active low
phi2                                    in         Clock, rising edge
h, l                                    in         Decisions of comparators H and L
d1, d0                                  out        Stage code, offset binary (00 = -1, 01 = 0, 10 = +1)
select_plus, select_zero, select_minus  out        One-hot DAC selects of codes +1, 0 and -1, not gated with phi2
======================================  =========  =========================================================

The registers are listed below.

========  =====  ==================================
Register  Reset  Loads
========  =====  ==================================
h_held    0      h on the rising edge of phi2
l_held    1      l on the rising edge of phi2
========  =====  ==================================

The flow (flow/flow.py) runs the stock OpenROAD flow scripts on sky130hd
with a slow view (ss, 100 C, 1.60 V) and a fast view (ff, -40 C, 1.95 V),
the nearest that the kit has to the stage's supply range. phi2 is the clock
at 100 ns. h and l are constrained to settle 2 ns before phi2 rises and to
hold for 97 ns after it, and every output must settle within 5 ns of the
edge into 20 fF. The clock carries 0.25 ns of uncertainty, and every delay
is derated by 5% (0.95 early, 1.05 late). Slack is read from the routed
block with its extracted parasitics, one corner at a time.

The logic's figures are given below, from the sign-off run of cc5027e.
The logic testbench runs around the real-number model of section 5 with
its default parameters, not those of a corner, because it only has to
catch a wrong code, sign or gain.

=====================  ===========  ==========  ==========================================
Figure                 Limit        Value       Run
=====================  ===========  ==========  ==========================================
bench_failures         at most 0    0           Verilator, model and RTL, 25 conversions
reset_unknowns         at most 0    0           Icarus, RTL and synthesised netlist
route_violations       at most 0    0           Detailed route
setup_slack_slow_ns    at least 0   1.5175      Slow view, derated
hold_slack_slow_ns     at least 0   1.6858      Slow view, derated
setup_slack_fast_ns    at least 0   1.6831      Fast view, derated
hold_slack_fast_ns     at least 0   0.4367      Fast view, derated
=====================  ===========  ==========  ==========================================

The logic testbench covers every code, each threshold 3 mV and 100 mV away
on both sides in rising and falling order, full-scale reversals, and resets
asserted in phi1, in phi2 and across the rising edge of phi2. A second copy
of the logic is driven with every h and l, the bubble included, because the
model never gives it. The residue is held to 2 Vin - D Vref within 25 mV
and to its sign. The reset test clears registers that an unknown h and l
have been clocked into, with h, l and phi2 in each of their eight states,
and counts every unknown output. It runs on the RTL and on the netlist
that the flow synthesises, with the kit's cell models. The planted logic
fault (the register of comparator L left off the reset) gave 78 unknowns
(39 in each) and 8 testbench failures in the same run.

8 Testbenches
=============

Each row is judged by a plain ngspice testbench in benches/ or by a command
testbench, run by ``signoff``. The testbenches and their ngspice CPU time in
the sign-off run of cc5027e (``make cpu-times``) are given below. CPU times
depend on the load of the machine, and have differed by up to a quarter
between CI runs of the same netlists.

==========  ====================================================================  ================
Testbench   What it runs                                                          CPU (s)
==========  ====================================================================  ================
stage       16 conversions of the closed stage, with and without ripple           605 (6 runs)
gain        AC open-loop gain at mid-scale and plus and minus 0.4 V a side        39 (5 runs)
ota         The gain sweep on the drawn core alone (signoff/ota_core.toml)        42 (5 runs)
loop        Double-injection loop gains, amplify and sampling phases              32 (5 runs)
psrr        AC supply transfer, 10 mismatch samples                               11 (10 runs)
thresholds  Interleaved binary search in one transient a sample                   1088 (20 runs)
startup     Bias and amplifier on 1 us and 1 ms ramps                             46 (5 runs)
noise       .noise in the amplify phase                                           11 (5 runs)
stage_ramp  Whole stage from a 1 us supply ramp, clocks running, outside CI       about 250 a corner
model       Block runs, static run and stage at each corner, then the model       998 (25 runs)
logic       Verilator testbench and reset test in Icarus                          not counted
flow        OpenROAD flow of the stage code, slow and fast views                  not counted
==========  ====================================================================  ================

The model testbench runs its five ngspice decks one after the other at
each corner, so a corner takes about 200 s of one core. The logic and flow
testbenches run no ngspice. The planted faults take 42 s (startup) and
1013 s (model) more. ``make check`` on a clean clone, with both
configurations and their faults, took 19.4 minutes of wall time on 8
cores, with the faults sharing the cores between them.

The planted faults below are run by ``signoff`` in the same runs, each on a
patched copy, and each was caught.

=====================================  =====================================================
Fault                                  Result in the sign-off run of cc5027e
=====================================  =====================================================
weak_startup (bias)                    startup_slow 100 % at ss_cold, fails at tt, ss_cold
                                       and ff_cold
ungated_zero_select (decode)           model_agreement 472 mV to 551 mV at every corner
unreset_comparator_register (logic)    logic_reset 78 at tt
floating_cascode (layout of ota_core)  LVS, 49 nets in the layout against 48
=====================================  =====================================================

In weak_startup both start devices have their gates on their sources. At
ss_hot and fs_hot the reference still starts on the slow ramp without
them, through leakage that has not been traced. In ungated_zero_select the
code 0 select is left ungated by phi2, so the zero switch joins the two
sampling capacitors' bottom plates in the sampling phase, which the model
does not do. The drawn core's own sign-off gave SIGNOFF PASS with no DRC
violation, 70 devices and 16 ports matched in LVS, and its DC gain row met
at every corner with the same figures as the gain row of section 4. Its
DRC runs no antenna rules, and its own testbench simulates no mismatch.

9 Open items
============

The items below stand in signoff/pending. The design failures document
keeps the attempts made on each.

====================  ==================================================================
Item                  What stands
====================  ==================================================================
settling_ripple       1.795 mV against 1.6 mV under the 100 mVpp ripple at tt
noise_stretch         The noise estimate is 376.8 uV to 589.8 uV against 250 uV
crossing_stage        At 1.62 V and 85 C the stage misses settling at ff (4.14 mV) and
                      sf (5.26 mV), in proportion to the residue, not traced yet
crossing_ota_op       ota_op fails at ss, sf and fs with 1.62 V and 85 C
crossing_bias_op      bias_op's probe currents differ by 21 % to 34 % at every crossing
stack_margin          40 mV to 62 mV above saturation at full swing against 80 mV, and
                      xm7 19 mV into triode at fs_hot (schematic)
cascode_bias          bias_op's probe unit under vbnc 23 mV below saturation at ss_hot
                      and fs_hot
vcmi_recovery         vcmi recovers from a kick with a time constant near 80 ns at tt
====================  ==================================================================

The crossings are recorded in "wurfold at the crossings of its ranges"
(make crossings on d658665). The stage misses no binding row of the
specification at the five sign-off corners except settling_ripple.
