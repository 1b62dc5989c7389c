#!/usr/bin/env bash
# The controller through the stock OpenROAD flow on sky130_fd_sc_hd, then its slack at both library corners
# and the violations that the router and the antenna check reported.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
logs=$work/logs/sky130hd/sa_cal/base
rm -rf "$work"
mkdir -p "$work"

make -s -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES="${NUM_CORES:-1}" > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; exit 1; }

# slack, worst of the two corners
paths=$work/worst_paths.log
: > "$paths"
for lib in sky130_fd_sc_hd__ss_n40C_1v44.lib sky130_fd_sc_hd__ff_n40C_1v95.lib; do
    LIBERTY=$libs/$lib WORK_HOME=$work PATHS=$work/paths_$lib.txt openroad -no_splash -exit "$root/flow/slack.tcl" \
        > "$work/slack_$lib.log" 2>&1
    figures=$(grep -E '^(setup|hold|trim)_slack_ns = |^clock_to_output_(max|min)_ns = ' "$work/slack_$lib.log" || true)
    [ "$(grep -c . <<< "$figures")" -eq 5 ] || { cat "$work/slack_$lib.log"; exit 1; }
    echo "$figures"
    [ -s "$work/paths_$lib.txt" ] || { echo "no path report for $lib" >&2; exit 1; }
    { echo "Worst setup and hold paths at $lib, 5% derate"; cat "$work/paths_$lib.txt"; } >> "$paths"
done > "$work/slack.txt"
for figure in setup_slack_ns hold_slack_ns trim_slack_ns clock_to_output_min_ns; do
    grep "^$figure = " "$work/slack.txt" | awk -v name="$figure" '
        { value = $3 + 0; if (NR == 1 || value < worst) worst = value }
        END { if (NR != 2) exit 1; print name " = " worst }'
done
grep "^clock_to_output_max_ns = " "$work/slack.txt" | awk '
    { value = $3 + 0; if (NR == 1 || value > worst) worst = value }
    END { if (NR != 2) exit 1; print "clock_to_output_max_ns = " worst }'

# routing and antenna violations
drc=$work/reports/sky130hd/sa_cal/base/5_route_drc.rpt
[ -f "$drc" ] && [ -f "$logs/5_2_route.log" ] || { echo "missing route report"; exit 1; }
routing=$(grep -c 'violation type' "$drc" || true)
antenna=$(grep -oE 'Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+')
[ -n "$antenna" ] || { echo "no antenna check in the route log"; exit 1; }
echo "violations = $((routing + antenna))"

# The path reports go to the log as well, with any "=" taken out so that no line of theirs reads as a figure.
if [ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ]; then
    cp "$paths" "$SIGNOFF_DIR/worst_paths.log"
    paths=$SIGNOFF_DIR/worst_paths.log
fi
echo "worst paths: $paths"
tr '=' ':' < "$paths"
