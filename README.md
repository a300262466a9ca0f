# wurfold

wurfold is the first stage of a 10-bit, 10 MS/s pipelined ADC on SKY130: a
fully differential 1.5-bit multiplying DAC on one 1.8 V supply, built at
transistor level. It samples the input on 1 pF sampling and feedback
capacitors, resolves a code of -1, 0 or +1 with two StrongARM comparators,
and amplifies the residue 2 Vin - D Vref (Vref = 0.8 V differential) with a
recycling folded-cascode OTA. The OTA has cross-coupled positive feedback in
both active mirrors and native deep-triode devices that speed them up, after
the improved recycling amplifier of Yavari and Mohtashamnia (Engineering
Science and Technology, an International Journal, 2024, section 2). The
code also leaves the stage as d1 d0 for the converter's correction logic.

```
 ladder_top ladder_bottom --> ladder --> t5, t4 = vcm, t3
 vrefp vrefn ------------------------------------------+
                                                       v
 vinp vinn ---+--> comparator H (vin > +0.2 V) --> h --+--> decode --> DAC switches, d1 d0
              +--> comparator L (vin > -0.2 V) --> l --+      ^ phi2
              |
              +--> sampler P --+
              +--> sampler N --+--> ota_core (OTA and SC CMFB) --> voutp voutn --> next stage
                                        ^
                          bias (self-biased reference, vcmi)
```

## Results

The table below gives the state of each row of the specification. Every
figure is from the schematic with the kit's device models, junction areas and
estimated wire loads, made by the CI run of `signoff run signoff/wurfold.toml`
on this revision (the stage testbench drives the stage through 50 ohm with
0.2 ns clock edges and loads it with two more sampler cells). The datasheet, doc/datasheet.rst,
has the figures per corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Residue error, 16 conversions (mV) | at most 1.6 | 0.52 | 0.47 | **1.84** | no figure |
| Settling error, full scale (mV) | at most 1.6 | 0.52 | 0.47 | **1.84** | no figure |
| Settling error with 100 mVpp ripple (mV) | at most 1.6 | 1.02 | | | |
| Analog supply power (mW) | at most 2.7 | 1.47 | | | |
| DC gain (dB) | at least 72 | 73.0 | 74.3 | **71.0** | 74.5 |
| Differential phase margin (deg) | at least 55 | 72.1 | 68.4 | **20.1** | 56.3 |
| Common-mode phase margin, lower phase (deg) | at least 55 | 73.9 | 70.1 | 74.7 | 72.1 |
| Supply rejection at 1 MHz, 10 samples (dB) | at least 50 | **4 of 10 measured**: 66.6 to 86.7 | | | |
| Upper threshold, 20 samples (mV) | 150 to 250 | 182.4 to 209.8 | | | |
| Lower threshold, 20 samples (mV) | -250 to -150 | -211.3 to -184.8 | | | |
| Start-up error, fast and slow ramps (%) | at most 1 | 0.00 | 0.00 | 0.00 | 0.00 |
| Input-referred noise, estimate (uV rms) | at most 250 (stretch) | **377.6** | **336.4** | **632.2** | **275.1** |

Figures in bold miss their limit, and every miss stands in signoff/pending
with its reason. The corners other than tt are the next step of the design.
The model, the logic, its flow and the drawn core are not built yet, so their
rows are pending too.

## Use

The project needs these tools on the path: `signoff` (the sign-off command
installed beside the kit; its last line is the verdict, and only SIGNOFF PASS
is signed off), ngspice 45, KLayout, Magic and Netgen (which signoff runs
for DRC, LVS and extraction), GNU make, patch and Python 3.11 with pytest.
The layout script runs in the Python named by $PYTHON_EXE, which must have
the klayout module. The SKY130 kit must be under $PDK_ROOT (sky130A).

Run the stage at the typical corner:

    make stage

Run the tests, the whole sign-off and the report of open rows and CPU time:

    make check

`make check` is also what CI runs (.ci/run). It ends with SIGNOFF OPEN while
rows stand in signoff/pending.

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and the stage top level wurfold_stage.spice |
| benches/ | The sign-off testbenches, their shared fixtures and measurement scripts; design/ holds block testbenches run by `make design` |
| model/ | rfc.py, the recycling folded-cascode relations; reference.py, the bias current per corner |
| layout/ | ota_core.py, the klayout.db script that draws the core with its CMFB (`make layout` writes build/gds/ota_core.gds), and plot.py, the layout picture |
| signoff/ | wurfold.toml (the stage, with the core extracted), ota_core.toml (the drawn core), the copied limits and the pending list |
| scripts/ | Model header for design runs, the crossings' corners, CPU-time report, plots |
| tests/ | pytest, with tests/cases/ and tests/faults/ |
| doc/ | Datasheet, design review table, design failures |
