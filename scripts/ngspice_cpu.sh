#!/bin/sh
# ----------------------------------------------------------------------------
# ngspice_cpu.sh  CPU time of the ngspice run that calls it
# ----------------------------------------------------------------------------
# A plain deck calls this through `shell` at its end, because ngspice's own
# rusage prints wall-clock time here. It walks up from its own process to the
# ngspice that started it and prints that process's user and system time.
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(awk '{print $4}' "/proc/$pid/stat")
  [ "$(cat "/proc/$pid/comm" 2>/dev/null)" = ngspice ] && break
done
if [ "$pid" -le 1 ]; then
  echo "ngspice_cpu: no ngspice process above this script" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "\ncpu_s = %.2f\n", ($14 + $15) / tick }' "/proc/$pid/stat"
