#!/usr/bin/env python3
# ============================================================================
# model_bench.py: block runs, stage model and agreement at one corner
# ============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ac_post       # noqa: E402
import stage_post    # noqa: E402

FULL_SCALE = 1.6          # V, differential input and residue span
FULL_SWING = 0.8          # V, differential output of the full-swing gains
STATIC_DRIFT = 20e-6      # V, largest move of a static residue over the 100 ns
                          # before the load's bottom-plate switch opens
RAMP_STEP = 1e-3          # V, input step of the transfer ramp
STATIC_PERIOD = 250e-9    # s, conversion of the static testbench
SLEW_FROM, SLEW_TO = 0.2, 0.8
PHI2_RISE = 49.5e-9       # s into each conversion
TAIL_AT = 45e-9           # s after phi2 rises, where a tail's size is given
TAIL_WINDOW = (35e-9, 55e-9)
TAIL_FLOOR = 10e-6        # V
TAIL_TAU_DEFAULT = 10e-9  # s, where no tail is found
# One ngspice run at a time, since the sign-off run already runs the
# corners side by side.
SIMULATIONS = 1
BETA_FREQUENCY = 10e3       # Hz
RUN_MINUTES = 25

# Decks of the block runs, each run in a folder of its own
RUNS = {
    "stage":      "benches/stage.sp",
    "static":     "benches/static.sp",
    "gain":       "benches/gain.sp",
    "loop":       "benches/loop.sp",
    "thresholds": "benches/thresholds.sp",
}


class ModelError(Exception):
    pass


# ============================================================================
# Decks
# ============================================================================

def compose_deck(deck, header, netlist, cells):
    """The deck with the corner's header and netlist, and its includes made absolute.

    An include of a listed cell is dropped, because the netlist holds that
    cell as the sign-off run gives it (the drawn core extracted).
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if not match:
            body.append(line)
            continue
        path = (deck.parent / match[1]).resolve()
        if path.parent == ROOT / "cells" and path.stem in cells:
            continue
        if not path.is_file():
            raise ModelError(f"{deck}: included file {path} is missing")
        body.append(f'.include "{path}"')
    return "\n".join(body) + "\n"


def run_deck(name, deck, folder, header, netlist, cells):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(compose_deck(ROOT / deck, header, netlist, cells))
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {RUN_MINUTES} minutes")
    (run / "run.log").write_text(done.stdout)
    (run / "run.log.cmd").write_text(f"cd {run} && ngspice -b run.sp\n")
    errors = [line for line in done.stdout.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise ModelError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}), "
                         f"see {run / 'run.log'}")
    return run


def run_post(script, arguments, folder):
    """What a post-processing script printed, and its figures ('name = value')."""
    done = subprocess.run([sys.executable, str(ROOT / script), *arguments], cwd=folder,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{script} failed in {folder}: {done.stderr.strip()}")
    return done.stdout, read_figures(done.stdout)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"unparsed figure line {line!r}")
    return figures


def need(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise ModelError(f"{where} gave no {name}")
    return figures[name]


# ============================================================================
# Static run: code errors and slew
# ============================================================================

STATIC_COLUMNS = ["conversion", "vin", "d1", "d0", "held", "held_edge", "held_before", "held_amplify",
                  "cm", "t4", "vref_source"]


def read_static(path):
    """Conversions of the long amplify phase as dicts, with their code."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no static samples: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][0] != "supply" or len(lines[0]) != 2 or lines[1] != STATIC_COLUMNS:
        raise ModelError(f"{path}: no supply line or an unexpected header")
    try:
        supply = float(lines[0][1])
        rows = [dict(zip(STATIC_COLUMNS, map(float, line))) for line in lines[2:]]
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})")
    for line, row in zip(lines[2:], rows):
        if len(line) != len(STATIC_COLUMNS) or not all(map(math.isfinite, row.values())):
            raise ModelError(f"{path}: garbled row {' '.join(line)}")
        try:
            row["code"] = stage_post.stage_code(stage_post.logic_level(row["d1"], supply, "d1"),
                                                stage_post.logic_level(row["d0"], supply, "d0"))
        except stage_post.SampleError as error:
            raise ModelError(f"{path}: {error}")
        row["expected"] = 2 * row["vin"] - row["code"] * row["vref_source"]
        row["error"] = row["held"] - row["expected"]
    return rows


