#!/bin/sh
# Prints "cpu_s = N": the CPU seconds (user and system) used so far by the ngspice session that
# runs this script through its shell command. ngspice's own rusage gives wall time only.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(cut -d ')' -f 2 /proc/"$pid"/stat | cut -d ' ' -f 3)
done
[ "$pid" -gt 1 ] || { echo "cpu_seconds: no ngspice above this shell" >&2; exit 1; }
printf "\n"
ticks=$(getconf CLK_TCK)
cut -d ')' -f 2 /proc/"$pid"/stat | awk -v ticks="$ticks" '{printf "cpu_s = %.1f\n", ($12 + $13) / ticks}'
