#!/usr/bin/env bash
# ==========================================================================
#  run.sh -- runs the review decks, one thread each
# ==========================================================================
# usage: bench/review/run.sh [DECK ...]
# Each deck runs in build/review/NAME with its log there. Figures go to
# build/review/figures.txt as "deck: name = value".

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/review
jobs_max=3

decks=(
    case1_dfd_long_eval
    case3_dfd_prehigh
    case4_ccd_mirror
    case5_fd_hold_tt_025C_1v80
    case5_fd_hold_ff_n40C_1v95
    case5_fd_hold_ff_100C_1v95
    case5_fd_hold_tt_110C_1v80
    xcheck_case1_x_long_step
    xcheck_tp_fine_step
    xcheck_case3_prehigh_tran
    xcheck_case4_mirror_dcsweep
    xcheck_case5_leak_tt_025C_1v80
    xcheck_case5_leak_ff_100C_1v95
)
if [ $# -gt 0 ]; then
    decks=("$@")
fi

run_deck() {
    local name=$1
    local dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    echo "set num_threads=1" > "$dir/.spiceinit"
    local start=$(date +%s)
    (cd "$dir" && OMP_NUM_THREADS=1 ngspice -b "$here/$name.spice" > log 2>&1)
    echo $? > "$dir/rc"
    echo $(( $(date +%s) - start )) > "$dir/seconds"
}

# at most three ngspice processes at once
mkdir -p "$out"
for name in "${decks[@]}"; do
    if [ ! -f "$here/$name.spice" ]; then
        echo "run.sh: no deck $name" >&2
        exit 1
    fi
    while [ "$(jobs -rp | wc -l)" -ge $jobs_max ]; do
        wait -n
    done
    run_deck "$name" &
done
wait

# A failed measure of a cell that never switches is a result, not an
# error, so only those measure messages are let through.
status=0
: > "$out/figures.txt"
for name in "${decks[@]}"; do
    log=$out/$name/log
    if [ "$(cat "$out/$name/rc")" != 0 ]; then
        echo "run.sh: $name: ngspice failed, see $log" >&2
        status=1
    fi
    if grep -i "error" "$log" | grep -v "measure .* out of interval" | grep -q .; then
        echo "run.sh: $name: errors in $log" >&2
        status=1
    fi
    grep -E '^[a-z][a-z0-9_]* = ' "$log" | sed "s/^/$name: /" >> "$out/figures.txt"
    echo "$name: wall_s = $(cat "$out/$name/seconds")" >> "$out/figures.txt"
done

cat "$out/figures.txt"
exit $status
