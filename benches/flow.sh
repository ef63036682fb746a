#!/usr/bin/env bash
# ==============================================================================
# flow.sh
# Logic through the stock OpenROAD flow, routed and timed
# ==============================================================================
set -euo pipefail

root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
flow_work=$work/flow
logs=$flow_work/logs/asap7/lufrel_logic/base
reports=$flow_work/reports/asap7/lufrel_logic/base

fail() { echo "flow: $*" >&2; exit 1; }
[ -x "$bin/flow-report" ] || fail "$bin/flow-report is missing; run 'make build' first"
[ -f "$root/flow/run.sh" ] || fail "$root/flow/run.sh is missing"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

TIMEFORMAT='%R %U %S'
status=0
{ time FLOW_WORK=$flow_work bash "$root/flow/run.sh" > "$work/flow.log" 2>&1 || status=$?; } 2> "$work/time.txt"
[ "$status" = 0 ] || fail "the flow stopped with status $status; see $work/flow.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# A flow that stopped at the floorplan for want of the derate leaves the rows
# after it without figures, which fails them.

if [ -f "$flow_work/stopped.txt" ]; then
    [ -s "$flow_work/constraints.txt" ] || fail "the flow stopped and read no constraints; see $work/flow.log"
    cat "$flow_work/constraints.txt"
    echo "flow: $(cat "$flow_work/stopped.txt")" >&2
    exit 0
fi

# The derate is read from the SDC as the slow corner's session wrote it back,
# so it is the one the timer applied.

"$bin/flow-report" \
    --route-log   "$logs/5_2_route.log" \
    --slow        "$reports/6_corner_slow.slack" \
    --fast        "$reports/6_corner_fast.slack" \
    --slow-checks "$reports/6_corner_slow.checks" \
    --fast-checks "$reports/6_corner_fast.checks" \
    --sdc         "$reports/6_corner_slow.sdc" \
    --times       "$work/time.txt" > "$work/figures.txt" \
    || fail "the flow's reports could not be read"
cat "$work/figures.txt"
