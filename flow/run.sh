#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${SIGNOFF_DIR:-/tmp/ormvel_flow}"
work="$run/orfs"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "$@")
}

# TOOLS
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME (${FLOW_HOME:-unset})"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done

# WORK FOLDER
# Stale results would let make skip steps, so the folder starts empty.
rm -rf "$work"
mkdir -p "$work"

# TRACKS
cat > "$work/tracks.tcl" << 'TRACKS'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TRACKS

# FLOW
if ! orfs > "$run/flow.log" 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    fail "the flow stopped, see $run/flow.log"
fi
results="$work/results/ihp-sg13g2/ormvel_ctrl/base"
logs="$work/logs/ihp-sg13g2/ormvel_ctrl/base"

# ROUTE VIOLATIONS
# The detailed router prints its count after every pass, and the last one is final.
route_log="$logs/5_2_route.log"
violations="$(python3 "$root/flow/log_figure.py" --last --integer "$route_log" "Number of violations")" \
    || fail "no violation count read from $route_log"
echo "route_violations = $violations"

# SLACK
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    liberty="$(orfs "print-$variable" | sed -n "s/^$variable: *//p")"
    [ -f "$liberty" ] || fail "no $corner Liberty file ($liberty)"
    log="$run/slack_$corner.log"
    if ! SLACK_RESULTS="$results" SLACK_LIBERTY="$liberty" SLACK_SDC="$root/flow/constraint.sdc" \
        SLACK_REPORT="$run/slack_$corner.rpt" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "the slack report stopped at the $corner corner, see $log"
    fi
    setup="$(python3 "$root/flow/log_figure.py" "$log" setup_slack_ns)" || fail "no setup slack read from $log"
    hold="$(python3 "$root/flow/log_figure.py" "$log" hold_slack_ns)" || fail "no hold slack read from $log"
    awk -v corner="$corner" -v setup="$setup" -v hold="$hold" \
        'BEGIN { printf "slack_%s_ns = %.4f\n", corner, (setup < hold ? setup : hold) }'
done
