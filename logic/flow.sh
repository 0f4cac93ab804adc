#!/usr/bin/env bash
# Stock OpenROAD flow on calib.sv, then OpenSTA at the slow and fast corners with a 5% derate.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)/orfs
config=$root/logic/flow/config.mk

for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold ORFS" >&2; exit 1; }

# flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow failed" >&2
    exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/calib/base
logs=$work/logs/sky130hd/calib/base
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || { echo "missing flow result: $file" >&2; exit 1; }
done

# routing violations: DRC left by the detailed router, and nets that break the antenna rule
route=$logs/5_2_route.json
last() { sed -n "s/.*\"$1\": *\([0-9][0-9]*\).*/\1/p" "$route" | tail -1; }
drc=$(last detailedroute__route__drc_errors)
antenna=$(last detailedroute__antenna__violating__nets)
[ -n "$drc" ] && [ -n "$antenna" ] || { echo "no violation counts in $route" >&2; exit 1; }
violations=$(( drc + antenna ))

# slack at each corner
slow=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" print-SLOW_LIB_FILES | sed -n "s/^SLOW_LIB_FILES: //p")
fast=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" print-FAST_LIB_FILES | sed -n "s/^FAST_LIB_FILES: //p")
declare -A slack
for corner in slow fast; do
    liberty=${!corner}
    [ -f "$liberty" ] || { echo "no Liberty for the $corner corner: $liberty" >&2; exit 1; }
    report=$work/sta_$corner.log
    RESULTS=$results LIBERTY=$liberty openroad -no_init -no_splash -exit "$root/logic/flow/sta.tcl" > "$report" 2>&1 \
        || { tail -20 "$report" >&2; echo "timing at the $corner corner failed" >&2; exit 1; }
    for side in setup hold; do
        value=$(sed -n "s/^${side}_slack_ns = \([-0-9.eE+]*\)$/\1/p" "$report")
        [ -n "$value" ] || { echo "no $side slack at the $corner corner" >&2; exit 1; }
        slack[${side}_$corner]=$value
    done
done

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
