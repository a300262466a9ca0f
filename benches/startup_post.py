#!/usr/bin/env python3
# ============================================================================
# startup_post.py: start-up current errors against the pinned point
# ============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import reference  # noqa: E402

FIGURE = re.compile(r"^\s*(i_fast_ua|i_slow_ua|i_pinned_ua)\s*=\s*(\S+)\s*$")
PINNED_TOLERANCE = 0.30


def read_currents(log):
    currents = {}
    for line in Path(log).read_text().splitlines():
        found = FIGURE.match(line)
        if found:
            currents[found[1]] = float(found[2])
    missing = {"i_fast_ua", "i_slow_ua", "i_pinned_ua"} - set(currents)
    if missing:
        raise ValueError(f"startup_post: {log} lacks {', '.join(sorted(missing))}")
    return currents


def errors(currents, corner):
    pinned = currents["i_pinned_ua"]
    expected = reference.corner_current_ua(corner)
    if not pinned > 0 or abs(pinned - expected) > PINNED_TOLERANCE * expected:
        raise ValueError(f"startup_post: pinned current {pinned} uA is not within 30% "
                         f"of the calculated {expected:.3f} uA at {corner}")
    return {
        "fast_error_pct": abs(currents["i_fast_ua"] - pinned) / pinned * 100,
        "slow_error_pct": abs(currents["i_slow_ua"] - pinned) / pinned * 100,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        sys.exit("startup_post: SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    try:
        figures = errors(read_currents(Path(folder) / "run.log"), corner)
    except (OSError, ValueError, KeyError) as problem:
        sys.exit(str(problem))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
