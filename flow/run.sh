#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    cal_sar through the sg13g2 OpenROAD flow
# ----------------------------------------------------------------------------
#
# usage: bash flow/run.sh [WORK]
#
# Runs the kit's stock OpenROAD flow for cal_sar into WORK (default
# build/flow under the project's root), times the routed design at the slow
# and fast corners with a 5 % derate, one corner to an openroad session,
# checks the final GDS with the kit's KLayout DRC deck, and ends with
#
#     violations = N        detailed-route DRC + antenna + KLayout DRC
#     setup_slack_ns = X    worst over both corners
#     hold_slack_ns = Y     worst over both corners
#     power_typ_uw = P      power at 50 MHz, typical Liberty
#
# on stdout; everything else goes to stderr and to logs in WORK. It exits
# non-zero when a step fails or a figure can't be read. A negative slack or a
# violation is a figure, not a failure: sign-off judges them.

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs with a long TMPDIR, or with TERM unset or dumb.
export TMPDIR=/tmp
export TERM=xterm

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/cal_sar/base
reports=$work/reports/ihp-sg13g2/cal_sar/base
checks=$work/checks
drc_runner=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

say() { echo "run.sh: $*" >&2; }
fail() { say "$*"; exit 1; }

start=$SECONDS

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Each run starts afresh; only the flow's own folders in WORK are removed.
mkdir -p "$work"
rm -rf "$work"/{results,logs,reports,objects} "$checks"
mkdir -p "$checks"

say "flow into $work"
# The flow runs in WORK, so that nothing it leaves in its current folder
# lands in the repository or under FLOW_HOME.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
say "flow done in $((SECONDS - start)) s"

for file in 6_final.odb 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow left no $results/$file"
done

# Detailed-route violations of the final route: one "violation type" entry
# each in the router's report, which it writes empty when the route is clean.
# The count must agree with the router's last pass in its log, so that a
# report in another form can't pass for a clean one.
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/ihp-sg13g2/cal_sar/base/5_2_route.log
[[ -f $drc_report ]] || fail "no detailed-route report $drc_report"
route_violations=$(grep -c '^violation type: ' "$drc_report" || true)
route_last=$(sed -nE 's/.*DRT-0199\] +Number of violations = ([0-9]+)\./\1/p' "$route_log" | tail -n 1)
[[ -n $route_last ]] || fail "no violation count of the router's last pass in $route_log"
[[ $route_last -eq $route_violations ]] ||
    fail "the router's report ($route_violations) and log ($route_last) disagree"

# ----------------------------------------------------------------------------
# Timing at the slow and fast corners, and antennas
# ----------------------------------------------------------------------------

# figure NAME FILE: the number printed as "NAME = number" in FILE.
figure() {
    local value
    value=$(sed -nE "s/^$1 = (-?[0-9.]+(e-?[0-9]+)?)\$/\1/p" "$2" | tail -n 1)
    [[ -n $value ]] || fail "no $1 in $2"
    echo "$value"
}

declare -A lib=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    [typ]=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
)
# Interconnect 11 % above nominal at the slow corner and below at the fast
# one (report.tcl).
declare -A rc_scale=([slow]=1.11 [fast]=0.89 [typ]=1.00)
declare -A setup hold power

# The typical corner gives the power alone, and its slack is not judged.
for corner in slow fast typ; do
    say "timing at the $corner corner"
    log=$checks/timing_$corner.log
    if ! CAL_SAR_CORNER=$corner \
         CAL_SAR_LIB=${lib[$corner]} \
         CAL_SAR_ODB=$results/6_final.odb \
         CAL_SAR_SDC=$root/flow/constraint.sdc \
         CAL_SAR_RCX=$platform/rcx_patterns.rules \
         CAL_SAR_RC_SCALE=${rc_scale[$corner]} \
         CAL_SAR_REPORTS=$checks \
         CAL_SAR_ANTENNA=$([[ $corner == slow ]] && echo 1 || echo 0) \
         openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
             > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing failed at the $corner corner, see $log"
    fi
    setup[$corner]=$(figure setup_slack "$log")
    hold[$corner]=$(figure hold_slack "$log")
    power[$corner]=$(figure power_uw "$log")
    say "$corner: setup slack ${setup[$corner]} ns, hold slack ${hold[$corner]} ns"
done
antenna_violations=$(figure antenna_nets "$checks/timing_slow.log")

# ----------------------------------------------------------------------------
# KLayout DRC of the final GDS
# ----------------------------------------------------------------------------

# The kit's deck with its antenna rules, on one thread: --mp=1 runs the
# decks one after another, and --density_thr=1 sets the thread count of each
# (by default, every processor). Density is left out: it is judged on the
# whole chip, and a block without metal fill misses it. With --mp=1 the
# runner ignores --run_dir and writes a dated folder in its current one, so
# it runs in a folder of its own. Its exit status is no verdict: the report
# and the verdict line are read instead.
drc_dir=$checks/klayout_drc
mkdir -p "$drc_dir"
say "KLayout DRC"
(cd "$drc_dir" && "${PYTHON_EXE:-python3}" "$drc_runner" --path="$results/6_final.gds" \
    --topcell=cal_sar --mp=1 --density_thr=1 --no_density --antenna) \
    > "$checks/klayout_drc.log" 2>&1 || true

if grep -q 'KLayout DRC Check Passed' "$checks/klayout_drc.log"; then
    verdict=clean
elif grep -q 'KLayout DRC Check Failed' "$checks/klayout_drc.log"; then
    verdict=violations
else
    tail -n 20 "$checks/klayout_drc.log" >&2
    fail "the KLayout DRC gave no verdict, see $checks/klayout_drc.log"
fi

mapfile -t databases < <(find "$drc_dir" -name '*.lyrdb')
[[ ${#databases[@]} -eq 1 ]] ||
    fail "expected one KLayout DRC report in $drc_dir, found ${#databases[@]}"
klayout_violations=$("${PYTHON_EXE:-python3}" - "${databases[0]}" <<'PYTHON'
import sys
import xml.etree.ElementTree as tree
items = tree.parse(sys.argv[1]).getroot().find("items")
if items is None:
    sys.exit("no items in " + sys.argv[1])
print(len(items.findall("item")))
PYTHON
) || fail "can't read ${databases[0]}"

if [[ $verdict == clean && $klayout_violations -ne 0 ]] ||
   [[ $verdict == violations && $klayout_violations -eq 0 ]]; then
    fail "the KLayout DRC verdict ($verdict) and its report ($klayout_violations) disagree"
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

say "violations: $route_violations detailed route, $antenna_violations antenna, $klayout_violations KLayout DRC"

# worst NAME: the smaller figure of the two corners, and the corner it is from.
worst() {
    local -n values=$1
    if awk -v a="${values[slow]}" -v b="${values[fast]}" 'BEGIN { exit !(a <= b) }'; then
        echo "${values[slow]} slow"
    else
        echo "${values[fast]} fast"
    fi
}
read -r setup_worst setup_corner < <(worst setup)
read -r hold_worst hold_corner < <(worst hold)
say "worst setup slack at the $setup_corner corner, worst hold slack at the $hold_corner corner"
say "done in $((SECONDS - start)) s"

echo "violations = $((route_violations + antenna_violations + klayout_violations))"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "power_typ_uw = ${power[typ]}"
