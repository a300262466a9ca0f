#!/usr/bin/env python3
# ============================================================================
# plots.py: datasheet curves from a sign-off run
# ============================================================================

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import ac_post  # noqa: E402
import model_bench  # noqa: E402
import stage_post  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot"]
DPI = 72
SETTLE_LIMIT = 1.6          # mV, at the hold
HOLD = 44.5                 # ns after phi2 rises, where the next stage holds
JUDGED = 2.0                # ns before the hold, judged for settling
INL_LIMIT = 0.05            # % of full scale
THRESHOLD_LIMITS = {"hi": (150.0, 250.0), "lo": (-250.0, -150.0)}
THRESHOLD_SAMPLES = 20


class PlotError(Exception):
    pass


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def recorded(run, row):
    """{where: value} of one row of the run's values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no values table: {path}")
    with path.open() as table:
        found = {line["where"]: float(line["value"]) for line in csv.DictReader(table)
                 if line["row"] == row}
    if not found:
        raise PlotError(f"{path}: no row {row}")
    return found


# ============================================================================
# Loop gain
# ============================================================================

def loop_curve(folder, state, mode):
    voltage = ac_post.read_complex(folder / f"loop_{state}_tv_{mode}.txt")
    current = ac_post.read_complex(folder / f"loop_{state}_ti_{mode}.txt")
    gains = [ac_post.loop_gain(tv, ti) for tv, ti in
             zip(voltage[f"tv_{mode}"], current[f"ti_{mode}"])]
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    return voltage["frequency"], magnitudes, ac_post.unwrapped_phases(gains)


def loop_plot(run, target):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        folder = run / "spec" / "loop" / corner
        frequency, magnitude, phase = loop_curve(folder, "amplify", "diff")
        top.semilogx(frequency, magnitude, label=corner)
        bottom.semilogx(frequency, phase, label=corner)
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    top.set_ylim(-40, 100)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-270, 0)
    top.legend(fontsize=8)
    top.set_title("Differential loop gain, amplify phase (core extracted)", fontsize=10)
    save(figure, target)


# ============================================================================
# Residue error per conversion
# ============================================================================

def stage_plot(run, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in (("tt", "tt"), ("tt_ripple_0.1", "tt, 100 mVpp ripple"),
                        ("ss_cold", "ss_cold"), ("ss_hot", "ss_hot"), ("fs_hot", "fs_hot")):
        path = run / "spec" / "stage" / name / "stage_samples.txt"
        ripple = stage_post.read_edges(path.parent / "stage_edges.txt")
        conversions = stage_post.read_samples(path, ripple.conversions)
        axis.plot([c.index for c in conversions], [c.error * 1e3 for c in conversions],
                  marker="o", markersize=3, label=label)
    for limit in (1.6, -1.6):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlabel("conversion")
    axis.set_ylabel("residue error (mV)")
    axis.legend(fontsize=8, ncol=2)
    axis.set_title("Residue error per conversion (core extracted)", fontsize=10)
    save(figure, target)


# ============================================================================
# Residue transfer of the model
# ============================================================================

def ramp(run, corner):
    """(conversions, vref) of the model's full input ramp at one corner."""
    folder = run / "spec" / "model" / corner
    inputs = folder / "ramp_inputs.txt"
    if not inputs.is_file():
        raise PlotError(f"no ramp inputs: {inputs}")
    try:
        levels = [tuple(map(float, line.split())) for line in inputs.read_text().splitlines()
                  if line.strip()]
    except ValueError as error:
        raise PlotError(f"{inputs}: unparsed value ({error})")
    if not levels or any(len(level) != 2 for level in levels):
        raise PlotError(f"{inputs}: garbled ramp")
    references = {vref for _, vref in levels}
    if len(references) != 1:
        raise PlotError(f"{inputs}: the reference changes along the ramp")
    rows = model_bench.read_model_outputs(folder / "ramp_outputs.txt", len(levels))
    for row, (vin, _) in zip(rows, levels):
        if abs(row["vin"] - vin) > 1e-9:
            raise PlotError(f"{folder}: conversion {row['conversion']:g} ran at another input")
    return rows, references.pop()


def transfer_plot(run, target):
    recorded_inl = recorded(run, "inl")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5),
                                         gridspec_kw={"height_ratios": [1, 1.2]})

    rows, vref = ramp(run, "tt")
    top.plot([row["vin"] for row in rows], [row["held"] for row in rows], linewidth=1.2)
    for code in (-1, 0, 1):
        span = [row["vin"] for row in rows if row["code"] == code]
        top.plot([min(span), max(span)], [2 * v - code * vref for v in (min(span), max(span))],
                 color="black", linestyle=":", linewidth=0.8)
    top.set_ylabel("residue (V)")
    top.set_title("Model transfer over a 1 mV input ramp, tt (dotted: 2 Vin - D Vref)",
                  fontsize=10)

    for corner in CORNERS:
        rows, vref = ramp(run, corner)
        inl = model_bench.transfer_inl(rows, vref)
        if abs(inl - recorded_inl[corner]) > 5e-5:
            raise PlotError(f"{corner}: the ramp gives an INL of {inl:.5f} %, "
                            f"the run recorded {recorded_inl[corner]} %")
        bottom.plot([row["vin"] for row in rows],
                    [(row["held"] - (2 * row["vin"] - row["code"] * vref)) * 1e3 for row in rows],
                    linewidth=1, label=f"{corner}, INL {inl:.4f} %")
    bottom.axhline(0, color="gray", linewidth=0.5)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error against 2 Vin - D Vref (mV)")
    bottom.legend(fontsize=7, ncol=2)
    for axis in (top, bottom):
        for threshold in (-0.2, 0.2):
            axis.axvline(threshold, color="gray", linewidth=0.5, linestyle="--")
    save(figure, target)


