#!/usr/bin/env python3
# ============================================================================
# stage_post.py: residue and settling errors of the stage run
# ============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["conversion", "vin", "d1", "d0", "held", "vout", "cm", "t4",
           "vref_pins", "vref_source"]
CONVERSIONS = 16
CM_STEP_LIMIT = 1e-3     # V per conversion before figures count
CM_SETTLE_BY = 2         # last conversion allowed to start the judged run
HALF = 8                 # the ripple polarity turns over at this conversion
FULL_SCALE = 0.79        # |expected residue| of a full-scale conversion, V


class SampleError(Exception):
    pass


@dataclass
class Conversion:
    index: int
    vin: float
    code: int
    held: float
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
        index, vin, d1, d0, held, vout, cm, t4, pins, source = row
        code = stage_code(logic_level(d1, vdd, "d1"), logic_level(d0, vdd, "d0"))
        conversions.append(Conversion(int(index), vin, code, held, vout, cm, t4,
                                      pins, source))
    if [c.index for c in conversions] != list(range(CONVERSIONS)):
        raise SampleError(f"{path}: expected conversions 0 to {CONVERSIONS - 1}")
    return conversions


def first_settled(conversions):
    """First conversion whose common mode moved less than the limit.

    Later moves are the supply ripple and the signal acting on the common
    mode, not the CMFB still settling from its start.
    """
    for previous, current in zip(conversions, conversions[1:]):
        if abs(current.cm - previous.cm) < CM_STEP_LIMIT:
            return current.index
    return len(conversions)


def figures(conversions):
    start = first_settled(conversions)
    if start > CM_SETTLE_BY:
        raise SampleError(f"common mode still moving at conversion {start}")
    judged = [c for c in conversions if c.index >= start]
    full_scale = [c for c in judged if abs(c.expected) >= FULL_SCALE]
    for half in (range(0, HALF), range(HALF, len(conversions))):
        signs = {c.expected > 0 for c in full_scale if c.index in half}
        if signs != {True, False}:
            raise SampleError(f"conversions {half.start} to {half.stop - 1} lack a "
                              "judged full-scale residue of each sign")
    residue = max(abs(c.error) for c in judged)
    settle = max(abs(c.error) for c in full_scale)
    return start, residue * 1e3, settle * 1e3


def report(conversions, start):
    print(f"{'conv':>4} {'vin':>8} {'D':>3} {'held':>10} {'expected':>10} "
          f"{'error_mv':>9} {'vout':>10} {'cm':>8} {'vref_pins':>10}")
    for c in conversions:
        mark = " " if c.index >= start else "*"
        print(f"{c.index:>4} {c.vin:>8.4f} {c.code:>3d} {c.held:>10.6f} "
              f"{c.expected:>10.6f} {c.error * 1e3:>9.3f} {c.vout:>10.6f} "
              f"{c.cm:>8.4f} {c.vref_pins:>10.6f}{mark}")
    if start:
        print(f"conversions before {start} (*) are not judged: common mode settling")


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "stage_samples.txt"
    try:
        conversions = read_samples(path)
    except SampleError as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    try:
        start, residue, settle = figures(conversions)
    except SampleError as error:
        report(conversions, len(conversions))
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    report(conversions, start)
    print(f"residue_error_mv = {residue:.4f}")
    print(f"settle_error_mv = {settle:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
