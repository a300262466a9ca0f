#!/usr/bin/env python3
# ============================================================================
# stage_post.py: residue and settling errors of the stage run
# ============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["conversion", "vin", "d1", "d0", "held", "held_min", "held_max",
           "vout", "cm", "t4", "vref_pins", "vref_source"]
GAP_COLUMNS = ["conversion", "gap", "cm_min", "cm_max", "outp_min", "outp_max",
               "outn_min", "outn_max"]
WARMUP_COLUMNS = ["run", "cm_t4_mv", "t4"]
GAPS = (46.5, 94.0)      # ns into the conversion where each gap window starts
CONVERSIONS = 16
WARMUP_RUNS = 7          # runs of conversion 0 before the sequence
WARMUP_STEPS = 3         # last warm-up steps that the drift is taken from
CM_DRIFT_LIMIT = 1e-3    # V, common-mode drift still to come after the warm-up
STEP_FLOOR = 10e-6       # V, warm-up steps under it are the simulator's resolution
HALF = 8                 # the ripple polarity turns over at this conversion
FULL_SCALE = 0.79        # |expected residue| of a full-scale conversion, V
SWING = 0.45             # V, each output against t4 in a gap
CM_WINDOW = 150e-3       # V, output common mode against t4 in a gap


class SampleError(Exception):
    pass


@dataclass
class Conversion:
    index: int
    vin: float
    code: int
    held: float
    held_min: float
    held_max: float
    vout: float
    cm: float
    t4: float
    vref_pins: float
    vref_source: float

    @property
    def expected(self):
        return 2 * self.vin - self.code * self.vref_source

    @property
    def error(self):
        return self.held - self.expected

    @property
    def settle_error(self):
        """Worst error over the window before the hold and at the hold."""
        return max(abs(self.held_min - self.expected), abs(self.held_max - self.expected),
                   abs(self.error))


@dataclass
class Gap:
    conversion: int
    start: float
    cm_min: float
    cm_max: float
    outp_min: float
    outp_max: float
    outn_min: float
    outn_max: float


@dataclass
class WarmupRun:
    index: int
    cm: float
    t4: float


@dataclass
class Drift:
    steps: list
    ratios: list
    ratio: float
    remaining: float


def logic_level(value, vdd, name):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise SampleError(f"{name} = {value:.4f} V is no logic level at vdd = {vdd} V")


def stage_code(d1, d0):
    codes = {(0, 0): -1, (0, 1): 0, (1, 0): 1}
    if (d1, d0) not in codes:
        raise SampleError(f"d1 d0 = {d1}{d0} is no stage code")
    return codes[(d1, d0)]


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no samples file: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2 or lines[0][0] != "supply" or len(lines[0]) != 2:
        raise SampleError(f"{path}: no supply line")
    if lines[1] != COLUMNS:
        raise SampleError(f"{path}: unexpected header {lines[1]}")
    try:
        vdd = float(lines[0][1])
        rows = [[float(field) for field in line] for line in lines[2:]]
    except ValueError as error:
        raise SampleError(f"{path}: unparsed value ({error})")
    if not all(math.isfinite(value) for row in rows for value in row + [vdd]):
        raise SampleError(f"{path}: value that is not finite")

    conversions = []
    for row in rows:
        if len(row) != len(COLUMNS):
            raise SampleError(f"{path}: row with {len(row)} fields")
        index, vin, d1, d0, held, held_min, held_max, vout, cm, t4, pins, source = row
        if held_min > held_max:
            raise SampleError(f"{path}: conversion {index:g} has held_min above held_max")
        code = stage_code(logic_level(d1, vdd, "d1"), logic_level(d0, vdd, "d0"))
        conversions.append(Conversion(int(index), vin, code, held, held_min, held_max,
                                      vout, cm, t4, pins, source))
    if [c.index for c in conversions] != list(range(CONVERSIONS)):
        raise SampleError(f"{path}: expected conversions 0 to {CONVERSIONS - 1}")
    return conversions


