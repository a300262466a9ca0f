#!/usr/bin/env python3
# ============================================================================
# logic.py: logic testbench and reset tests of the stage code
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

SOURCES = [ROOT / "tb" / "stage_code_tb.sv", ROOT / "model" / "wurfold_stage.sv",
           ROOT / "rtl" / "stage_code.sv"]
RESET_BENCH = ROOT / "tb" / "stage_code_reset_tb.sv"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TIMEOUT = 900


class FigureError(ValueError):
    pass


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Count lines
# ----------------------------------------------------------------------------

def read_count(text, name):
    """The one count that a testbench prints as 'name = N'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise FigureError(f"{len(values)} lines of {name}, not 1")
    if not values[0].isdigit():
        raise FigureError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def run(command, folder, log_name):
    log = folder / log_name
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        fail(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {TIMEOUT} s, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} stopped with status {result.returncode}, see {log}")
    return result.stdout


def bench_failures(work):
    folder = work / "verilator"
    folder.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "2",
         "-Mdir", folder / "obj", "--top-module", "stage_code_tb", *SOURCES],
        folder, "build.log")
    return run([folder / "obj" / "Vstage_code_tb"], folder, "simulation.log")


def reset_unknowns(work, name, sources, defines=()):
    folder = work / f"reset_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", *defines, "-s", "stage_code_reset_tb", "-o", folder / "reset.vvp",
         RESET_BENCH, *sources], folder, "build.log")
    return run(["vvp", "-n", folder / "reset.vvp"], folder, "simulation.log")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = flow.work_folder()

    bench_text = bench_failures(work)
    rtl_text = reset_unknowns(work, "rtl", [ROOT / "rtl" / "stage_code.sv"])

    # The synthesised netlist runs on the kit's own cell models.
    netlist = flow.synthesised_netlist(work / "flow")
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    gate_text = reset_unknowns(work, "netlist",
                               [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist],
                               ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])

    try:
        failures = read_count(bench_text, "bench_failures")
        rtl = read_count(rtl_text, "reset_unknowns")
        gate = read_count(gate_text, "reset_unknowns")
    except FigureError as error:
        fail(str(error))

    for line in (bench_text + rtl_text + gate_text).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"reset unknowns: {rtl} in the RTL, {gate} in the synthesised netlist")
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {rtl + gate}")


if __name__ == "__main__":
    main()
