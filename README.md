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
              |                                        |
              |                                        +--> stage_code (logic, sky130hd):
              |                                             h l registered on phi2, rst_n,
              |                                             d1 d0 to the correction logic
              +--> sampler P --+
              +--> sampler N --+--> ota_core (OTA and SC CMFB) --> voutp voutn --> next stage
                                        ^
                          bias (self-biased reference, vcmi)
```

## Results

The table gives each row of the specification at each corner. Every
figure comes from the CI run of 3e85a67, .ci/run on a clean clone of that
commit, whose `make check` runs `signoff run` of signoff/wurfold.toml and
signoff/ota_core.toml: the stage's testbenches simulate ota_core as
extracted from its drawn layout (capacitance only) and the other blocks as
schematics, with the kit's device models and junction areas; "extracted"
marks these figures. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.62 V, -40 C and 85 C), ff_cold (1.98 V, -40 C) and fs_hot (1.62 V,
85 C). The datasheet gives the conditions of each figure, and "wurfold
at the crossings of its ranges" the runs at the ten crossings of supply,
temperature and process, where the stage meets settling and function at
every one (make crossings on 29be51a).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot |
|---|---|---|---|---|---|---|
| Residue error, 16 conversions (mV), extracted | at most 1.6 | 0.33 | 0.45 | 0.44 | 0.25 | 0.54 |
| Settling error, full scale, last 2 ns (mV), extracted | at most 1.6 | 0.36 | 0.48 | 0.45 | 0.30 | 0.54 |
| Settling error with 100 mVpp ripple, worst over supply edges 2 to 5 ns before the hold, clock levels on vdd (mV), extracted | at most 1.6 | 0.61 | | | | |
| Analog supply power (mW), extracted | at most 2.7 | 1.10 | | | | |
| DC gain, mid-scale (dB), extracted (gain and ota testbenches) | at least 72 | 76.0 | 76.5 | 74.7 | 77.3 | 73.8 |
| Differential phase margin, worst crossing (deg), extracted | at least 55 | 68.0 | 67.3 | 72.3 | 61.5 | 73.0 |
| Common-mode phase margin, lower phase (deg), extracted | at least 55 | 79.7 | 75.1 | 79.2 | 79.9 | 80.3 |
| Supply rejection at 1 MHz, 10 samples (dB), extracted | at least 50 | 62.0 to 82.8 | | | | |
| Upper threshold, 20 samples (mV), schematic comparators | 150 to 250 | 190.2 to 205.1 | | | | |
| Lower threshold, 20 samples (mV), schematic comparators | -250 to -150 | -206.6 to -187.9 | | | | |
| Start-up error, fast and slow ramps (%), extracted core, schematic bias | at most 1 | 0.0009 | 0.0004 | 0.0000 | 0.0026 | 0.0000 |
| Input-referred noise, estimate (uV rms), extracted | at most 250 (stretch) | 249.1 | 197.3 | **266.2** | 219.1 | **309.5** |
| Model against transistors, settling error (mV), model and extracted | at most 0.48 | 0.012 | 0.059 | 0.017 | 0.029 | 0.008 |
| Stage-transfer INL, full ramp (%), model | at most 0.05 (stretch) | 0.0071 | 0.0068 | 0.0084 | 0.0068 | 0.0107 |
| Logic testbench failures, Verilator, model and RTL | 0 | 0 | | | | |
| Unknown outputs after reset, Icarus, RTL and synthesised netlist | 0 | 0 | | | | |
| Routing violations, OpenROAD on sky130hd | 0 | 0 | | | | |
| Setup and hold slack, slow Liberty corner, 5 % derate (ns) | at least 0 | 1.52, 1.69 | | | | |
| Setup and hold slack, fast Liberty corner, 5 % derate (ns) | at least 0 | 1.68, 0.44 | | | | |

A blank cell is a corner that the row does not name. The logic rows have
no analog corner, and the flow times its own slow and fast Liberty
corners. Figures in bold miss their limit; each stands in signoff/pending
with what the waveform showed, as do the plan's budgets that the design
does not meet yet (the stacks' 80 mV above saturation and 70 dB of gain
at full swing at the hot 1.62 V corners, the deep-triode devices' noise,
the falling slew rate at ss_hot, the bias cell's power line), a
testbench for the vcmi buffer's loop that is not written yet, and the
vcmi replica's body connection, which is not yet evaluated.

The ripple row's figure is the worst settling error of the stage
testbench's ripple run: 29 conversions with one 1 ns supply edge a
conversion at most, at 2, 3, 3.5, 4 and 5 ns before the hold, so that each
full-scale polarity meets a rising and a falling edge at each of those
times. In that run the clock levels follow vdd, ripple included, and the
next-stage load resets to the vcmi of a bias cell of its own on the same
supply. The row holds there with 0.61 mV, the worst being a falling edge
3 ns before the hold (design failures 23 and 60).

The full-scale reversals of the static testbench, which the model
testbench runs with a long amplify phase (same run), show the held residue
pass its final value 9.0 ns to 15.0 ns into phi2, overshoot it by up to
58 mV (tt), swing back and stay within 1.6 mV of it from 36 ns on at the
slowest corner (ss_cold), then approach a static error of 0.28 mV to
0.52 mV. The stage testbench's samples and gap extremes of the same run
show the output common mode at the hold 17.7 mV below t4 (ff_cold) to
8.1 mV above it (fs_hot), moving with the residue by at most 3.4 mV
between conversions, and under the ripple with the supply level, from
18.7 mV below t4 to 10.6 mV above it. The warm-up runs of conversion 0
leave at most 0.058 mV of common-mode drift to come, so every conversion
is judged from conversion 0 on. In the gaps the common mode stays 71.0 mV
or more inside its 150 mV window and each output 13.0 mV or more inside
t4 +- 0.45 V. The drawn core, signed off alone by `signoff run
signoff/ota_core.toml`, passes DRC (KLayout and Magic), LVS (Netgen) and
its DC gain row at every corner: SIGNOFF PASS in the same run.

The real-number model (model/wurfold_stage.sv, in Verilator) takes its
gain at mid-scale and at full swing, feedback factor, crossover, phase
margin, slew of each output and direction, slow tail, static error of
each code and both thresholds from block runs at the same corner, made by
the model testbench itself on the extracted core. It then replays the
stage testbench's 16 conversions against that testbench's own transistor
run and runs a full input ramp for the INL. The stage code's logic
(rtl/stage_code.sv) passes its Verilator testbench around the model and
its reset test in Icarus, and the stock OpenROAD flow on sky130hd routes
it with no violation; the setup and hold slacks at the slow and fast
corners, with a 5 % derate, are 1.52 ns, 1.69 ns, 1.68 ns and 0.44 ns.

![Drawn ota_core](doc/plots/ota_core_layout.png)

## Use

The project needs these tools on the path: `signoff` (the sign-off command
installed beside the kit; its last line is the verdict, and only SIGNOFF PASS
is signed off), ngspice 45, KLayout, Magic and Netgen (which signoff runs
for DRC, LVS and extraction), GNU make, patch and Python 3.11 with pytest.
The logic needs Verilator 5 with g++ (5.046 here), Icarus Verilog 13, Yosys and
OpenROAD, and the OpenROAD flow scripts at $FLOW_HOME.
The layout script runs in the Python named by $PYTHON_EXE, which must have
the klayout module. The SKY130 kit must be under $PDK_ROOT (sky130A).

Run the stage at the typical corner:

    make stage

Run the tests, the whole sign-off and the report of open rows and CPU time:

    make check

`make check` is also what CI runs (.ci/run). It ends with SIGNOFF OPEN while
rows stand in signoff/pending.

Run the logic's testbenches or its flow outside sign-off, in build/logic
and build/flow, redraw the datasheet's plots from the last sign-off run,
or ramp the whole stage's supply with clocks running at tt and ss_cold (a
run kept out of CI for its CPU time):

    make logic
    make flow
    make plots
    make stage-ramp

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block, and the stage top level wurfold_stage.spice |
| benches/ | The sign-off testbenches, their shared fixtures and measurement scripts; design/ holds block testbenches run by `make design` |
| model/ | wurfold_stage.sv, the real-number model of the stage; model_bench.py and model_tb.sv, its testbench against the transistors; rfc.py, the recycling folded-cascode relations; reference.py, the bias current per corner |
| layout/ | ota_core.py, the klayout.db script that draws the core with its CMFB (`make layout` writes build/gds/ota_core.gds), and plot.py, the layout picture |
| signoff/ | wurfold.toml (the stage, with the core extracted), ota_core.toml (the drawn core), the copied limits and the pending list |
| rtl/ | stage_code.sv, the registered stage code and DAC selects |
| tb/ | The logic testbench (Verilator) and reset test (Icarus), and logic.py, which runs both |
| flow/ | The OpenROAD flow settings, constraints and flow.py, which runs the flow and reads its figures |
| scripts/ | Model header for design runs, the crossings' corners and their tables, CPU-time report, plots |
| tests/ | pytest, with tests/cases/ and tests/faults/ |
| doc/ | Datasheet, design review table, design failures |
