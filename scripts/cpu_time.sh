#!/bin/sh
# CPU time of the calling simulator run

# Find the ngspice process above this shell
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time: no ngspice process above this shell" >&2
    exit 1
fi

# Print its user and system time so far
awk -v ticks="$(getconf CLK_TCK)" '{ printf "\nngspice_cpu_s = %.2f\n", ($14 + $15) / ticks }' /proc/$pid/stat
