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

Every figure in this datasheet is from the schematic, simulated in ngspice
with the kit's models, junction areas and estimated wire loads, in the CI
run of ``signoff run signoff/wurfold.toml`` on this revision, unless a
section names another run. No part of the stage is drawn yet.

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
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, -40 C), with the passive corner that the limits name. Figures in
bold miss the specification's limit and stand in the pending list.

==========================================  =============  ===========  ===========  ===========  ===========
Figure                                      Limit          tt           ss_cold      ss_hot       ff_cold
==========================================  =============  ===========  ===========  ===========  ===========
Residue error, 16 conversions (mV)          at most 1.6    0.52         0.47         **1.84**     **none**
Settling error, full scale (mV)             at most 1.6    0.52         0.47         **1.84**     **none**
Settling error, 100 mVpp ripple (mV)        at most 1.6    1.02
Analog supply power (mW)                    at most 2.7    1.47
DC gain at mid-scale (dB)                   at least 72    73.0         74.3         **71.0**     74.5
Differential phase margin (deg)             at least 55    72.1         68.4         **20.1**     56.3
Common-mode phase margin (deg)              at least 55    73.9         70.1         74.7         72.1
Start-up error, fast ramp (%)               at most 1      0.000        0.001        0.000        0.001
Start-up error, slow ramp (%)               at most 1      0.000        0.000        0.000        0.000
Input-referred noise, estimate (uV rms)     stretch, 250   **377.6**    **336.4**    **632.2**    **275.1**
==========================================  =============  ===========  ===========  ===========  ===========

"none" means that the stage testbench printed no figure, because the output
common mode still moved 1.1 mV between conversions 1 and 2. The common-mode
margin is the lower of the amplify and sampling phases. The noise is an
estimate: ngspice's .noise of the amplify phase, referred to the input by
the stage gain of 2, plus the kT/C noise of 2 pF per side.

The figures taken over mismatch at tt are given below.

=======================================  ===============  ==========================
Figure                                   Limit            tt, over the samples
=======================================  ===============  ==========================
Upper threshold, 20 samples (mV)         150 to 250       182.4 to 209.8
Lower threshold, 20 samples (mV)         -250 to -150     -211.3 to -184.8
Supply rejection at 1 MHz, 10 samples    at least 50 dB   **4 of 10 measured**, 66.6 to 86.7
=======================================  ===============  ==========================

Six psrr samples print no figure, because their operating point has more
than 5 mV of differential output (the stage's offset) or a common mode more
than 20 mV from t4.

.. figure:: plots/residue_error.png

   Residue error of each conversion of the stage testbench. Conversions 1 to
   3 and 8 to 11 are full-scale reversals, and the ripple edge before the
   measuring instant rises in conversions 0 to 7 and falls in 8 to 15.

.. figure:: plots/loop_gain.png

   Differential loop gain in the amplify phase, by double injection at the
   amplifier's inputs.

Both plots are written by scripts/plots.py from the folder of the CI run
(build/signoff/wurfold).

5 Blocks
========

The stage consists of the blocks below, one SPICE subcircuit a file in
cells/.

==========  =====  ===============================================================
Block       Count  Construction
==========  =====  ===============================================================
ota_core    1      Recycling folded-cascode OTA, pfet_01v8_lvt input quad of 22/0.5,
                   tail of 395 uA at tt, native deep-triode devices, SC CMFB with
                   0.2 pF sensing and 0.1 pF refresh capacitors, phi1 output short
bias        1      Beta multiplier (K = 4, 10 kohm res_high_po) with wide-swing
                   cascodes, 10 uA units, two start devices; vcmi from a divider
                   of an NMOS diode level and an input-pair replica
sampler     2 + 2  Cs = Cf = 1 pF cap_mim_m3_1, native and lvt transmission gates
ladder      1      Eight 5 kohm res_high_po units, 20 uA from its own pins
comparator  2      StrongARM with signal and threshold pairs, inverters, NOR latch,
                   1 pF on each threshold pin
decode      1      Static CMOS gates for the DAC selects and d1 d0
==========  =====  ===============================================================

The supply current at tt is 816 uA for the whole stage, of which the
amplifier takes about 710 uA and the bias 85 uA (``make design
BENCH=ota_op`` and ``make design BENCH=bias_op``).

6 Testbenches
=============

Each row is judged by a plain ngspice testbench in benches/, run by
``signoff``. The testbenches and their CPU time in the CI run are given
below. CPU times depend on the load of the machine, and have differed by
up to a quarter between CI runs of the same netlists.

==========  ====================================================================  ==========
Testbench   What it runs                                                          CPU (s)
==========  ====================================================================  ==========
stage       16 conversions of the closed stage, with and without ripple           233 (5 runs)
gain        AC open-loop gain in the amplify phase                                10 (4 runs)
loop        Double-injection loop gains, amplify and sampling phases              37 (4 runs)
psrr        AC supply transfer, 10 mismatch samples                               24 (10 runs)
thresholds  Interleaved binary search in one transient a sample                   550 (20 runs)
startup     Bias and amplifier on 1 us and 1 ms ramps, whole-stage ramp           344 (4 runs)
noise       .noise in the amplify phase                                           13 (4 runs)
==========  ====================================================================  ==========

The planted start-up fault (both start devices with their gates on their
sources) reruns the start-up testbench at every corner, in 357 s. It fails
startup_fast at every corner and startup_slow at ss_cold and ff_cold. On the
slow ramp at tt and ss_hot the reference still starts without the start
devices, through leakage that has not been traced yet.

7 Open items
============

The corners other than tt are the next step of the design: the differential
loop rings at ss_hot, the DC gain is 1 dB short there, and the common mode
at ff_cold settles one conversion late. The stage's offset under mismatch
keeps the psrr row open. The real-number model, the logic with its flow,
and the drawn and extracted core are not built yet. signoff/pending lists
each of these.
