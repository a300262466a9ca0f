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
EDGE_COLUMNS = ["conversion", "start", "end", "mean"]
GAPS = (46.5, 94.0)      # ns into the conversion where each gap window starts
CONVERSIONS = 16
RIPPLE_CONVERSIONS = 29  # the ripple run goes on for edges of its own
EDGE_WINDOW = 8.0        # ns of supply wave read before the load's switch opens
EDGE_PHASES = (2.0, 3.0, 3.5, 4.0, 5.0)   # ns before the hold, each met by both
                                          # edge directions on both full-scale signs
PHASE_TOLERANCE = 0.1    # ns
LEVEL_TOLERANCE = 0.1    # of the ripple's peak-to-peak value
FLAT = 1e-6              # V, supply wave of a run without ripple
WARMUP_RUNS = 7          # runs of conversion 0 before the sequence
WARMUP_STEPS = 3         # last warm-up steps that the drift is taken from
CM_DRIFT_LIMIT = 1e-3    # V, common-mode drift still to come after the warm-up
STEP_FLOOR = 10e-6       # V, warm-up steps under it are the simulator's resolution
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
class SupplyEdge:
    """Supply wave at the start and end of the window and its mean, in V."""
    conversion: int
    start: float
    end: float
    mean: float

    @property
    def step(self):
        return self.end - self.start

    @property
    def direction(self):
        return "rise" if self.step > 0 else "fall"

    @property
    def before_hold(self):
        """Centre of a symmetric edge, in ns before the window's end."""
        return EDGE_WINDOW * (self.mean - self.start) / self.step


@dataclass
class Ripple:
    peak_to_peak: float
    windows: list

    @property
    def conversions(self):
        return RIPPLE_CONVERSIONS if self.peak_to_peak > 0 else CONVERSIONS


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


def read_samples(path, count=CONVERSIONS):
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
    if [c.index for c in conversions] != list(range(count)):
        raise SampleError(f"{path}: expected conversions 0 to {count - 1}")
    return conversions


def read_gaps(path, count=CONVERSIONS):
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
    expected = [(index, start) for index in range(count) for start in GAPS]
    if [(gap.conversion, gap.start) for gap in gaps] != expected:
        raise SampleError(f"{path}: expected gaps at {', '.join(f'{g:g}' for g in GAPS)} ns "
                          f"of conversions 0 to {count - 1}")
    return gaps


