#!/usr/bin/env python3
# ============================================================================
# flow.py: stock OpenROAD flow of the stage code, with figures
# ============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        fail(f"${name} is not set to a folder")
    return Path(value)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

def run_flow(work, target):
    flow_home = environment_path("FLOW_HOME")
    environment_path("PDK_ROOT")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", "NUM_CORES=2"]
    if target:
        command.append(target)
    log = work / f"make_{target or 'all'}.log"
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"the flow stopped with status {status}, see {log}")
    return work / "results" / "sky130hd" / "stage_code" / "base"


def synthesised_netlist(work):
    netlist = run_flow(work, "synth") / "1_2_yosys.v"
    if not netlist.is_file():
        fail(f"synthesis left no netlist at {netlist}")
    return netlist


# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------

def corner_report(work, results, corner):
    liberty = environment_path("PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    report = work / f"sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=str(liberty),
                       STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(results / "6_final.sdc"), STA_REPORT=str(report))
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"timing at the {corner} corner stopped with status {status}, see {log}")
    for line in read(log).splitlines():
        if line.startswith(("Error", "[ERROR")):
            fail(f"timing at the {corner} corner: {line}")
    return read(report)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def work_folder():
    """The run folder from --work or $SIGNOFF_DIR, never in the source tree outside build/."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if arguments.work is None:
        fail("no run folder: give --work or set $SIGNOFF_DIR")
    work = arguments.work.resolve()
    if work == ROOT or ROOT in work.parents and work.parts[len(ROOT.parts)] != "build":
        fail(f"{work} lies in the source tree, outside build/")
    return work


def main():
    work = work_folder()
    results = run_flow(work, "")
    logs = work / "logs" / "sky130hd" / "stage_code" / "base"
    flow_reports = work / "reports" / "sky130hd" / "stage_code" / "base"
    try:
        figures = {"route_violations": reports.route_violations(
            read(logs / "5_2_route.log"), read(flow_reports / "5_route_drc.rpt"))}
        for corner in ("slow", "fast"):
            setup, hold = reports.corner_slacks(corner_report(work, results, corner), corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except reports.ReportError as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
