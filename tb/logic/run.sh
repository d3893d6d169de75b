#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    logic testbenches of cal_sar under Icarus
# ----------------------------------------------------------------------------

# Usage: bash tb/logic/run.sh [WORK]   (default build/logic)

set -u -o pipefail

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# Folders
work=${1:-build/logic}
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd) || fail "cannot enter $work"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd) || fail "cannot find the project root"
cd "$root" || fail "cannot enter $root"

# Model corners
shopt -s nullglob
params=(results/model/*.params)
shopt -u nullglob
[ ${#params[@]} -gt 0 ] || fail "no model parameter file in results/model/*.params"

list="$work/corners.list"
: > "$list" || fail "cannot write $list"
for file in "${params[@]}"; do
    echo "$(basename "$file" .params) $root/$file" >> "$list"
done

# Compile and run
total=0

run_bench() {
    local bench=$1
    shift
    local log="$work/$bench.log"
    iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" "$@" > "$work/$bench.compile.log" 2>&1 \
        || { cat "$work/$bench.compile.log" >&2; fail "$bench does not compile"; }
    vvp -n "$work/$bench.vvp" +corners="$list" > "$log" 2>&1
    local status=$?
    cat "$log"
    [ $status -eq 0 ] || fail "$bench stopped with exit status $status"

    # The count is taken from the last line of the bench, so a bench that
    # stops early counts as a failure of the run, never as zero.
    local count
    count=$(grep -v '\$finish called' "$log" | tail -n 1 | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
    [ -n "$count" ] || fail "$bench printed no failures line"
    total=$((total + count))
}

run_bench cal_sar_tb tb/logic/cal_sar_tb.sv model/dt_model.sv rtl/cal_sar.sv
run_bench reset_tb tb/logic/reset_tb.sv rtl/cal_sar.sv

echo "failures = $total"
