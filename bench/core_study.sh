#!/bin/sh
set -eu

if [ $# -ne 2 ]; then
    echo "usage: core_study.sh CORNER RUN_FOLDER" >&2
    exit 2
fi
corner=$1
run_folder=$2
bench_folder=$(cd "$(dirname "$0")" && pwd)
netlist_folder=$(cd "$bench_folder/../netlist" && pwd)

case $corner in
    tt|ss|ff|sf|fs) ;;
    *) echo "core_study.sh: unknown corner $corner" >&2; exit 2 ;;
esac
if [ -z "${PDK_ROOT:-}" ]; then
    echo "core_study.sh: PDK_ROOT is not set" >&2
    exit 2
fi

# RUN FOLDER
mkdir -p "$run_folder"
cd "$run_folder"
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n' "$PDK_ROOT" "$corner" > models.lib
printf '.include "%s/%s.spice"\n' "$netlist_folder" sqc "$netlist_folder" sq > cells.spice
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit

# SIMULATION
status=0
OMP_NUM_THREADS=1 ngspice -b "$bench_folder/core_study.sp" > core_study.log 2>&1 || status=$?

# CHECKS
# As in scaling.sh, the log is searched too: ngspice goes on after a failed
# meas or let and still exits 0.
if [ $status -ne 0 ] || grep -q -i -E 'error|failed|not available' core_study.log; then
    grep -i -E 'error|failed|not available|core_study.sp:' core_study.log | head -n 20 >&2 || true
    echo "core_study.sh: ngspice run failed at $corner, log in $run_folder/core_study.log" >&2
    exit 1
fi

figures="vddl_v gain_sign fs_ua feedthrough_pct linearity_pct vddl_current_ua"
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
for name in $figures; do
    if [ "$(grep -c -E "^$name = $number\$" core_study.log)" -ne 1 ]; then
        echo "core_study.sh: $name missing or not a number at $corner" >&2
        exit 1
    fi
done

# FIGURES
echo "corner = $corner"
grep -E "^($(echo $figures | tr ' ' '|')) = " core_study.log
