#!/usr/bin/env python3
# ============================================================================
# header.py: model header for one corner of the lock
# ============================================================================
"""Print the ngspice model lines, temperature and vdd of a corner.

Design decks outside signoff include this header. The corners are read
from signoff/wurfold.limits.toml, and the kit's passive corner is swapped
in where the corner asks for one.
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wurfold.limits.toml"


def corner_table(path=LIMITS):
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def section_lines(library, name):
    text = library.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SystemExit(f"header: no section {name} in {library}")
    return [line for line in found[1].split("\n") if line.strip()]


def header(corner, mismatch=False, seed=None):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    folder = pdk / "libs.tech" / "combined"
    library = folder / "sky130.lib.spice"
    if not library.exists():
        raise SystemExit(f"header: kit library missing: {library}")

    section = corner["process"] + ("_mm" if mismatch else "")
    lines = section_lines(library, section)

    # passive corner swap
    res, cap = corner.get("res"), corner.get("cap")
    if res and cap:
        swapped = []
        for line in lines:
            line = line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            line = line.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            swapped.append(line)
        lines = swapped

    out = []
    for line in lines:
        if line.startswith(".include "):
            line = f".include {folder}/{line.split(None, 1)[1].strip()}"
        out.append(line)
    out.append(f".option seed={seed or 1}")
    out.append(f".temp {corner['temp']}")
    out.append(f".param vdd={corner['vdd']}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--mismatch-seed", type=int)
    args = parser.parse_args(argv)

    table = corner_table()
    if args.corner not in table:
        raise SystemExit(f"header: unknown corner {args.corner}; known: {', '.join(table)}")
    sys.stdout.write(header(table[args.corner], args.mismatch_seed is not None, args.mismatch_seed))


if __name__ == "__main__":
    main()