def read_gaps(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no gaps file: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != GAP_COLUMNS:
        raise SampleError(f"{path}: unexpected header {lines[0] if lines else None}")
    gaps = []
    for line in lines[1:]:
        if len(line) != len(GAP_COLUMNS):
            raise SampleError(f"{path}: row with {len(line)} fields")
        try:
            values = [float(field) for field in line]
        except ValueError as error:
            raise SampleError(f"{path}: unparsed value ({error})")
        if not all(math.isfinite(value) for value in values):
            raise SampleError(f"{path}: value that is not finite")
        gap = Gap(int(values[0]), *values[1:])
        if (gap.cm_min > gap.cm_max or gap.outp_min > gap.outp_max
                or gap.outn_min > gap.outn_max):
            raise SampleError(f"{path}: conversion {gap.conversion} gap {gap.start:g} ns "
                              "has a minimum above its maximum")
        gaps.append(gap)
    expected = [(index, start) for index in range(CONVERSIONS) for start in GAPS]
    if [(gap.conversion, gap.start) for gap in gaps] != expected:
        raise SampleError(f"{path}: expected gaps at {', '.join(f'{g:g}' for g in GAPS)} ns "
                          f"of conversions 0 to {CONVERSIONS - 1}")
    return gaps


def read_warmup(path):
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no warm-up file: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != WARMUP_COLUMNS:
        raise SampleError(f"{path}: unexpected header {lines[0] if lines else None}")
    runs = []
    for line in lines[1:]:
        if len(line) != len(WARMUP_COLUMNS):
            raise SampleError(f"{path}: row with {len(line)} fields")
        try:
            index = int(line[0])
            cm_t4, t4 = float(line[1]) * 1e-3, float(line[2])
        except ValueError as error:
            raise SampleError(f"{path}: unparsed value ({error})")
        if not (math.isfinite(cm_t4) and math.isfinite(t4)):
            raise SampleError(f"{path}: value that is not finite")
        runs.append(WarmupRun(index, t4 + cm_t4, t4))
    if [run.index for run in runs] != list(range(WARMUP_RUNS)):
        raise SampleError(f"{path}: expected warm-up runs 0 to {WARMUP_RUNS - 1}")
    return runs


def gap_faults(conversions, gaps):
    """Outputs or common mode outside their window in a gap, as text."""
    faults = []
    for gap in gaps:
        t4 = conversions[gap.conversion].t4
        where = f"conversion {gap.conversion}, gap from {gap.start:g} ns"
        for name, low, high in (("voutp", gap.outp_min, gap.outp_max),
                                ("voutn", gap.outn_min, gap.outn_max)):
            if low < t4 - SWING or high > t4 + SWING:
                faults.append(f"{where}: {name} spans {low:.4f} V to {high:.4f} V, "
                              f"outside t4 +- {SWING} V (t4 = {t4:.4f} V)")
        if gap.cm_min < t4 - CM_WINDOW or gap.cm_max > t4 + CM_WINDOW:
            faults.append(f"{where}: common mode spans {(gap.cm_min - t4) * 1e3:+.1f} mV to "
                          f"{(gap.cm_max - t4) * 1e3:+.1f} mV from t4, outside "
                          f"+- {CM_WINDOW * 1e3:.0f} mV")
    return faults


def step_ratios(steps):
    """Each step over the one before, None after a step of zero."""
    return [after / before if before else None for before, after in zip(steps, steps[1:])]


def warmup_drift(runs):
    """Common-mode drift against t4 still to come after the last warm-up run.

    A step d followed by steps shrinking by a ratio r adds up to
    d r / (1 - r) more. The ratio that gives the most is taken.
    """
    if len(runs) < WARMUP_STEPS + 1:
        raise SampleError(f"{len(runs)} warm-up runs, {WARMUP_STEPS + 1} needed")
    last = runs[-(WARMUP_STEPS + 1):]
    steps = [(after.cm - after.t4) - (before.cm - before.t4)
             for before, after in zip(last, last[1:])]

    # The deck zeroes each measure before it is taken, so a failed one shows
    # as a common mode far from t4.
    for run in runs:
        if abs(run.cm - run.t4) > CM_WINDOW:
            raise SampleError(f"warm-up run {run.index}: common mode {run.cm:.4f} V is "
                              f"{(run.cm - run.t4) * 1e3:+.1f} mV from t4, as a failed "
                              "measurement would leave it")

    # Steps under the floor are solver noise, whose ratios mean nothing.
    if abs(steps[-1]) < STEP_FLOOR:
        return Drift(steps, [], None, 0.0)

    ratios = step_ratios(steps)
    for number, ratio in enumerate(ratios):
        if not abs(ratio) < 1:
            raise SampleError(
                f"common mode still drifting after the warm-up: a step of "
                f"{steps[number + 1] * 1e3:+.4f} mV follows one of {steps[number] * 1e3:+.4f} mV")
    ratio = max(ratios, key=lambda value: abs(value) / (1 - value))
    remaining = abs(steps[-1] * ratio / (1 - ratio))
    if not remaining < CM_DRIFT_LIMIT:
        raise SampleError(
            f"common mode still drifting after the warm-up: {remaining * 1e3:.3f} mV to come "
            f"at a step ratio of {ratio:.3f}, at most {CM_DRIFT_LIMIT * 1e3:g} mV allowed")
    return Drift(steps, ratios, ratio, remaining)


def first_settled(conversions):
    """First judged conversion of the sequence.

    The warm-up runs take the start-up drift, so the sequence is judged from
    conversion 0 on.
    """
    return 0


def figures(conversions, gaps, warmup):
    faults = gap_faults(conversions, gaps)
    if faults:
        more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
        raise SampleError(f"output out of its window in a non-overlap gap: {faults[0]}{more}")
    drift = warmup_drift(warmup)
    full_scale = [c for c in conversions if abs(c.expected) >= FULL_SCALE]
    for half in (range(0, HALF), range(HALF, len(conversions))):
        signs = {c.expected > 0 for c in full_scale if c.index in half}
        if signs != {True, False}:
            raise SampleError(f"conversions {half.start} to {half.stop - 1} lack a "
                              "full-scale residue of each sign")
    residue = max(abs(c.error) for c in conversions)
    settle = max(c.settle_error for c in full_scale)
    return drift, residue * 1e3, settle * 1e3


def report(conversions, gaps, warmup):
    print("warm-up runs of conversion 0, common mode at the hold")
    print(f"{'run':>4} {'cm':>9} {'cm_t4_mv':>9} {'step_mv':>9} {'ratio':>7}")
    steps = [(after.cm - after.t4) - (before.cm - before.t4)
             for before, after in zip(warmup, warmup[1:])]
    ratios = step_ratios(steps)
    for run in warmup:
        step = f"{steps[run.index - 1] * 1e3:>9.4f}" if run.index >= 1 else f"{'':>9}"
        ratio = ratios[run.index - 2] if run.index >= 2 else None
        ratio = f"{ratio:>7.3f}" if ratio is not None else f"{'':>7}"
        print(f"{run.index:>4} {run.cm:>9.6f} {(run.cm - run.t4) * 1e3:>9.4f} {step} {ratio}")
    print()
    print(f"{'conv':>4} {'vin':>8} {'D':>3} {'held':>10} {'expected':>10} "
          f"{'error_mv':>9} {'settle_mv':>9} {'vout':>10} {'cm':>8} {'cm_t4_mv':>9} "
          f"{'vref_pins':>10}")
    for c in conversions:
        print(f"{c.index:>4} {c.vin:>8.4f} {c.code:>3d} {c.held:>10.6f} "
              f"{c.expected:>10.6f} {c.error * 1e3:>9.3f} {c.settle_error * 1e3:>9.3f} "
              f"{c.vout:>10.6f} {c.cm:>8.4f} {(c.cm - c.t4) * 1e3:>9.3f} {c.vref_pins:>10.6f}")
    print("settle_mv is the worst error from 92 ns to 94 ns and at the hold")
    print()
    print("non-overlap gaps, common mode against t4 and each output")
    print(f"{'conv':>4} {'gap_ns':>6} {'cm_min_mv':>10} {'cm_max_mv':>10} {'outp_min':>9} "
          f"{'outp_max':>9} {'outn_min':>9} {'outn_max':>9}")
    for gap in gaps:
        t4 = conversions[gap.conversion].t4
        print(f"{gap.conversion:>4} {gap.start:>6.1f} {(gap.cm_min - t4) * 1e3:>10.1f} "
              f"{(gap.cm_max - t4) * 1e3:>10.1f} {gap.outp_min:>9.4f} {gap.outp_max:>9.4f} "
              f"{gap.outn_min:>9.4f} {gap.outn_max:>9.4f}")


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "stage_samples.txt"
    gaps_path = Path(argv[2]) if len(argv) > 2 else path.parent / "stage_gaps.txt"
    warmup_path = Path(argv[3]) if len(argv) > 3 else path.parent / "stage_warmup.txt"
    try:
        conversions = read_samples(path)
        gaps = read_gaps(gaps_path)
        warmup = read_warmup(warmup_path)
    except SampleError as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    report(conversions, gaps, warmup)
    try:
        drift, residue, settle = figures(conversions, gaps, warmup)
    except SampleError as error:
        sys.stdout.flush()
        print(f"stage_post: {error}", file=sys.stderr)
        return 1

    # The row figures go first, because signoff shows only the first 30
    # figures of a run on its summary line and make crossings reads them there.
    print(f"residue_error_mv = {residue:.4f}")
    print(f"settle_error_mv = {settle:.4f}")
    print(f"warmup_drift_mv = {drift.remaining * 1e3:.4f}")
    if drift.ratio is None:
        print(f"warm-up steps under {STEP_FLOOR * 1e3:g} mV: settled to the simulator's resolution")
    else:
        print(f"warmup_step_ratio = {drift.ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
