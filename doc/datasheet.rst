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
feedback in both active mirrors (ratios k = 2.25, m = n = 0.5, p = 1,
q = 2.5) and native deep-triode devices in both mirrors. Its output common
mode is held by a switched-capacitor CMFB acting on the balancing sources.

Every figure in this datasheet comes from the sign-off run of d658665,
``signoff run`` of signoff/wurfold.toml and signoff/ota_core.toml on that
commit, the command that ``make check`` runs in CI, unless a section names
another run. In the stage's testbenches the
amplifier core (ota_core with its CMFB) is simulated as extracted from its
drawn layout, capacitance only, and the other blocks as schematics, in
ngspice with the kit's models and junction areas. The drawn core is signed
off alone by ``signoff run signoff/ota_core.toml``: DRC (KLayout and
Magic), LVS (Netgen) and its DC gain row at every corner pass.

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

The table below gives each figure at each corner. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold
(1.98 V, -40 C) and fs_hot (1.62 V, 85 C), with the passive corner that the
limits name. Figures in bold miss the specification's limit and stand in
the pending list; "none" means that the testbench printed no figure.

==========================================  =============  ========  ========  ========  ========  ========
Figure                                      Limit          tt        ss_cold   ss_hot    ff_cold   fs_hot
==========================================  =============  ========  ========  ========  ========  ========
Residue error, 16 conversions (mV)          at most 1.6    0.25      0.77      0.95      0.17      0.92
Settling error, full scale (mV)             at most 1.6    0.27      0.91      1.04      0.18      0.93
Settling error, 100 mVpp ripple (mV)        at most 1.6    **1.80**
Analog supply power (mW)                    at most 2.7    1.23      0.72      0.97      1.47      1.34
DC gain at mid-scale (dB)                   at least 72    80.4      83.1      79.4      81.3      76.6
DC gain at +0.4 V per side (dB)             none           76.1      79.1      59.3      79.6      55.2
DC gain at -0.4 V per side (dB)             none           76.3      79.1      61.4      79.6      56.2
Differential phase margin (deg)             at least 55    65.5      66.9      72.1      57.7      75.8
Differential loop crossover (MHz)           none           102.7     88.3      87.9      127.7     101.5
Common-mode phase margin (deg)              at least 55    66.6      65.6      67.3      66.1      66.4
Start-up error, fast ramp (%)               at most 1      0.0033    0.0005    0.0009    0.0016    0.0000
Start-up error, slow ramp (%)               at most 1      0.0000    0.0000    0.0000    0.0000    0.0000
Input-referred noise, estimate (uV rms)     stretch, 250   **475.6** **376.8** **511.2** **430.9** **589.8**
==========================================  =============  ========  ========  ========  ========  ========

Under the ripple at tt the 100 mV supply step 4 ns before the hold moves
the differential output by 1 mV to 2 mV, most in the conversions of code
+1 and -1, and the loop has not taken it out in the last 2 ns. At ss_cold
and ss_hot the full-scale residues cross their final value once, between
75 ns and 81 ns, by at most 2.7 mV, and then approach it monotonically.
The common mode at the hold is 3 mV to 12 mV below t4 at every corner and
moves with the residue by up to 5.1 mV between conversions at ss_cold.
Outside the judged windows, the reset kick at the start of phi1 pulls the
shorted outputs' common mode 0.5 V to 0.65 V below t4, back within 50 mV
4.6 ns to 6.6 ns into phi1, and during a full-scale slew at ss_cold and
ss_hot the low output overshoots to 0.29 V to 0.31 V about 23 ns before
the hold (waveforms of the stage
testbench at ss_cold, ss_hot and tt with the ripple, d658665). The power
limit holds at tt; the other corners are printed for reference. The phase
margin is the least over every unity crossing, and the common-mode margin
the lower of the amplify and sampling phases. The noise is an estimate:
ngspice's .noise of the amplify phase, referred to the input by the stage
gain of 2, plus the kT/C noise of 2 pF per side.

The figures taken over mismatch at tt are given below.

=======================================  ===============  ==========================
Figure                                   Limit            tt, over the samples
=======================================  ===============  ==========================
Upper threshold, 20 samples (mV)         150 to 250       187.9 to 209.0
Lower threshold, 20 samples (mV)         -250 to -150     -222.3 to -185.6
Supply rejection at 1 MHz, 10 samples    at least 50 dB   65.9 to 82.4
=======================================  ===============  ==========================

.. figure:: plots/residue_error.png

   Residue error of each conversion of the stage testbench. Conversions 1 to
   3 and 8 to 11 are full-scale reversals, and the ripple edge before the
   measuring instant rises in conversions 0 to 7 and falls in 8 to 15.

