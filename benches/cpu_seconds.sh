#!/bin/sh
# CPU seconds of the ngspice run above this shell, written to the file named first
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk '{printf "%.2f\n", ($14 + $15) / 100}' /proc/$pid/stat > "$1"
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
echo "no ngspice above $$" >&2
exit 1