# ============================================================================
# Full-scale step of the transistor stage
# ============================================================================

def reversal_errors(run, corner):
    """{residue sign: (times in ns after phi2, held error in mV)} of the two reversals."""
    folder = run / "spec" / "model" / corner / "static"
    rows = model_bench.read_static(folder / "static_samples.txt")
    wave = model_bench.read_wave(folder / "static_wave.txt")
    if "time" not in wave or "held" not in wave:
        raise PlotError(f"{folder / 'static_wave.txt'}: no time or held column")
    steps = model_bench.reversals(rows)
    found = {}
    for row in steps:
        start = row["conversion"] * model_bench.STATIC_PERIOD + model_bench.PHI2_RISE
        points = [((time - start) * 1e9, (value - row["expected"]) * 1e3)
                  for time, value in zip(wave["time"], wave["held"])
                  if 0 <= time - start <= 150e-9]
        if not points or points[-1][0] < 149:
            raise PlotError(f"{folder / 'static_wave.txt'}: conversion {row['conversion']:g} "
                            f"ends before 150 ns of phi2")
        found[1 if row["expected"] > 0 else -1] = tuple(zip(*points))
    if set(found) != {-1, 1}:
        raise PlotError(f"{folder}: the static run lacks a full-scale reversal of each sign")
    return found


def settling_plot(run, target):
    figure, axes = plt.subplots(2, 2, sharex="row", sharey="row", figsize=(7, 5.2))
    for corner in CORNERS:
        errors = reversal_errors(run, corner)
        for column, sign in enumerate((1, -1)):
            times, values = errors[sign]
            for axis in axes[:, column]:
                axis.plot(times, values, linewidth=1, label=corner)

    # whole step above, the judged level below
    for row, (span, limits) in enumerate((((0, 60), (-150, 150)), ((20, 100), (-4, 4)))):
        for column, title in enumerate(("to +0.8 V", "to -0.8 V")):
            axis = axes[row, column]
            for limit in (SETTLE_LIMIT, -SETTLE_LIMIT):
                axis.axhline(limit, color="red", linewidth=0.8)
            axis.axvspan(HOLD - JUDGED, HOLD, color="gray", alpha=0.25, linewidth=0)
            axis.axhline(0, color="gray", linewidth=0.5)
            axis.set_xlim(*span)
            axis.set_ylim(*limits)
            if row == 0:
                axis.set_title(f"Full-scale reversal {title}", fontsize=10)
            else:
                axis.set_xlabel("time after phi2 rises (ns)")
        axes[row, 0].set_ylabel("held residue error (mV)")
    axes[1, 0].legend(fontsize=7, ncol=2)
    figure.suptitle("Next-stage load, long amplify phase (transistors, core extracted)",
                    fontsize=10)
    save(figure, target)


# ============================================================================
# Threshold spread
# ============================================================================

def threshold_samples(run):
    """{"hi": [...], "lo": [...]} in mV, one value a mismatch sample at tt."""
    found = {"hi": [], "lo": []}
    for index in range(1, THRESHOLD_SAMPLES + 1):
        path = run / "spec" / "thresholds" / f"tt_sample_{index}" / "post.log"
        if not path.is_file():
            raise PlotError(f"no threshold result: {path}")
        text = path.read_text()
        for side in found:
            match = re.search(rf"^{side}_mv = ([-+0-9.eE]+)$", text, re.MULTILINE)
            if not match:
                raise PlotError(f"{path}: no {side}_mv")
            found[side].append(float(match[1]))
    return found


def threshold_plot(run, target):
    samples = threshold_samples(run)
    figure, axes = plt.subplots(1, 2, figsize=(6, 3))
    for axis, side, title in zip(axes, ("hi", "lo"), ("Upper threshold", "Lower threshold")):
        low, high = THRESHOLD_LIMITS[side]
        values = samples[side]
        axis.plot(range(1, len(values) + 1), values, "o", markersize=4)
        for limit in (low, high):
            axis.axhline(limit, color="red", linewidth=0.8)
        axis.axhline((low + high) / 2, color="gray", linewidth=0.5, linestyle="--")
        axis.set_ylim(low - 20, high + 20)
        axis.set_xticks([1, 5, 10, 15, 20])
        axis.set_xlabel("mismatch sample, tt")
        axis.set_title(f"{title}, {min(values):.1f} to {max(values):.1f} mV", fontsize=9)
    axes[0].set_ylabel("threshold (mV)")
    save(figure, target)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "wurfold"
    if not (run / "spec").is_dir():
        print(f"plots: no sign-off run in {run}", file=sys.stderr)
        return 1
    target = ROOT / "doc" / "plots"
    target.mkdir(parents=True, exist_ok=True)
    try:
        loop_plot(run, target / "loop_gain.png")
        stage_plot(run, target / "residue_error.png")
        transfer_plot(run, target / "residue_transfer.png")
        settling_plot(run, target / "settling_step.png")
        threshold_plot(run, target / "thresholds.png")
    except (PlotError, model_bench.ModelError, ac_post.BenchError, stage_post.SampleError,
            KeyError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
