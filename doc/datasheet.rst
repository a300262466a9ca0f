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

Every figure in this datasheet comes from the CI run of ``make check`` on
ad161b5 unless a section names another run. In the stage's testbenches the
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
Residue error, 16 conversions (mV)          at most 1.6    0.49      **none**  **none**  0.25      1.06
Settling error, full scale (mV)             at most 1.6    0.49      **none**  **none**  0.26      1.11
Settling error, 100 mVpp ripple (mV)        at most 1.6    **none**
Analog supply power (mW)                    at most 2.7    1.21      0.71      0.95      1.45      1.31
DC gain at mid-scale (dB)                   at least 72    77.6      80.9      76.2      79.0      73.5
DC gain at +0.4 V per side (dB)             none           73.5      76.8      57.9      77.3      52.9
DC gain at -0.4 V per side (dB)             none           73.6      76.8      59.7      77.3      53.6
Differential phase margin (deg)             at least 55    66.6      69.1      72.7      62.1      73.9
Common-mode phase margin (deg)              at least 55    75.5      73.1      76.9      73.6      76.8
Start-up error, fast ramp (%)               at most 1      0.000     0.000     0.001     0.002     0.000
Start-up error, slow ramp (%)               at most 1      0.000     0.000     0.000     0.000     0.000
Input-referred noise, estimate (uV rms)     stretch, 250   **405.4** **325.1** **432.4** **365.7** **496.3**
==========================================  =============  ========  ========  ========  ========  ========

At ss_cold and ss_hot the stage testbench printed no figure: after a
full-scale slew the common mode moves 9 mV to 17 mV between conversions,
and the full-scale residues are 2.6 mV and 2.7 mV short at the hold; at
ss_cold the low output also passes t4 - 0.45 V for about 100 ps after phi2
falls. Under the ripple at tt the common mode moves more than 1 mV per
conversion, with errors up to 1.97 mV in the last 2 ns. The power limit
holds at tt; the other corners are printed for reference. The phase margin
is the least over every unity crossing, and the common-mode margin the
lower of the amplify and sampling phases. The noise is an estimate:
ngspice's .noise of the amplify phase, referred to the input by the stage
gain of 2, plus the kT/C noise of 2 pF per side.

The figures taken over mismatch at tt are given below.

=======================================  ===============  ==========================
Figure                                   Limit            tt, over the samples
=======================================  ===============  ==========================
Upper threshold, 20 samples (mV)         150 to 250       188.7 to 209.0
Lower threshold, 20 samples (mV)         -250 to -150     -223.1 to -185.6
Supply rejection at 1 MHz, 10 samples    at least 50 dB   62.3 to 82.4
=======================================  ===============  ==========================

.. figure:: plots/residue_error.png

   Residue error of each conversion of the stage testbench. Conversions 1 to
   3 and 8 to 11 are full-scale reversals, and the ripple edge before the
   measuring instant rises in conversions 0 to 7 and falls in 8 to 15.

.. figure:: plots/loop_gain.png

   Differential loop gain in the amplify phase, by double injection at the
   amplifier's inputs.

.. figure:: plots/ota_core_layout.png

   The drawn ota_core with its CMFB, 61.2 um by 150.1 um. From the
   bottom: the tail, the input quad in two common-centroid rows, the NMOS
   mirrors and cascodes, the native deep-triode devices, output short and
   CMFB switches, then the PMOS CMFB switches, cascodes and upper mirrors;
   the CMFB capacitors stand to the right. Written by layout/plot.py
   (``make layout-plot``).

The first two plots are written by scripts/plots.py from the folder of the
CI run (build/signoff/wurfold).

5 Blocks
========

The stage consists of the blocks below, one SPICE subcircuit a file in
cells/.

==========  =====  ===============================================================
Block       Count  Construction
==========  =====  ===============================================================
ota_core    1      Recycling folded-cascode OTA, pfet_01v8_lvt input quad of 16/1 and
                   tail of 104/0.5, standard-threshold upper mirrors and cascodes,
                   native deep-triode devices with a replica-set gate in the lower
                   mirrors, CMFB sinks of vbcm units, SC CMFB with 0.2 pF sensing
                   and 0.1 pF refresh capacitors, output short gated by phi2b;
                   drawn by layout/ota_core.py
bias        1      Beta multiplier (K = 4, 10 kohm res_high_po) with wide-swing
                   cascodes, 10 uA units, two start devices; vcmi from a divider
                   of an NMOS diode level and an input-pair replica
sampler     2 + 2  Cs = Cf = 1 pF cap_mim_m3_1, native and lvt transmission gates
ladder      1      Eight 5 kohm res_high_po units, 20 uA from its own pins
comparator  2      StrongARM with signal and threshold pairs, inverters, NOR latch,
                   1 pF on each threshold pin
decode      1      Static CMOS gates for the DAC selects and d1 d0
==========  =====  ===============================================================

The supply current at tt is 670 uA for the whole stage (1.206 mW in the
CI run), of which the amplifier with its bias cell takes 656 uA at
mid-scale (``make design BENCH=ota_op``, schematic).

6 Testbenches
=============

Each row is judged by a plain ngspice testbench in benches/, run by
``signoff``. The testbenches and their CPU time in the CI run are given
below. CPU times depend on the load of the machine, and have differed by
up to a quarter between CI runs of the same netlists.

==========  ====================================================================  ==============
Testbench   What it runs                                                          CPU (s)
==========  ====================================================================  ==============
stage       16 conversions of the closed stage, with and without ripple           436 (6 runs)
gain        AC open-loop gain at mid-scale and plus and minus 0.4 V a side        37 (5 runs)
ota         The gain sweep on the drawn core alone (signoff/ota_core.toml)        38 (5 runs)
loop        Double-injection loop gains, amplify and sampling phases              65 (5 runs)
psrr        AC supply transfer, 10 mismatch samples                               32 (10 runs)
thresholds  Interleaved binary search in one transient a sample                   1091 (20 runs)
startup     Bias and amplifier on 1 us and 1 ms ramps, whole-stage ramp           1178 (5 runs)
noise       .noise in the amplify phase                                           20 (5 runs)
==========  ====================================================================  ==============

The planted start-up fault (both start devices with their gates on their
sources) reruns the start-up testbench at every corner, in 1107 s of CPU.
It fails startup_slow at ss_cold and ff_cold, which catches it; at tt,
ss_hot and fs_hot the reference still starts on the slow ramp without the
start devices, through leakage that has not been traced yet. The planted
layout fault (a mistyped cascode gate net in layout/ota_core.py) fails LVS.

7 Open items
============

At ss_hot and ss_cold the standard-threshold upper mirrors recover slowly
from a full-scale slew, and at ss_cold the low output passes its window in
the gap after phi2; under the supply ripple at tt the common mode moves
more than the testbench allows before it judges. The noise stretch row is
not met. The real-number model and the logic with its flow are not built
yet. signoff/pending lists each of these with what was seen, and
doc/failures.rst the attempts made.
