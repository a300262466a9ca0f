#!/usr/bin/env python3
# ============================================================================
# cpu_times.py: ngspice CPU time of each bench in a sign-off run
# ============================================================================

import sys
from collections import defaultdict
from pathlib import Path

MARK = "ngspice_cpu_seconds"


class RecordError(Exception):
    pass


def bench_of(log, root):
    """The bench folder sits right under 'spec'; faults keep their own tree."""
    parts = log.relative_to(root).parts
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        if index + 1 < len(parts) - 1:
            prefix = "/".join(parts[:index])
            bench = parts[index + 1]
            return f"{prefix}: {bench}" if prefix else bench
    return "/".join(parts[:-1])


def cpu_seconds(log):
    """CPU seconds of one run, or None when the run stopped before its end."""
    values = []
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0] == MARK:
            if len(fields) != 2 or not fields[1].isdigit():
                raise RecordError(f"{log}: unparsed line {line!r}")
            values.append(int(fields[1]))
    return max(values) if values else None


def is_simulation(log):
    """A run log is ngspice's when the command beside it runs ngspice."""
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise RecordError(f"{log}: no command file beside it")
    return "ngspice" in command.read_text().split("&&")[-1]


def collect(root):
    root = Path(root)
    logs = sorted(root.rglob("run.log")) if root.is_dir() else []
    logs = [log for log in logs if is_simulation(log)]
    if not logs:
        raise RecordError(f"no ngspice run logs under {root}")
    table = defaultdict(list)
    for log in logs:
        table[bench_of(log, root)].append(cpu_seconds(log))
    return table


def report(table):
    print(f"{'bench':<40} {'runs':>5} {'cpu_s':>8} {'max_s':>6}  unrecorded")
    for bench, values in sorted(table.items()):
        known = [value for value in values if value is not None]
        missing = len(values) - len(known)
        print(f"{bench:<40} {len(values):>5} {sum(known):>8} "
              f"{max(known, default=0):>6}  {missing if missing else ''}")
    total = sum(value for values in table.values() for value in values if value)
    print(f"{'total':<40} {sum(len(v) for v in table.values()):>5} {total:>8}")
    unrecorded = sum(value is None for values in table.values() for value in values)
    if unrecorded:
        print(f"{unrecorded} runs stopped before recording their CPU time")


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    try:
        report(collect(root))
    except RecordError as error:
        print(f"cpu_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
