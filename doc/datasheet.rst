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

Every figure in this datasheet comes from the CI run of 3e85a67 (.ci/run
on a clean clone of that commit, whose ``make check`` runs ``signoff run``
on signoff/wurfold.toml and signoff/ota_core.toml) unless its paragraph
names another run. In that run every testbench simulates the amplifier
core (ota_core with its CMFB) as extracted from its drawn layout,
capacitance only, and the other blocks as schematics, in ngspice with the
kit's models and junction areas. The model figures come from the
real-number model run against that extracted stage. After 3e85a67 only
documents changed, so the netlists of that run are those of this revision.
Runs named on 612bca5 had the same amplifier core and bias cell, with
8 um pfets in the samplers' reference positions.

The drawn core is signed off alone by ``signoff run signoff/ota_core.toml``
(DRC in KLayout and Magic, LVS in Netgen, and its DC gain row at every
corner), which gave SIGNOFF PASS in the same run (section 8).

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
Residue error, tt alone (mV)          at most 1.6   0.329                                                  extracted core
Residue error, 16 conversions (mV)    at most 1.6   0.329      0.452      0.442      0.250      0.538      extracted core
Settling error, full scale (mV)       at most 1.6   0.358      0.480      0.452      0.296      0.539      extracted core
Settling error, 100 mVpp ripple (mV)  at most 1.6   0.606                                                  extracted core
Analog supply power (mW)              at most 2.7   1.102                                                  extracted core
DC gain at mid-scale (dB)             at least 72   76.01      76.46      74.70      77.31      73.77      extracted core
Differential phase margin (deg)       at least 55   68.02      67.30      72.29      61.45      72.98      extracted core
Common-mode phase margin (deg)        at least 55   79.67      75.11      79.18      79.91      80.30      extracted core
Start-up error, fast ramp (%)         at most 1     0.0009     0.0004     0.0000     0.0026     0.0000     extracted core
Start-up error, slow ramp (%)         at most 1     0.0000     0.0001     0.0000     0.0000     0.0000     extracted core
Model settle_gap (mV)                 at most 0.48  0.0122     0.0591     0.0169     0.0286     0.0078     model
Noise, estimate (uV rms), stretch     at most 250   249.1      197.3      **266.2**  219.1      **309.5**  extracted core
Transfer INL (% of 1.6 V), stretch    at most 0.05  0.0071     0.0068     0.0084     0.0068     0.0107     model
====================================  ============  =========  =========  =========  =========  =========  ==============

The rows taken over mismatch at tt are given below, from the same run.

=======================================  ===============  ====================  ==============
Row                                      Limit            tt, over the samples  Source
=======================================  ===============  ====================  ==============
Upper threshold, 20 samples (mV)         150 to 250       190.23 to 205.08      extracted core
Lower threshold, 20 samples (mV)         -250 to -150     -206.64 to -187.89    extracted core
Supply rejection at 1 MHz, 10 samples    at least 50 dB   62.00 to 82.83        extracted core
=======================================  ===============  ====================  ==============

The residue error is the largest error of the 16 conversions against
2 Vin - D Vref with the stage's own code. The settling error is the worst
error of the full-scale conversions over the last 2 ns before the hold.
The ripple row takes it over the stage testbench's ripple run: 29
conversions under a 100 mVpp square wave on vdd with one 1 ns edge a
conversion at most, placed 2, 3, 3.5, 4 and 5 ns before the hold, so that
each full-scale polarity meets a rising and a falling edge at each of
those times. In that run the clock levels follow vdd, ripple included,
and the next-stage load resets its top plates to the vcmi of a bias cell
of its own on the same supply.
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

======================================  =====  =======  ======  =======  ======
Figure                                  tt     ss_cold  ss_hot  ff_cold  fs_hot
======================================  =====  =======  ======  =======  ======
Analog supply power (mW)                1.102
DC gain, outputs at t4 + 0.4 V (dB)     73.83  74.10    69.91   76.19    66.41
DC gain, outputs at t4 - 0.4 V (dB)     73.83  74.10    69.91   76.19    66.42
Differential crossover (MHz)            85.2   64.8     75.3    100.9    104.8
Lower mirror pair over the crossover    4.33   4.78     4.07    4.38     3.59
Amplify-phase CM margin (deg)           100.1  98.6     102.9   97.3     104.7
Sampling-phase CM margin (deg)          79.67  75.11    79.18   79.91    80.30
Noise, amplify phase (uV rms)           240.7  189.0    256.8   211.6    301.4
Noise, kT/C (uV rms)                    64.4   56.7     70.3    56.7     70.3
======================================  =====  =======  ======  =======  ======

