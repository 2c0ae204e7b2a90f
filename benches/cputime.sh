#!/bin/sh
# CPU time of the calling ngspice

pid=$PPID
ticks=$(getconf CLK_TCK)
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v ticks="$ticks" '{ printf "cpu_s = %.2f\n", ($14 + $15) / ticks }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cputime: no ngspice above this shell" >&2
exit 1
