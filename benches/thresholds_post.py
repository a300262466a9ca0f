#!/usr/bin/env python3
# ============================================================================
# thresholds_post.py: sub-ADC thresholds from the search record
# ============================================================================

import math
import os
import sys
from pathlib import Path

WINDOWS = {"hi": (0.1, 0.3), "lo": (-0.3, -0.1)}   # V, differential
STEPS = 8                                          # decisions per threshold
TOLERANCE = 2e-6                                   # V, printed resolution


class SearchError(Exception):
    pass


def read_steps(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no search record: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][0] != "supply":
        raise SearchError(f"{path}: no supply line")
    if lines[1] != ["step", "search", "vin", "level"]:
        raise SearchError(f"{path}: unexpected header {lines[1]}")
    try:
        supply = float(lines[0][1])
        steps = [(int(step), search, float(vin), float(level))
                 for step, search, vin, level in lines[2:]]
    except ValueError as error:
        raise SearchError(f"{path}: unparsed line ({error})")
    if not all(math.isfinite(value) for _, _, vin, level in steps for value in (vin, level)):
        raise SearchError(f"{path}: value that is not finite")
    return supply, steps


def decision(level, supply):
    if level > 0.8 * supply:
        return True
    if level < 0.2 * supply:
        return False
    raise SearchError(f"comparator output {level:.3f} V is no logic level")


def thresholds(supply, steps):
    """Replay the bisection and return the threshold of each search, in V."""
    if [step for step, *_ in steps] != list(range(len(steps))):
        raise SearchError("steps out of order")
    windows = {name: list(bounds) for name, bounds in WINDOWS.items()}
    counts = {name: 0 for name in WINDOWS}
    for step, search, vin, level in steps:
        if search not in windows:
            raise SearchError(f"step {step}: unknown search {search!r}")
        low, high = windows[search]
        middle = (low + high) / 2
        if abs(vin - middle) > TOLERANCE:
            raise SearchError(f"step {step}: input {vin:.6f} V is not the middle "
                              f"{middle:.6f} V of the {search} window")
        if decision(level, supply):
            windows[search][1] = middle
        else:
            windows[search][0] = middle
        counts[search] += 1
    for name, count in counts.items():
        if count != STEPS:
            raise SearchError(f"{count} decisions on the {name} threshold, {STEPS} expected")
    return {name: sum(bounds) / 2 for name, bounds in windows.items()}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "threshold_steps.txt"
    try:
        found = thresholds(*read_steps(path))
    except SearchError as error:
        print(f"thresholds_post: {error}", file=sys.stderr)
        return 1
    print(f"hi_mv = {found['hi'] * 1e3:.2f}")
    print(f"lo_mv = {found['lo'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
