#!/bin/sh
# ============================================================================
# ngspice_cpu.sh: CPU seconds of the calling ngspice
# ============================================================================

pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
    echo "ngspice_cpu_seconds $(ps -o times= -p "$pid" | tr -d ' ')"
    exit 0
  fi
  pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "ngspice_cpu_seconds unknown"
exit 1