The gain testbench sets each output at t4 plus or minus 0.4 V within 2 mV
before it takes the gain there (design failure 58). The gain at full swing
falls to 69.9 dB at ss_hot and 66.4 dB at fs_hot, where the low output's
NMOS cascodes xm5 and xm6 see the folding node and the output cascodes
xm7 and xm8 run 43 mV above saturation at full swing (``make design
BENCH=ota_op``, schematic, design failure 44). It sets most of the static
error at those corners (section 5), 0.41 mV and 0.52 mV at full scale
against 0.31 mV at tt. The lower mirror's pole pair is fitted to the
response of the diode nodes to the quad's gates, with the deep-triode
zero under it and one far pole, over a hundredth of the crossover to
eight times it (design failure 57). The amplifier's noise in the amplify
phase dominates the estimate at every corner.

The waveforms of this run's stage testbench were read as samples at the
hold and as extremes in each gap. The common mode at the hold lies
between 17.7 mV below t4 (ff_cold) and 8.1 mV above it (fs_hot), and moves
with the residue by at most 3.4 mV between conversions. Under the ripple
it follows the supply level, from 18.7 mV below t4 after a falling edge
to 10.6 mV above it after a rising one. The warm-up runs of conversion 0
leave at most 0.058 mV of common-mode drift to come (0.024 mV under the
ripple), so every conversion is judged from conversion 0 on. In the gaps
the common mode stays 71.0 mV (ss_cold) or more inside its 150 mV window,
and each output 13.0 mV (ff_cold) or more inside t4 +- 0.45 V (19.3 mV
under the ripple).

The ripple row is met with clock levels that carry the ripple. Its worst
full-scale conversion has a falling edge 3 ns before the hold, 0.606 mV,
and the worst at each edge time is given below, with its direction and
full-scale sign.

============================  ==============  =======================
Edge before the hold (ns)     Worst (mV)      Edge, residue
============================  ==============  =======================
2                             0.600           falling, +0.8 V
3                             0.606           falling, +0.8 V
3.5                           0.549           falling, +0.8 V
4                             0.484           rising, -0.8 V
5                             0.513           rising, +0.8 V
============================  ==============  =======================

A supply edge lifts the summing nodes' common mode by some 15 mV, and the
current this drives through each sampling capacitor reaches the references
through the DAC switches, whose pfets and nfets are sized to the same
resistance at tt so that no differential pulse forms (design failure 60).
With an edge 10 ns before a hold the held residue moved by at most
0.38 mV in the first 2 ns and by under 0.2 mV from 3 ns on (scratch run of
the stage deck with three conversions, core extracted, against 1.6 mV with
the former switches).

The whole waveforms of the tt stage run of 612bca5 were read from a rerun
of its deck that also writes the summing nodes and vcmi (core extracted). As phi1e rises, the bottom plates
return to the input and kick the summing nodes up to 0.5 V away from vcmi
(0.32 V and 1.30 V after a full-scale conversion), and the reset returns
them within about 5 ns. vcmi dips by up to 42 mV there and sits at
0.7886 V, within 0.1 mV, at every fall of phi1e, so the sampled common
mode carries no memory of the previous residue. In the gap after phi2 the
summing nodes fall together by up to 0.23 V in the code 0 conversions,
which the next reset takes back.

The noise testbench splits the amplify-phase output noise by device group
and by band. At tt (same run), in share of the output noise power and as
input-referred rms:

======================  =======  ==========  ======================  =======  ==========
Group                   Power    rms (uV)    Band                    Power    rms (uV)
======================  =======  ==========  ======================  =======  ==========
Input quad              9.7 %    74.8        10 Hz to 1 MHz          9.2 %    73.0
Lower mirrors           52.1 %   173.7       1 MHz to 10 MHz         9.4 %    73.9
Lower deep triode       26.7 %   124.3       10 MHz to 30 MHz        13.4 %   88.1
Upper mirrors           2.7 %    39.5        30 MHz to 100 MHz       36.7 %   145.7
Cascodes                4.3 %    49.9        100 MHz to 300 MHz      19.9 %   107.5
CMFB sinks              2.0 %    33.9        300 MHz to 10 GHz       11.4 %   81.4
Switches                1.8 %    32.5
Next-stage load         0.7 %    19.9
Others                  0.2 %    9.3
======================  =======  ==========  ======================  =======  ==========

