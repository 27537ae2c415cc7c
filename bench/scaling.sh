#!/bin/sh
set -eu

if [ $# -ne 2 ]; then
    echo "usage: scaling.sh CORNER RUN_FOLDER" >&2
    exit 2
fi
corner=$1
run_folder=$2
bench_folder=$(cd "$(dirname "$0")" && pwd)

case $corner in
    tt|ss|ff|sf|fs) ;;
    *) echo "scaling.sh: unknown corner $corner" >&2; exit 2 ;;
esac
if [ -z "${PDK_ROOT:-}" ]; then
    echo "scaling.sh: PDK_ROOT is not set" >&2
    exit 2
fi

# RUN FOLDER
mkdir -p "$run_folder"
cd "$run_folder"
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n' "$PDK_ROOT" "$corner" > models.lib

# ngspice reads .spiceinit from the folder it runs in, before the deck.
cat > .spiceinit <<'EOF'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
EOF

# SIMULATION
status=0
OMP_NUM_THREADS=1 ngspice -b "$bench_folder/scaling.sp" > scaling.log 2>&1 || status=$?

# CHECKS
# ngspice goes on after a failed .meas or let and still exits 0, so its log is
# searched for errors as well.
if [ $status -ne 0 ] || grep -q -i -E 'error|failed|not available' scaling.log; then
    grep -i -E 'error|failed|not available|scaling.sp:' scaling.log | head -n 20 >&2 || true
    echo "scaling.sh: ngspice run failed at $corner, log in $run_folder/scaling.log" >&2
    exit 1
fi

figures="vddl_v iq_full_ua iq_half_ua odd_full_10u_na odd_full_20u_na odd_half_10u_na
s_full_10u_ua s_full_10u_square_law_ua
plan_fs_ua plan_feedthrough_pct plan_linearity_pct
plan_mirror_sum_feedthrough_pct plan_mirror_x_feedthrough_pct
fix_fs_ua fix_feedthrough_pct fix_linearity_pct
fix_mirror_sum_feedthrough_pct fix_mirror_x_feedthrough_pct"
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
for name in $figures; do
    if [ "$(grep -c -E "^$name = $number\$" scaling.log)" -ne 1 ]; then
        echo "scaling.sh: $name missing or not a number at $corner" >&2
        exit 1
    fi
done

# FIGURES
echo "corner = $corner"
for name in $figures; do
    grep -E "^$name = " scaling.log
done
