# ============================================================================
# reports.py: figures from the flow's route log and timing reports
# ============================================================================

import math
import re

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: slack {text} is not finite, so a path is unconstrained")
    return value


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its last count.

    The DRC report that the router writes must list the same number."""
    counts = []
    for line in route_log.splitlines():
        match = ROUTE_LINE.search(line)
        if match:
            text = match.group(1)
            if not text.isdigit():
                raise ReportError(f"route log: garbled violation count {line.strip()!r}")
            counts.append(int(text))
    if not counts:
        raise ReportError("route log: no violation count from the detailed router")
    listed = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if listed != counts[-1]:
        raise ReportError(f"route DRC report lists {listed} violations, the log {counts[-1]}")
    return counts[-1]


# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------

def corner_slacks(report, corner):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    lines = report.splitlines()
    if not lines or lines[0].split()[:2] != ["corner", corner]:
        raise ReportError(f"timing report: not the report of corner {corner}")
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ReportError("timing report: no check_setup section") from None
    problems = [line for line in lines[begin + 1:end] if line.strip()]
    if problems:
        raise ReportError(f"timing report: check_setup found {problems[0].strip()!r}")

    slacks = {"max": [], "min": []}
    worst_lines = {"max": 0, "min": 0}
    path_type = None
    for line in lines[end + 1:]:
        match = WORST_LINE.match(line)
        if match:
            kind = match.group(1)
            worst_lines[kind] += 1
            slacks[kind].append(number(match.group(2), f"worst slack {kind}"))
            continue
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = PATH_SLACK.match(line)
        if match:
            if path_type is None:
                raise ReportError(f"timing report: slack outside a path: {line.strip()!r}")
            slacks[path_type].append(number(match.group(1), f"{path_type} path"))
            path_type = None
        elif "slack" in line and not line.startswith("worst"):
            raise ReportError(f"timing report: unread slack line {line.strip()!r}")

    for kind in ("max", "min"):
        if worst_lines[kind] != 1:
            raise ReportError(f"timing report: {worst_lines[kind]} worst slack {kind} lines, not 1")
        if len(slacks[kind]) < 2:
            raise ReportError(f"timing report: no {kind} path reported")
    return min(slacks["max"]), min(slacks["min"])
