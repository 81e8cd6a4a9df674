#!/usr/bin/env bash
# Dither controller through the OpenROAD flow

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    run="$SIGNOFF_DIR/flow"
else
    run="$root/build/flow"
fi
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
platform="$flow_home/platforms/ihp-sg13g2"
results="$run/results/ihp-sg13g2/ctrl/base"
reports="$run/reports/ihp-sg13g2/ctrl/base"
logs="$run/logs/ihp-sg13g2/ctrl/base"
start=$(date +%s)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the flow
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in $flow_home"
for lib in slow_1p08V_125C fast_1p32V_m40C; do
    [ -f "$platform/lib/sg13g2_stdcell_$lib.lib" ] || fail "no $lib Liberty in $platform"
done

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"
echo "flow: run folder $run" >&2

# Run one stage of the stock flow
# Make's variables and PYTHON_EXE are cleared so that a call from the project's make passes
# nothing down, and TMPDIR is kept short because yosys-abc can hang on a long one.
stage() {
    local target="$1"
    echo "flow: $target" >&2
    if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u PYTHON_EXE TMPDIR=/tmp \
        FLOW_HOME="$flow_home" make -C "$run" -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" "$target" >> "$run/flow.log" 2>&1; then
        tail -n 30 "$run/flow.log" >&2
        fail "$target failed, see $run/flow.log"
    fi
}

# Run synthesis through to the final report
for target in synth floorplan place cts route finish; do
    stage "$target"
done

# Demand the routed block and its parasitics
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Count the detailed router's final violations
# The report lists one 'violation type' entry for each violation and is empty when there is
# none, so the count is checked against the router's own metric.
drc_report="$reports/5_route_drc.rpt"
[ -f "$drc_report" ] || fail "no detailed route report $drc_report"
violations=$(grep -c '^violation type' "$drc_report" || true)
metric=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ "$metric" =~ ^[0-9]+$ ]] || fail "unreadable violation count '$metric'"
[ "$violations" -eq "$metric" ] ||
    fail "the route report lists $violations violations and the router counted $metric"

# Time the routed block at each corner, one Liberty at a time
declare -A slack
for corner in slow fast; do
    echo "flow: timing at the $corner corner" >&2
    case "$corner" in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    report="$run/sta_$corner.rpt"
    if ! STA_LIBERTY="$liberty" STA_RESULTS="$results" STA_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$report" 2>&1; then
        tail -n 20 "$report" >&2
        fail "timing at the $corner corner failed, see $report"
    fi
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack_ns = \(-\?[0-9][0-9.]*\)$/\1/p" "$report")
        [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] ||
            fail "no single $check slack in $report"
        slack[${check}_$corner]="$value"
    done
done

echo "flow: finished in $(( $(date +%s) - start )) s" >&2

echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