def read_edges(path):
    """Ripple amplitude and the supply wave before each hold."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"no supply edges file: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2 or lines[0][0] != "ripple" or len(lines[0]) != 2:
        raise SampleError(f"{path}: no ripple line")
    if lines[1] != EDGE_COLUMNS:
        raise SampleError(f"{path}: unexpected header {lines[1]}")
    try:
        peak_to_peak = float(lines[0][1])
        rows = [[float(field) for field in line] for line in lines[2:]]
    except ValueError as error:
        raise SampleError(f"{path}: unparsed value ({error})")
    if not all(math.isfinite(value) for row in rows for value in row + [peak_to_peak]):
        raise SampleError(f"{path}: value that is not finite")
    if peak_to_peak < 0:
        raise SampleError(f"{path}: negative ripple {peak_to_peak:g} V")
    windows = []
    for row in rows:
        if len(row) != len(EDGE_COLUMNS):
            raise SampleError(f"{path}: row with {len(row)} fields")
        if row[0] != int(row[0]):
            raise SampleError(f"{path}: conversion {row[0]:g} is no index")
        windows.append(SupplyEdge(int(row[0]), *row[1:]))
    ripple = Ripple(peak_to_peak, windows)
    if [window.conversion for window in windows] != list(range(ripple.conversions)):
        raise SampleError(f"{path}: expected conversions 0 to {ripple.conversions - 1}")
    return ripple


def supply_edges(ripple):
    """The edge before each hold, or None where the supply holds its level.

    Each level must sit at half the ripple either side of the supply, and a
    window holds one whole edge or none.
    """
    edges = {}
    for window in ripple.windows:
        where = f"conversion {window.conversion}"
        if ripple.peak_to_peak == 0:
            if max(abs(window.start), abs(window.end), abs(window.mean)) > FLAT:
                raise SampleError(f"{where}: supply wave of {window.start:+.4f} V to "
                                  f"{window.end:+.4f} V in a run without ripple")
            edges[window.conversion] = None
            continue
        tolerance = LEVEL_TOLERANCE * ripple.peak_to_peak
        for level in (window.start, window.end):
            if abs(abs(level) - ripple.peak_to_peak / 2) > tolerance:
                raise SampleError(f"{where}: supply level {level * 1e3:+.1f} mV against "
                                  f"+- {ripple.peak_to_peak / 2 * 1e3:g} mV of ripple")
        if abs(window.step) < tolerance:
            if abs(window.mean - window.start) > tolerance:
                raise SampleError(f"{where}: supply wave moves inside the window and "
                                  "returns to its level")
            edges[window.conversion] = None
        else:
            before = window.before_hold
            if not 0 < before < EDGE_WINDOW:
                raise SampleError(f"{where}: edge {before:.2f} ns before the hold lies "
                                  f"outside the {EDGE_WINDOW:g} ns window")
            edges[window.conversion] = (window.direction, before)
    return edges


def uncovered(conversions, edges):
    """Edge phases, directions and full-scale signs that no conversion meets."""
    met = set()
    for conversion in conversions:
        edge = edges.get(conversion.index)
        if edge is None or abs(conversion.expected) < FULL_SCALE:
            continue
        direction, before = edge
        for phase in EDGE_PHASES:
            if abs(before - phase) <= PHASE_TOLERANCE:
                met.add((phase, direction, conversion.expected > 0))
    return [(phase, direction, positive) for phase in EDGE_PHASES
            for direction in ("rise", "fall") for positive in (True, False)
            if (phase, direction, positive) not in met]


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


def figures(conversions, gaps, warmup, ripple=None):
    faults = gap_faults(conversions, gaps)
    if faults:
        more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
        raise SampleError(f"output out of its window in a non-overlap gap: {faults[0]}{more}")
    drift = warmup_drift(warmup)
    full_scale = [c for c in conversions if abs(c.expected) >= FULL_SCALE]
    if {c.expected > 0 for c in full_scale} != {True, False}:
        raise SampleError("the sequence lacks a full-scale residue of each sign")
    if ripple is not None:
        edges = supply_edges(ripple)
        missing = uncovered(conversions, edges)
        if ripple.peak_to_peak > 0 and missing:
            names = ", ".join(f"{'+' if positive else '-'}{direction} {phase:g} ns"
                              for phase, direction, positive in missing)
            raise SampleError(f"no full-scale residue under a supply edge of {names}")
    residue = max(abs(c.error) for c in conversions)
    settle = max(c.settle_error for c in full_scale)
    return drift, residue * 1e3, settle * 1e3


def report(conversions, gaps, warmup, ripple=None):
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
          f"{'vref_pins':>10} {'supply_edge':>11}")
    edges = supply_edges(ripple) if ripple is not None else {}
    for c in conversions:
        edge = edges.get(c.index)
        edge = f"{edge[0]} {edge[1]:.2f}" if edge else "none"
        print(f"{c.index:>4} {c.vin:>8.4f} {c.code:>3d} {c.held:>10.6f} "
              f"{c.expected:>10.6f} {c.error * 1e3:>9.3f} {c.settle_error * 1e3:>9.3f} "
              f"{c.vout:>10.6f} {c.cm:>8.4f} {(c.cm - c.t4) * 1e3:>9.3f} {c.vref_pins:>10.6f} "
              f"{edge:>11}")
    print("settle_mv is the worst error from 92 ns to 94 ns and at the hold; supply_edge "
          "is the edge's direction and ns before the hold")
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
    edges_path = Path(argv[4]) if len(argv) > 4 else path.parent / "stage_edges.txt"
    try:
        ripple = read_edges(edges_path)
        conversions = read_samples(path, ripple.conversions)
        gaps = read_gaps(gaps_path, ripple.conversions)
        warmup = read_warmup(warmup_path)
        report(conversions, gaps, warmup, ripple)
    except SampleError as error:
        sys.stdout.flush()
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    try:
        drift, residue, settle = figures(conversions, gaps, warmup, ripple)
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
