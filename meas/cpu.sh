#!/bin/sh
# CPU time of the ngspice process that runs this through its shell command,
# printed as "cpu_seconds N" for doc/cputime.tcl

tick=$(getconf CLK_TCK)
pid=$PPID
while [ "$pid" -gt 1 ]; do
    stat=$(cat /proc/$pid/stat) || exit 1
    comm=${stat#*(}
    comm=${comm%%)*}
    set -- ${stat##*) }
    if [ "$comm" = ngspice ]; then
        echo "$tick ${12} ${13}" | awk '{printf "cpu_seconds %.2f\n", ($2 + $3) / $1}'
        exit 0
    fi
    pid=$2
done
echo "error: no ngspice process above meas/cpu.sh"
exit 1
