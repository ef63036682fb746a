#!/usr/bin/env bash
# ==============================================================================
# run.sh
# Stock OpenROAD flow of the Lufrel logic
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
bin=${LUFREL_BIN:-$root/build/bin}
work=${FLOW_WORK:-$root/build/flow}
sdc=${FLOW_SDC:-$root/flow/lufrel_logic.sdc}

# Cores as sign-off gives them to the bench, in NUM_CORES or else
# OMP_NUM_THREADS; a run by hand takes the machine unless FLOW_CORES is set.
cores=${FLOW_CORES:-${NUM_CORES:-${OMP_NUM_THREADS:-$(getconf _NPROCESSORS_ONLN)}}}

fail() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -f "$sdc" ] || fail "$sdc is missing"
[ -x "$bin/flow-report" ] || fail "$bin/flow-report is missing; run 'make build' first"
[[ "$cores" =~ ^[1-9][0-9]*$ ]] || fail "core count '$cores' is not a whole number"

flow() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        LUFREL_ROOT="$root" LUFREL_SDC="$sdc" NUM_CORES="$cores" "$@"
}

# ------------------------------------------------------------------------------
# RTL to routed layout
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
flow floorplan

# The flow stops at the floorplan when the constraints, as the timer wrote
# them back, carry less than the 5 % derate that the logic is timed with:
# slack on them would not be the part's, and routing takes most of the
# flow's time. flow.sh then prints the derate alone.
derate=$("$bin/flow-report" --constraints "$work/results/asap7/lufrel_logic/base/2_floorplan.sdc") \
    || fail "the floorplan's constraints could not be read"
echo "$derate" > "$work/constraints.txt"
if awk -v line="$derate" 'BEGIN { split(line, word, " "); exit !(word[1] == "derate_pct" && word[3] + 0 < 5) }'; then
    echo "the constraints carry $derate, under 5 %, so the flow stopped at the floorplan" | tee "$work/stopped.txt" >&2
    exit 0
fi

flow finish

# ------------------------------------------------------------------------------
# Timing with one corner loaded
# ------------------------------------------------------------------------------

# Both corners share one session in the flow, where a clock's latency can
# mix them. Each corner is reported again alone, on the final parasitics.
cat > "$work/corner.tcl" <<'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
report_metrics 6 "corner $::env(CORNERS)" false false

set name $::env(REPORTS_DIR)/6_corner_$::env(CORNERS)
sta::redirect_file_begin $name.slack
report_units
report_worst_slack -max
report_worst_slack -min
sta::redirect_file_end
write_sdc $name.sdc

# Checks beside the router's count, each printed even when zero. The fanout
# count crashes OpenROAD unless the fanout limit was looked up first.
if {[sta::max_fanout_check_limit] >= 1e30} {
    error "no fanout limit is set, so the fanout check has nothing to check"
}
set antenna     [check_antennas]
set slew        [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout      [sta::max_fanout_violation_count]

set checks [open $name.checks w]
puts $checks "antenna violating nets $antenna"
puts $checks "max slew violations $slew"
puts $checks "max capacitance violations $capacitance"
puts $checks "max fanout violations $fanout"
puts $checks "check_setup -unconstrained_endpoints"
close $checks
check_setup -verbose -unconstrained_endpoints >> $name.checks
TCL

for corner in slow fast; do
    flow run RUN_SCRIPT="$work/corner.tcl" RUN_LOG_NAME_STEM="6_corner_$corner" CORNERS="$corner" > /dev/null
done
