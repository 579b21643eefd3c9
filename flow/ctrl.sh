#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

fail() {
    echo "ctrl.sh: FAIL: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null 2>&1 || fail "$tool is not on PATH"
done

work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
logs=$work/logs/ihp-sg13g2/ctrl/base
reports=$work/reports/ihp-sg13g2/ctrl/base

# synthesis to the final timing report
# The flow's GDS, DRC and LVS targets are not run. The flow's make must not
# join the job server of a make that called this script (make -j test): its
# floorplan steps then race and one misses a file that another writes.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$logs/6_report.log" > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "a flow step failed, see $work/flow.log"; }

# slack at both corners
slack_report=$reports/6_ctrl_slack.rpt
[ -s "$slack_report" ] || fail "missing $slack_report"
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
read_slack() {
    local line
    line=$(grep -E "^$1 $2 $number\$" "$slack_report")
    [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || fail "no single $2 slack at the $1 corner in $slack_report"
    echo "${line##* }"
}
setup=() hold=()
for corner in slow fast; do
    setup+=("$(read_slack "$corner" setup)") || exit 1
    hold+=("$(read_slack "$corner" hold)") || exit 1
done
grep -qE '^endpoints [1-9][0-9]*$' "$slack_report" || fail "no endpoints in $slack_report"
grep -qx 'untimed 0' "$slack_report" \
    || { grep '^untimed' "$slack_report" >&2; fail "endpoints without a timing check"; }

# A worst slack of 1e30 or so means that no path was timed.
worst() {
    printf '%s\n' "$@" | awk '
        { if ($1 > 1e6 || $1 < -1e6) bad = 1; if (NR == 1 || $1 < least) least = $1 }
        END { if (bad || NR == 0) exit 1; printf "%.4f\n", least }'
}
setup_slack=$(worst "${setup[@]}") || fail "setup slack out of range: ${setup[*]}"
hold_slack=$(worst "${hold[@]}") || fail "hold slack out of range: ${hold[*]}"
echo "setup slack, slow and fast: ${setup[*]} ns" >&2
echo "hold slack, slow and fast: ${hold[*]} ns" >&2

# violations after detailed routing
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "missing $route_log"
[ -f "$drc_report" ] || fail "missing $drc_report"
last=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$' "$route_log" | tail -n 1)
[ -n "$last" ] || fail "no violation count in $route_log"
logged=$(echo "$last" | sed -E 's/.*= ([0-9]+)\.$/\1/')
listed=$(grep -c '^violation type:' "$drc_report")
[ "$logged" = "$listed" ] || fail "the router counted $logged violations and $drc_report lists $listed"

# CPU time of this bench for the CI time table: the shell, then its children
echo "ctrl.sh: CPU times, user and system, of the shell and then of its children:" >&2
times >&2

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $logged"