.. figure:: plots/loop_gain.png

   Differential loop gain in the amplify phase, by double injection at the
   amplifier's inputs.

.. figure:: plots/ota_core_layout.png

   The drawn ota_core with its CMFB, 52.65 um by 155.81 um. From the
   bottom: the tail, the input quad in two common-centroid rows, the NMOS
   mirrors and cascodes, the CMFB sinks with their nfet switches, the
   native deep-triode devices, output short and CMFB switches, then the
   PMOS CMFB switches, cascodes and upper mirrors;
   the CMFB capacitors stand to the right. Written by layout/plot.py
   (``make layout-plot``).

The first two plots are written by scripts/plots.py from the folder of the
sign-off run (build/signoff/wurfold).

5 Blocks
========

The stage consists of the blocks below, one SPICE subcircuit a file in
cells/.

==========  =====  ===============================================================
Block       Count  Construction
==========  =====  ===============================================================
ota_core    1      Recycling folded-cascode OTA, pfet_01v8_lvt input quad of 16/1 and
                   tail of 104/0.5, standard-threshold upper mirrors at L = 0.5 and
                   cascodes, native deep-triode devices with a replica-set gate in
                   the lower mirrors, CMFB sinks at a quarter of the vbcm unit's
                   density on their own reference unit (vbcmf), SC CMFB with
                   0.2 pF sensing and 0.1 pF refresh capacitors, output short
                   gated by phi2b; drawn by layout/ota_core.py
bias        1      Beta multiplier (K = 4, 10 kohm res_high_po) with wide-swing
                   cascodes, 10 uA units, two start devices; vcmi from a divider
                   of an NMOS diode level and an input-pair replica
sampler     2 + 2  Cs = Cf = 1 pF cap_mim_m3_1, native and lvt transmission gates,
                   pfet wells on an RC-filtered vdd, flip switch gates through 5 kohm
ladder      1      Eight 5 kohm res_high_po units, 20 uA from its own pins
comparator  2      StrongARM with signal and threshold pairs, inverters, NOR latch,
                   1 pF on each threshold pin
decode      1      Static CMOS gates for the DAC selects and d1 d0
==========  =====  ===============================================================

The supply current at tt is 681 uA for the whole stage (1.226 mW in the
sign-off run), of which the amplifier with its bias cell takes 667 uA at
mid-scale (``make design BENCH=ota_op``, schematic).

6 Testbenches
=============

Each row is judged by a plain ngspice testbench in benches/, run by
``signoff``. The testbenches and their CPU time in the sign-off run are given
below. CPU times depend on the load of the machine, and have differed by
up to a quarter between CI runs of the same netlists.

==========  ====================================================================  ==============
Testbench   What it runs                                                          CPU (s)
==========  ====================================================================  ==============
stage       16 conversions of the closed stage, with and without ripple           522 (6 runs)
gain        AC open-loop gain at mid-scale and plus and minus 0.4 V a side        27 (5 runs)
ota         The gain sweep on the drawn core alone (signoff/ota_core.toml)        30 (5 runs)
loop        Double-injection loop gains, amplify and sampling phases              23 (5 runs)
psrr        AC supply transfer, 10 mismatch samples                               10 (10 runs)
thresholds  Interleaved binary search in one transient a sample                   1006 (20 runs)
startup     Bias and amplifier on 1 us and 1 ms ramps, whole-stage ramp           1088 (5 runs)
noise       .noise in the amplify phase                                           11 (5 runs)
==========  ====================================================================  ==============

The planted start-up fault (both start devices with their gates on their
sources) reruns the start-up testbench at every corner, in 238 s of wall
time in the sign-off run. It fails startup_slow at tt, ss_cold and ff_cold, which
catches it; at ss_hot and fs_hot the reference still starts on the slow
ramp without the start devices, through leakage that has not been traced
yet. The planted layout fault (a mistyped cascode gate net in
layout/ota_core.py) fails LVS.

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

The logic's figures are given below, from ``signoff sim`` of the logic and
flow benches on the commit that added them. The logic testbench ran around
the provisional model, which has the final ports and an ideal residue.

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
(39 in each) and 8 testbench failures.

8 Open items
============

Under the supply ripple at tt the settling error is 1.80 mV against
1.6 mV. The noise stretch row is not met. At the crossings with 1.62 V and
85 C the stage misses settling at ff and sf in proportion to the residue,
not traced yet (doc/crossings.rst). The real-number model is not built
yet. signoff/pending lists each of these with
what was seen, and doc/failures.rst the attempts made.
