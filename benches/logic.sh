#!/usr/bin/env bash
# ==============================================================================
# logic.sh
# Logic bench around the link model, with the reset test
# ==============================================================================
set -euo pipefail

root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
tables=${LOGIC_TABLES:-$root/tests/cases/model/transistor}
pulse_msb=${LOGIC_PULSE_MSB:-$tables/pulse_msb_far.txt}
pulse_lsb=${LOGIC_PULSE_LSB:-$tables/pulse_lsb_far.txt}
reset_test=$root/tests/logic/reset_test.sh

fail() { echo "logic: $*" >&2; exit 1; }
[ -x "$bin/lufrel-logic-bench" ] || fail "$bin/lufrel-logic-bench is missing; run 'make build' first"
[ -f "$reset_test" ] || fail "$reset_test is missing, so the reset test cannot run"
for file in "$tables"/blocks_tt.txt "$tables"/blocks_ss.txt "$tables"/blocks_ff.txt "$pulse_msb" "$pulse_lsb"; do
    [ -f "$file" ] || fail "$file is missing"
done

# ------------------------------------------------------------------------------
# Reset test on the RTL and the gate netlist
# ------------------------------------------------------------------------------

# The test exits 1 when it counts unknown outputs or a sequence that does not
# end, and then its figures stand.
TIMEFORMAT=%U
status=0
{ time bash "$reset_test" "$work/reset" > "$work/reset.log" 2>&1 || status=$?; } 2> "$work/cpu_reset.txt"
[ "$status" -le 1 ] || fail "the reset test did not run; see $work/reset.log"
reset_figures=$(grep -E '^reset_[a-z_]+ = [0-9]+$' "$work/reset.log" || true)
for name in unknowns unknowns_rtl unknowns_gate cases failures; do
    [ "$(printf '%s\n' "$reset_figures" | grep -c "^reset_$name = ")" = 1 ] \
        || fail "the reset test printed no single 'reset_$name = N' line; see $work/reset.log"
done
reset_figure() { printf '%s\n' "$reset_figures" | sed -n "s/^reset_$1 = //p"; }

# ------------------------------------------------------------------------------
# Cases around the model
# ------------------------------------------------------------------------------
# Calibration at tt, ss and ff with comparator offsets, comparator and
# reference faults, and the PRBS patterns fed back through the far end.

{ time "$bin/lufrel-logic-bench" --tables "$tables" --pulse-msb "$pulse_msb" --pulse-lsb "$pulse_lsb" \
    > "$work/cases.log" 2> "$work/cases.err"; } 2> "$work/cpu_cases.txt" \
    || fail "the logic cases did not run; see $work/cases.err"
case_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/cases.log")
case_count=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$work/cases.log")
[ -n "$case_failures" ] || fail "the logic cases printed no failure count; see $work/cases.log"
[ -n "$case_count" ] || fail "the logic cases printed no case count; see $work/cases.log"

# The reset test's sequence-end cases count with the cases around the model
grep -vE '^(failures|cases) = ' "$work/cases.log"
echo "$reset_figures"
echo "failures = $((case_failures + $(reset_figure failures)))"
echo "cases = $((case_count + $(reset_figure cases)))"
synthetic=0
for file in "$tables"/blocks_tt.txt "$tables"/blocks_ss.txt "$tables"/blocks_ff.txt "$pulse_msb" "$pulse_lsb"; do
    head -n 1 "$file" | grep -qE 'not a simulation|stand-in' && synthetic=1
done
echo "synthetic_tables = $synthetic"
echo "cpu_s = $(cat "$work/cpu_reset.txt" "$work/cpu_cases.txt" | awk '{ total += $1 } END { printf "%.2f", total }')"
