#!/usr/bin/env python3
# ============================================================================
# header.py: model header for one corner of the lock or crossings
# ============================================================================
"""Print the ngspice model lines, temperature and vdd of a corner.

Design decks outside signoff include this header. The corners are read
from signoff/wurfold.limits.toml and from the crossings table,
scripts/crossings.toml, and the kit's passive corner is swapped in where
the corner asks for one.
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wurfold.limits.toml"
CROSSINGS = ROOT / "scripts" / "crossings.toml"
TABLES = (LIMITS, CROSSINGS)

PASSIVE_LEVELS = ("low", "high")
CONFIGURATION_KEYS = ("name", "process", "vdd", "temp", "res", "cap")


# ----------------------------------------------------------------------------
# Corner tables
# ----------------------------------------------------------------------------

def corner_table(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SystemExit(f"header: cannot read {path}: {problem}")
    table = {}
    for entry in entries:
        if entry.get("name") in table:
            raise SystemExit(f"header: corner {entry['name']} twice in {path}")
        table[entry.get("name")] = check_corner(entry, path)
    return table


def check_corner(entry, path):
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise SystemExit(f"header: a corner in {path} has no {key}")
    res, cap = entry.get("res"), entry.get("cap")
    if (res is None) != (cap is None):
        raise SystemExit(f"header: corner {entry['name']} sets only one of res and cap")
    for level in (res, cap):
        if level is not None and level not in PASSIVE_LEVELS:
            raise SystemExit(f"header: corner {entry['name']}: passive corner {level} "
                             f"is none of {', '.join(PASSIVE_LEVELS)}")
    return entry


def all_corners(tables=TABLES):
    corners = {}
    for path in tables:
        for name, entry in corner_table(path).items():
            if name in corners:
                raise SystemExit(f"header: corner {name} is in more than one table")
            corners[name] = entry
    return corners


# ----------------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------------

def section_lines(library, name):
    text = library.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SystemExit(f"header: no section {name} in {library}")
    return [line for line in found[1].split("\n") if line.strip()]


def swap_passives(lines, res, cap):
    """Put the kit's res and cap corner in place of the nominal files."""
    swapped, count = [], 0
    for line in lines:
        new = line.replace("parameters_res_nom", f"parameters_res_{res}")
        new = new.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        new = new.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        count += new != line
        swapped.append(new)

    # Two parameter files and the two rescap files must all move, or the
    # header would mix a passive corner with nominal values without a word.
    if count != 4:
        raise SystemExit(f"header: the passive swap changed {count} lines, not 4; "
                         "the kit's section has another form")
    return swapped


def header(corner, mismatch=False, seed=None):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    folder = pdk / "libs.tech" / "combined"
    library = folder / "sky130.lib.spice"
    if not library.exists():
        raise SystemExit(f"header: kit library missing: {library}")

    section = corner["process"] + ("_mm" if mismatch else "")
    lines = section_lines(library, section)
    res, cap = corner.get("res"), corner.get("cap")
    if res:
        lines = swap_passives(lines, res, cap)

    out = [f"* corner {corner['name']}: {corner['process']}, {corner['vdd']} V, "
           f"{corner['temp']} C, passives {describe_passives(corner)}"]
    for line in lines:
        if line.startswith(".include "):
            path = folder / line.split(None, 1)[1].strip()
            if not path.exists():
                raise SystemExit(f"header: kit file missing: {path}")
            line = f".include {path}"
        out.append(line)
    out.append(f".option seed={seed or 1}")
    out.append(f".temp {corner['temp']}")
    out.append(f".param vdd={corner['vdd']}")
    return "\n".join(out) + "\n"


def describe_passives(corner):
    if corner.get("res"):
        return f"res {corner['res']} cap {corner['cap']}"
    return "nominal"


# ----------------------------------------------------------------------------
# Configuration entry and lists
# ----------------------------------------------------------------------------

def configuration_entry(corner):
    """The corner as a [[corner]] entry of a signoff configuration."""
    lines = ["", "[[corner]]"]
    for key in CONFIGURATION_KEYS:
        if key in corner:
            value = corner[key]
            text = f'"{value}"' if isinstance(value, str) else f"{value}"
            lines.append(f"{key:<7} = {text}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner", nargs="*")
    parser.add_argument("--mismatch-seed", type=int)
    parser.add_argument("--entry", action="store_true",
                        help="print each corner as a [[corner]] entry of a configuration")
    parser.add_argument("--crossings", action="store_true",
                        help="list the corners of the crossings table")
    parser.add_argument("--stage", action="store_true",
                        help="with --crossings, only those that run the stage")
    args = parser.parse_args(argv)

    table = all_corners()
    if args.crossings:
        names = [name for name, entry in corner_table(CROSSINGS).items()
                 if entry.get("stage") or not args.stage]
        if not names:
            raise SystemExit(f"header: no corner to list in {CROSSINGS}")
        print(" ".join(names))
        return

    if len(args.corner) != 1 and not args.entry:
        parser.error("give exactly one corner")
    for name in args.corner:
        if name not in table:
            raise SystemExit(f"header: unknown corner {name}; known: {', '.join(table)}")
    if args.entry:
        for name in args.corner:
            sys.stdout.write(configuration_entry(table[name]))
        return
    sys.stdout.write(header(table[args.corner[0]], args.mismatch_seed is not None,
                            args.mismatch_seed))


if __name__ == "__main__":
    main()