The lower mirrors and their deep-triode devices give 76.2 % to 82.9 % of
the power at every corner, and the deep-triode devices alone 2.6 to 3.0
times the input quad's; the band from 30 MHz to 300 MHz holds 50 % to
59 %. The kit's models leave the channel noise of some fully-on natives
as nan (xmr3 and xmr4 at every corner, and a few native switches at
ss_cold and ff_cold), a small negative density that the split counts in
its left over (-0.03 % at tt, -2.74 % at ff_cold).

.. figure:: plots/residue_error.png

   Residue error of each conversion of the stage testbench at tt, at tt
   with the ripple, and at ss_cold, ss_hot and fs_hot, with the limit of
   1.6 mV (CI run of 3e85a67, core extracted). Conversions 1 to 3, 8 to 11
   and, under the ripple, 16 to 28 are full-scale residues.

.. figure:: plots/settling_step.png

   Error of the residue held on the next-stage load against time after
   phi2 rises, for the two full-scale reversals of the static testbench at
   every corner (CI run of 3e85a67, core extracted, the model
   testbench's static run). The amplify phase there lasts 195 ns. The gray
   band is the 2 ns that the stage testbench judges before its hold at
   44.5 ns, and the red lines are the limit of 1.6 mV. The upper plots show
   the whole step and the lower ones the last millivolts.

At every corner the residue slews and passes its final value 9.0 ns
(ff_cold) to 15.0 ns (ss_hot) after phi2 rises, overshoots it by up to
57.6 mV (tt), swings back, and stays within 1.6 mV of it from 18.1 ns
(fs_hot) to 36.2 ns (ss_cold) on (read from the static run's waveforms).
Each output reaches 90 % of its step, taken from phi2's rise to 140 ns
after it, within 9.8 ns at ss_hot and 9.6 ns at ss_cold, inside the
plan's 15 ns of slewing. The residue then approaches a static error of
0.28 mV (ff_cold) to 0.52 mV (fs_hot), which the gain at full swing
leaves, with a small tail whose fitted time constant is 18 ns (ss_cold)
to 75 ns (ff_cold), 0.17 mV at 45 ns after a full-scale reversal at
ss_cold and 0.07 mV or less at the other corners (section 5).

.. figure:: plots/loop_gain.png

   Differential loop gain in the amplify phase at every corner, by double
   injection at the amplifier's inputs (CI run of 3e85a67, core
   extracted).

The loop crosses unity once at every corner, between 64.8 MHz (ss_cold)
and 104.8 MHz (fs_hot). The lower mirror's pole pair lies 3.59 (fs_hot)
to 4.78 (ss_cold) times above the crossover with a Q of 0.96 to 1.12. The
loop testbench at the ten crossings (scratch runs on 612bca5, core
extracted) gives margins of 61.9 deg to 73.1 deg and crossovers of
63.2 MHz to 128.9 MHz, with the pair 3.14 times the crossover at ss,
1.62 V, 85 C, where the low resistors raise the bias current, and 3.61 to
5.42 times at the other crossings.

.. figure:: plots/thresholds.png

   Both thresholds of the 20 mismatch samples at tt, with the limits
   (CI run of 3e85a67, core extracted, comparators and ladder as
   schematics). The dashed lines are the nominal +0.2 V and -0.2 V.

The plots of sections 4 and 5 are written by scripts/plots.py from the
folder of a sign-off run, and ``make plots`` runs it on build/signoff/wurfold.
Those shown are from the CI run of 3e85a67.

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
excess of the held residue over its static value in a full-scale reversal,
over 20 ns from the largest excess after its last change of sign before
45 ns into phi2. The feedback factor is the loop gain over
the open-loop gain at 10 kHz, mid-scale, above the corner of the AC
fixture's resistors, which set the divider to 1/2 at DC. The parameters
at each corner are given below, as the model testbench printed them in the
CI run of 3e85a67 (transistors, core extracted).

================================  =======  =======  =======  =======  =======
Parameter                         tt       ss_cold  ss_hot   ff_cold  fs_hot
================================  =======  =======  =======  =======  =======
Gain, mid-scale (dB)              76.01    76.46    74.70    77.31    73.77
Gain, +0.8 V differential (dB)    73.83    74.10    69.91    76.19    66.41
Gain, -0.8 V differential (dB)    73.83    74.10    69.91    76.19    66.42
Feedback factor beta              0.4156   0.4288   0.4234   0.4062   0.4085
Crossover (MHz)                   85.24    64.76    75.33    100.86   104.83
Phase margin (deg)                68.02    67.30    72.29    61.45    72.98
Slew, voutp rising (V/us)         95.6     72.2     83.9     101.6    130.5
Slew, voutp falling (V/us)        61.7     104.9    48.4     81.3     63.8
Slew, voutn rising (V/us)         97.2     74.0     84.4     104.3    130.5
Slew, voutn falling (V/us)        60.4     99.5     47.8     80.2     62.9
Tail, rising step (mV/V^2)        0.019    0.065    0.021    0.025    0.007
Tail time constant, rising (ns)   38.95    18.03    29.65    67.40    25.54
Tail, falling step (mV/V^2)       0.018    0.065    0.020    0.024    0.006
Tail time constant, falling (ns)  41.74    17.52    29.29    75.16    25.45
Static error, code -1 (mV)        0.306    0.318    0.408    0.229    0.523
Static error, code 0 (mV)         -0.123   -0.094   -0.151   -0.098   -0.190
Static error, code +1 (mV)        -0.307   -0.317   -0.406   -0.235   -0.521
Upper threshold (mV)              197.27   196.48   197.27   198.05   195.70
Lower threshold (mV)              -197.27  -196.48  -197.27  -198.05  -195.70
================================  =======  =======  =======  =======  =======

The static errors of codes -1 and +1 are taken at -0.8 V and +0.8 V, and
that of code 0 at +0.19 V (residue 0.38 V). A full-scale reversal is a
step of 1.6 V, so at ss_cold the tail is 0.17 mV at 45 ns.

The measured slew rates replace the 200 V/us per side of the first
settling budget. The plan's slew and linear-settling split asks for the
full-scale reversal to slew in within 15 ns at ss_hot, at least 55 V/us
per side. There the falling outputs run at 48 V/us between 20 % and 80 %
of their step, because each falls fast to about 75 % and then more slowly
as the mirror responds, yet each output reaches 90 % of its step within
9.8 ns (section 4), so the 15 ns hold. The rising and falling rates differ
by up to a factor of 2.1 (fs_hot). The settling row is met at every
corner with them.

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
settle_gap_mv       at most 0.48  0.0122   0.0591   0.0169   0.0286   0.0078
Worst conversion                  8        9        3        1        1
inl_pct, stretch    at most 0.05  0.00714  0.00675  0.00839  0.00678  0.01070
==================  ============  =======  =======  =======  =======  =======

The largest gap is 0.059 mV, at ss_cold, where the model's full-scale
residues sit 0.045 mV to 0.059 mV further from their targets than the
transistor stage's in conversions 3, 9 and 11.

.. figure:: plots/residue_transfer.png

   Residue of the model over the ramp at tt (above) and its error against
   2 Vin - D Vref at every corner (below), with the thresholds dashed
   (CI run of 3e85a67, model with the parameters above).

The error is a gain error within each code, bent at full swing by the
gain's fall there, most at fs_hot and ss_hot. The steps at the thresholds
come from the code offsets.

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
                   cascodes, native deep-triode devices of 2.8/0.9 with a
                   replica-set gate in the lower mirrors, CMFB sinks on their own
                   reference unit (vbcmf), SC CMFB with 0.2 pF sensing and 0.1 pF
                   refresh capacitors, native output short at L = 0.9 gated by
                   phi2b through 10 kohm; drawn by layout/ota_core.py
bias        1      Beta multiplier (K = 4, 10 kohm res_high_po) with wide-swing
                   cascodes, 10 uA units, two start devices; vcmi from an
                   input-pair replica under an I R drop, driven by a native
                   follower that a two-stage loop holds on the replica
sampler     2 + 2  Cs = Cf = 1 pF cap_mim_m3_1, native and lvt transmission gates,
                   natives at L = 0.9 where they face an output, top-plate reset
                   as a native of 6/0.6 with a half-size dummy, pfet wells on an
                   RC-filtered vdd, flip switch gates through 5 kohm, reference
                   positions of a 6/0.15 nfet and a 28/0.35 lvt pfet of equal
                   resistance at tt
ladder      1      Eight 5 kohm res_high_po units, 20 uA from its own pins
comparator  2      StrongARM with signal and threshold pairs, inverters, NOR latch,
                   1 pF on each threshold pin
decode      1      Static CMOS gates for the DAC selects and d1 d0
==========  =====  ===============================================================

The supply current at tt is 612 uA for the whole stage (1.102 mW in the
CI run of 3e85a67), of which the amplifier with its bias cell takes
596 uA at mid-scale (``make design BENCH=ota_op`` on 612bca5, schematic).
The vcmi buffer takes 65 uA of it, so the bias cell draws 0.27 mW against
the plan's 0.25 mW, while the amplifier stays well under its 1.9 mW.

.. figure:: plots/ota_core_layout.png

   The drawn ota_core with its CMFB, 83.84 um by 179.09 um. From the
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

The logic's figures are given below, from the CI run of 3e85a67.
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
the CI run of 3e85a67 (``make cpu-times``) are given below. CPU times
depend on the load of the machine; that run shared the machine with
``make crossings``.

==========  ====================================================================  ================
Testbench   What it runs                                                          CPU (s)
==========  ====================================================================  ================
stage       16 conversions of the closed stage, and 29 under the supply ripple    1955 (6 runs)
gain        AC open-loop gain at mid-scale and with the outputs at t4 +- 0.4 V    150 (5 runs)
ota         The gain sweep on the drawn core alone (signoff/ota_core.toml)        127 (5 runs)
loop        Double-injection loop gains, amplify and sampling phases              65 (5 runs)
psrr        AC supply transfer, 10 mismatch samples                               45 (10 runs)
thresholds  Interleaved binary search in one transient a sample                   2832 (20 runs)
startup     Bias and amplifier on 1 us and 1 ms ramps                             124 (5 runs)
noise       .noise in the amplify phase                                           24 (5 runs)
stage_ramp  Whole stage from a 1 us supply ramp, clocks running, outside CI       not run here
model       Block runs, static run and stage at each corner, then the model       3028 (25 runs)
logic       Verilator testbench and reset test in Icarus                          not counted
flow        OpenROAD flow of the stage code, slow and fast views                  not counted
==========  ====================================================================  ================

The model testbench runs its five ngspice decks one after the other at
each corner, so a corner takes about 600 s of one core on the loaded
machine. The logic and flow testbenches run no ngspice. The planted faults
take 97 s (startup) and 2852 s (model) more.

The planted faults below are run by ``signoff`` in the same runs, each on a
patched copy, and each was caught. tests/test_faults.py checks that each
patch applies to the current files exactly.

=====================================  =====================================================
Fault                                  Result in the CI run of 3e85a67
=====================================  =====================================================
weak_startup (bias)                    startup_slow 100 % at ss_cold, fails at three of the
                                       five corners
ungated_zero_select (decode)           model_agreement 525 mV to 604 mV at every corner
unreset_comparator_register (logic)    logic_reset 78 at tt
floating_cascode (layout of ota_core)  LVS, 49 nets in the layout against 48
=====================================  =====================================================

In weak_startup both start devices have their gates on their sources, and
at the other corners the reference still starts on the slow ramp without
them, through leakage that has not been traced. In ungated_zero_select the
code 0 select is left ungated by phi2, so the zero switch joins the two
sampling capacitors' bottom plates in the sampling phase, which the model
does not do. The drawn core's own sign-off gave SIGNOFF PASS with no DRC
violation, LVS matched, and its DC gain row met at every corner with the
same figures as the gain row of section 4. Its DRC runs no antenna rules,
and its own testbench simulates no mismatch.

9 Open items
============

The items below stand in signoff/pending. The design failures document
keeps the attempts made on each.

====================  ==================================================================
Item                  What stands
====================  ==================================================================
noise_stretch         The noise estimate is 266.2 uV at ss_hot and 309.5 uV at fs_hot
                      against 250 uV (249.1 uV at tt)
noise_budget          The deep-triode devices give 2.8 times the quad's noise power
                      against a tenth; rho is within 1.3
stack_margin          43.2 mV above saturation at full swing at fs_hot (xm7, xm8) and
                      65.6 mV at ss_cold (xm9, xm10) against 80 mV (schematic)
crossing_ota_op       ota_op's 80 mV margin fails at six crossings
full_swing_gain       66.4 dB to 69.9 dB with the outputs at t4 plus and minus 0.4 V at
                      the 1.62 V, 85 C corners against 70 dB
slew_rate             48 V/us between 20 % and 80 % of the falling outputs' step at
                      ss_hot against 55 V/us; 90 % is reached within 9.8 ns
bias_power            The bias cell draws 0.27 mW against the plan's 0.25 mW
vcmi_loop_bench       No testbench breaks the vcmi buffer's loop or watches vcmi at
                      the end of the start-up ramps (design review V2)
vcmi_replica_body     The vcmi replica has its body on its source and the input quad
                      on vdd, so vcmi does not follow the quad's body effect; not
                      yet evaluated
====================  ==================================================================

The crossings are recorded in "wurfold at the crossings of its ranges"
(make crossings on 29be51a). The stage meets every binding row of the
specification at the five sign-off corners.