def code_errors(rows):
    """{code: (vin, static error)} from the last conversion of each code after the warm-up.

    The drift is judged from 100 ns before the load's bottom-plate switch
    starts to open (held_before) to that instant (held_edge), so that the
    switch's own charge step, which held at the hold includes, is not read
    as a residue still moving.
    """
    found = {}
    for row in rows[1:]:
        drift = abs(row["held_edge"] - row["held_before"])
        if drift > STATIC_DRIFT:
            raise ModelError(f"static conversion {row['conversion']:g} still moves "
                             f"{drift * 1e6:.1f} uV over the 100 ns before the hold")
        found[row["code"]] = (row["vin"], row["error"])
    if set(found) != {-1, 0, 1}:
        raise ModelError(f"the static run lacks code {sorted({-1, 0, 1} - set(found))}")
    return found


def read_wave(path):
    """Columns of an ngspice wrdata table with one time scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no waveform: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: no data")
    names = lines[0]
    try:
        columns = list(zip(*[[float(field) for field in line] for line in lines[1:]]))
    except ValueError as error:
        raise ModelError(f"{path}: unparsed value ({error})")
    if len(columns) != len(names) or any(len(line) != len(names) for line in lines[1:]):
        raise ModelError(f"{path}: rows and header differ in length")
    return dict(zip(names, columns))


def crossing(times, values, level, after, before, last):
    """Interpolated time where values cross level between after and before."""
    found = None
    for index in range(1, len(times)):
        if times[index] <= after or times[index - 1] >= before:
            continue
        low, high = values[index - 1], values[index]
        if (low - level) * (high - level) <= 0 and low != high:
            time = times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
            if not last:
                return time
            found = time
    if found is None:
        raise ModelError(f"no crossing of {level:.4f} V between {after * 1e9:.1f} ns "
                         f"and {before * 1e9:.1f} ns")
    return found


def slew_rate(times, values, start, end):
    """Rate from SLEW_FROM to SLEW_TO of a step from its level at start to its level at end.

    The last crossing of the lower level is taken, so that a kick against the
    step at its start is not counted, and the first crossing of the upper one.
    """
    def level_at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        raise ModelError(f"the waveform ends before {time * 1e9:.1f} ns")

    first, final = level_at(start), level_at(end)
    step = final - first
    if abs(step) < 0.1:
        raise ModelError(f"a step of {step * 1e3:.1f} mV is no full-scale step")
    late = crossing(times, values, first + SLEW_TO * step, start, end, last=False)
    early = crossing(times, values, first + SLEW_FROM * step, start, late, last=True)
    if late <= early:
        raise ModelError("the step reaches its upper level before its lower one")
    return abs(step) * (SLEW_TO - SLEW_FROM) / (late - early)


def reversals(rows):
    """The full-scale conversions whose previous residue was a full scale the other way."""
    return [row for previous, row in zip(rows, rows[1:])
            if abs(row["expected"] - previous["expected"]) >= 2 * FULL_SWING - 0.02]


def slew_rates(wave, rows, period):
    """Slew of each output and direction from the full-scale reversals."""
    times = wave["time"]
    rates = {}
    for row in reversals(rows):
        start = row["conversion"] * period + PHI2_RISE + 0.25e-9
        end = start + 40e-9
        sense = "rise" if row["expected"] > 0 else "fall"
        other = "fall" if sense == "rise" else "rise"
        rates[f"p_{sense}"] = slew_rate(times, wave["v(voutp)"], start, end)
        rates[f"n_{other}"] = slew_rate(times, wave["v(voutn)"], start, end)
    if len(rates) != 4:
        raise ModelError("the static run lacks a full-scale reversal of each sign")
    return rates


def tail_fit(times, excess):
    """(error at TAIL_AT, time constant) of an exponential through the excess error.

    A fit by least squares of log |excess| over time. An excess of under
    TAIL_FLOOR at TAIL_AT is no tail, and gives (0, None).
    """
    if len(times) < 4:
        raise ModelError("too few points for a tail fit")
    middle = min(range(len(times)), key=lambda index: abs(times[index] - TAIL_AT))
    if abs(excess[middle]) < TAIL_FLOOR:
        return 0.0, None
    sign = 1 if excess[middle] > 0 else -1
    if any(value * sign <= 0 for value in excess):
        raise ModelError("the slow tail changes sign inside its window, so it is no exponential")
    logs = [math.log(abs(value)) for value in excess]
    count = len(times)
    mean_t, mean_l = sum(times) / count, sum(logs) / count
    slope = (sum((x - mean_t) * (y - mean_l) for x, y in zip(times, logs))
             / sum((x - mean_t) ** 2 for x in times))
    if slope >= 0:
        raise ModelError("the slow tail grows inside its window")
    at = sign * math.exp(mean_l + slope * (TAIL_AT - mean_t))
    return at, -1 / slope


def tail_span(times, excess):
    """(start, end) of the tail's fit, in time after phi2 rises.

    times and excess cover the amplify phase from phi2 to past TAIL_WINDOW.
    Where the excess rings through zero after the slew, the tail is the
    decay after its last swing: the span starts at the later of
    TAIL_WINDOW[0] and the largest excess between the last sign change
    before TAIL_AT and TAIL_AT, and keeps the length of TAIL_WINDOW. An
    excess under TAIL_FLOOR at TAIL_AT is no tail, and keeps TAIL_WINDOW.
    """
    width = TAIL_WINDOW[1] - TAIL_WINDOW[0]
    before = [(time, value) for time, value in zip(times, excess) if time <= TAIL_AT]
    if len(before) < 2 or before[0][0] > 1e-9 or before[-1][0] < TAIL_WINDOW[0]:
        raise ModelError("the waveform does not cover the amplify phase up to the tail")
    at = before[-1][1]
    start = TAIL_WINDOW[0]
    if abs(at) >= TAIL_FLOOR:
        last = 0
        for index, (_, value) in enumerate(before):
            if value * at <= 0:
                last = index + 1
        swing = max(before[last:], key=lambda point: abs(point[1]))[0]
        start = max(start, swing)
    if times[-1] < start + width:
        raise ModelError("the waveform ends inside the tail's window")
    return start, start + width


def tails(wave, rows, period):
    """Slow-settling tail of each direction, per V^2 of the step, from the reversals.

    The excess is the load's voltage less its static value, for the last
    full-scale conversion of each sign whose previous residue was a full
    scale the other way, fitted over the span that tail_span gives.
    """
    times, held = wave["time"], wave["held"]
    found = {}
    for row in reversals(rows):
        step = 2 * row["expected"]
        start = row["conversion"] * period + PHI2_RISE
        phase = [(time - start, value - row["held"]) for time, value in zip(times, held)
                 if 0 <= time - start <= TAIL_WINDOW[1] + TAIL_AT]
        if not phase:
            raise ModelError(f"no waveform in the amplify phase of conversion {row['conversion']:g}")
        span = tail_span([time for time, _ in phase], [value for _, value in phase])
        window = [(time, value) for time, value in phase if span[0] <= time <= span[1]]
        at, tau = tail_fit([time for time, _ in window], [value for _, value in window])
        direction = "up" if step > 0 else "down"
        lagging = -at if step > 0 else at
        found[direction] = (lagging / step ** 2, tau)
    if set(found) != {"up", "down"}:
        raise ModelError("the static run lacks a full-scale reversal of each sign")
    return found


# ============================================================================
# Small-signal runs
# ============================================================================

def feedback_factor(loop_folder, gain_folder):
    """Loop gain over open-loop gain at BETA_FREQUENCY, mid-scale, amplify phase.

    Below a few hundred hertz the AC fixture's resistors, not the
    capacitors, set the divider (1/2 at DC), so the ratio is taken a decade
    and more above their corner and below the amplifier's first pole.
    """
    try:
        voltage = ac_post.read_complex(loop_folder / "loop_amplify_tv_diff.txt")
        current = ac_post.read_complex(loop_folder / "loop_amplify_ti_diff.txt")
        gain = ac_post.read_complex(gain_folder / "gain_mid.txt")
        loop = ac_post.loop_gain(ac_post.value_at(voltage, "tv_diff", BETA_FREQUENCY),
                                 ac_post.value_at(current, "ti_diff", BETA_FREQUENCY))
        open_loop = ac_post.value_at(gain, "a", BETA_FREQUENCY)
    except ac_post.BenchError as error:
        raise ModelError(str(error))
    beta = abs(loop) / abs(open_loop)
    if not 0.1 < beta < 1:
        raise ModelError(f"feedback factor {beta:.3f} is no capacitive divider's")
    return beta


def loop_figures(log_text):
    match = re.search(r"amplify phase, diff loop: crossover (\S+) MHz, margin (\S+) deg", log_text)
    if not match:
        raise ModelError("the loop run printed no differential crossover")
    return float(match[1]) * 1e6, float(match[2])


# ============================================================================
# Model runs
# ============================================================================

def model_parameters(figures):
    names = {
        "GAIN_MID": figures["gain_mid"], "GAIN_PLUS": figures["gain_plus"],
        "GAIN_MINUS": figures["gain_minus"], "BETA": figures["beta"],
        "CROSSOVER_HZ": figures["crossover_hz"], "PHASE_MARGIN_DEG": figures["phase_margin_deg"],
        "SLEW_P_RISE": figures["p_rise"], "SLEW_P_FALL": figures["p_fall"],
        "SLEW_N_RISE": figures["n_rise"], "SLEW_N_FALL": figures["n_fall"],
        "STATIC_VREF": figures["static_vref"],
        "TAIL_UP": figures["tail_up"], "TAIL_DOWN": figures["tail_down"],
        "TAIL_TAU_UP_NS": figures["tail_tau_up"] * 1e9, "TAIL_TAU_DOWN_NS": figures["tail_tau_down"] * 1e9,
        "THRESHOLD_HI": figures["threshold_hi"], "THRESHOLD_LO": figures["threshold_lo"],
    }
    for code, word in ((1, "PLUS"), (0, "ZERO"), (-1, "MINUS")):
        names[f"STATIC_VIN_{word}"], names[f"STATIC_ERROR_{word}"] = figures["codes"][code]
    return names


def compile_model(folder, parameters):
    """The model testbench built with the corner's parameters."""
    build = folder / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    (build / "corner.svh").write_text("".join(f"defparam dut.{name} = {value!r};\n"
                                              for name, value in parameters.items()))
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "model_tb",
               "-Mdir", str(build / "obj"), "-o", "model_tb", "+define+CORNER", f"+incdir+{build}",
               str(ROOT / "model/wurfold_stage.sv"), str(ROOT / "model/model_tb.sv")]
    done = subprocess.run(command, cwd=build, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (build / "build.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ModelError(f"verilator failed, see {build / 'build.log'}")
    return build / "obj" / "model_tb"


def run_model(binary, inputs, folder, name):
    source, sink = folder / f"{name}_inputs.txt", folder / f"{name}_outputs.txt"
    source.write_text("".join(f"{vin:.9f} {vref:.9f}\n" for vin, vref in inputs))
    done = subprocess.run([str(binary), f"+inputs={source}", f"+outputs={sink}"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ModelError(f"the model run {name} failed, see {folder / (name + '.log')}")
    return read_model_outputs(sink, len(inputs))


MODEL_COLUMNS = ["conversion", "vin", "h", "l", "held", "held_min", "held_max"]


def read_model_outputs(path, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model outputs: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != MODEL_COLUMNS:
        raise ModelError(f"{path}: unexpected header")
    rows = []
    for line in lines[1:]:
        if len(line) != len(MODEL_COLUMNS):
            raise ModelError(f"{path}: garbled row {' '.join(line)}")
        try:
            row = dict(zip(MODEL_COLUMNS, map(float, line)))
        except ValueError as error:
            raise ModelError(f"{path}: unparsed value ({error})")
        if not all(map(math.isfinite, row.values())) or row["held_min"] > row["held_max"]:
            raise ModelError(f"{path}: garbled row {' '.join(line)}")
        high, low = int(row["h"]), int(row["l"])
        row["code"] = 1 if high and low else -1 if not (high or low) else 0
        rows.append(row)
    if len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} conversions, expected {count}")
    return rows


# ============================================================================
# Figures
# ============================================================================

def signed_settle_error(held, held_min, held_max, expected):
    """The error of largest size over the window and at the hold, with its sign."""
    return max((held - expected, held_min - expected, held_max - expected), key=abs)


def settle_gap(stage, model):
    """Per full-scale conversion (transistor error, model error), and the largest gap.

    The conversions are those that the stage testbench judges for settling,
    and both errors are taken against the transistor stage's own code.
    """
    start = stage_post.first_settled(stage)
    pairs = []
    for conversion, modelled in zip(stage, model):
        if conversion.index < start or abs(conversion.expected) < stage_post.FULL_SCALE:
            continue
        if modelled["code"] != conversion.code:
            raise ModelError(f"conversion {conversion.index}: model code {modelled['code']}, "
                             f"stage code {conversion.code}")
        transistor = signed_settle_error(conversion.held, conversion.held_min,
                                         conversion.held_max, conversion.expected)
        estimate = signed_settle_error(modelled["held"], modelled["held_min"],
                                       modelled["held_max"], conversion.expected)
        pairs.append((conversion.index, transistor, estimate))
    if not pairs:
        raise ModelError("no judged full-scale conversion")
    return pairs, max(abs(estimate - transistor) for _, transistor, estimate in pairs)


def ramp_inputs(vref):
    steps = round(FULL_SCALE / RAMP_STEP)
    return [(-FULL_SCALE / 2 + index * RAMP_STEP, vref) for index in range(steps + 1)]


def transfer_inl(rows, vref):
    """Largest deviation of the reconstructed input from its best straight line, % of full scale.

    The reconstructed input is (residue + D Vref) / 2, what an ideal back end
    gives for this stage, so gain errors that differ per code show as steps.
    """
    if len(rows) < 3:
        raise ModelError("a ramp of fewer than three conversions")
    inputs = [row["vin"] for row in rows]
    rebuilt = [(row["held"] + row["code"] * vref) / 2 for row in rows]
    count = len(rows)
    mean_in, mean_out = sum(inputs) / count, sum(rebuilt) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread < 1e-12:
        raise ModelError("a ramp with one input level")
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, rebuilt)) / spread
    deviations = [y - (mean_out + slope * (x - mean_in)) for x, y in zip(inputs, rebuilt)]
    return max(map(abs, deviations)) / FULL_SCALE * 100


# ============================================================================
# Bench
# ============================================================================

def environment_paths():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set")
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"no file {path}")
    return folder, header, netlist


def netlist_cells(netlist):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))


