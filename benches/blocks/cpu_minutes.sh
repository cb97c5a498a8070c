#!/bin/sh
# ----------------------------------------------------------------------------
# cpu_minutes.sh    CPU minutes of the ngspice run that calls it
# ----------------------------------------------------------------------------
# A block deck calls this through its shell command, since ngspice's own
# rusage prints elapsed time only. It prints a figure line as signoff reads it.
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat")
    [ "$(cat "/proc/$pid/comm")" = ngspice ] && break
done
if [ "$pid" -le 1 ]; then
    echo "cpu_minutes.sh: no ngspice process above this shell" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_minutes = %.4g\n", ($14 + $15) / tick / 60}' "/proc/$pid/stat"