def main():
    folder, header, netlist = environment_paths()
    cells = netlist_cells(netlist)

    # block runs and the transistor stage
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        jobs = {name: pool.submit(run_deck, name, deck, folder, header, netlist, cells)
                for name, deck in RUNS.items()}
        runs = {name: job.result() for name, job in jobs.items()}

    _, gain = run_post("benches/ac_post.py", ["gain", str(runs["gain"])], runs["gain"])
    loop_text, _ = run_post("benches/ac_post.py", ["loop", str(runs["loop"])], runs["loop"])
    _, thresholds = run_post("benches/thresholds_post.py", [], runs["thresholds"])

    figures = {
        "gain_mid": 10 ** (need(gain, "dc_gain_db", "gain run") / 20),
        "gain_plus": 10 ** (need(gain, "dc_gain_plus_db", "gain run") / 20),
        "gain_minus": 10 ** (need(gain, "dc_gain_minus_db", "gain run") / 20),
        "beta": feedback_factor(runs["loop"], runs["gain"]),
        "threshold_hi": need(thresholds, "hi_mv", "thresholds run") / 1e3,
        "threshold_lo": need(thresholds, "lo_mv", "thresholds run") / 1e3,
    }
    figures["crossover_hz"], figures["phase_margin_deg"] = loop_figures(loop_text)

    static = read_static(runs["static"] / "static_samples.txt")
    figures["codes"] = code_errors(static)
    figures["static_vref"] = static[1]["vref_source"]
    wave = read_wave(runs["static"] / "static_wave.txt")
    figures |= slew_rates(wave, static, STATIC_PERIOD)
    for direction, (size, tau) in tails(wave, static, STATIC_PERIOD).items():
        figures[f"tail_{direction}"] = size
        figures[f"tail_tau_{direction}"] = tau or TAIL_TAU_DEFAULT

    try:
        stage = stage_post.read_samples(runs["stage"] / "stage_samples.txt")
    except stage_post.SampleError as error:
        raise ModelError(f"stage run: {error}")

    # model
    parameters = model_parameters(figures)
    binary = compile_model(folder, parameters)
    replay = run_model(binary, [(c.vin, c.vref_source) for c in stage], folder, "replay")
    vref = stage[0].vref_source
    ramp = run_model(binary, ramp_inputs(vref), folder, "ramp")
    pairs, gap = settle_gap(stage, replay)
    inl = transfer_inl(ramp, vref)

    # report
    print("block runs at this corner")
    for name in ("GAIN_MID", "GAIN_PLUS", "GAIN_MINUS"):
        print(f"  {name.lower():<18} {20 * math.log10(parameters[name]):8.2f} dB")
    print(f"  {'beta':<18} {parameters['BETA']:8.4f}")
    print(f"  {'crossover':<18} {parameters['CROSSOVER_HZ'] / 1e6:8.2f} MHz")
    print(f"  {'phase_margin':<18} {parameters['PHASE_MARGIN_DEG']:8.2f} deg")
    for name in ("SLEW_P_RISE", "SLEW_P_FALL", "SLEW_N_RISE", "SLEW_N_FALL"):
        print(f"  {name.lower():<18} {parameters[name] / 1e6:8.1f} V/us")
    for direction in ("up", "down"):
        size, tau = parameters[f"TAIL_{direction.upper()}"], parameters[f"TAIL_TAU_{direction.upper()}_NS"]
        print(f"  {'tail_' + direction:<18} {size * 1e3:8.3f} mV/V^2 at 45 ns, tau {tau:.2f} ns")
    for code, (vin, error) in sorted(figures["codes"].items()):
        print(f"  static code {code:+d}     {error * 1e3:8.3f} mV at vin {vin:+.3f} V")
    print(f"  {'threshold_hi':<18} {parameters['THRESHOLD_HI'] * 1e3:8.2f} mV")
    print(f"  {'threshold_lo':<18} {parameters['THRESHOLD_LO'] * 1e3:8.2f} mV")
    print("full-scale conversions, settling error (mV)")
    print(f"  {'conv':>4} {'stage':>8} {'model':>8} {'gap':>8}")
    for index, transistor, estimate in pairs:
        print(f"  {index:>4} {transistor * 1e3:8.3f} {estimate * 1e3:8.3f} "
              f"{(estimate - transistor) * 1e3:8.3f}")
    for name in ("p_rise", "p_fall", "n_rise", "n_fall"):
        print(f"slew_{name}_v_per_us = {figures[name] / 1e6:.2f}")
    print(f"settle_gap_mv = {gap * 1e3:.4f}")
    print(f"inl_pct = {inl:.5f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
