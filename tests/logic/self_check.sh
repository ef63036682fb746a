#!/usr/bin/env bash
# ==============================================================================
# self_check.sh
# Icarus self-checks of the PRBS order and the sequencer
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d)}
group=${2:-all}
mkdir -p "$work"
case $group in
  all|calibration|tracking) ;;
  *) echo "self_check: unknown group '$group' (all, calibration or tracking)" >&2; exit 2 ;;
esac

# Tools
for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "self_check: $tool not found" >&2
    exit 2
  fi
done

sources=("$root"/rtl/*.sv)
if [ ! -e "${sources[0]}" ]; then
  echo "self_check: no sources in $root/rtl" >&2
  exit 2
fi

# One bench, its figures and its failure count
status=0
run_bench() {
  local bench=$1 failures_name=$2 plusarg=${3:-}
  local log=$work/$bench${plusarg:+_${plusarg#+}}.log
  iverilog -g2012 -o "$work/$bench.vvp" "${sources[@]}" "$root/tests/logic/$bench.sv" \
    2> >(grep -v 'sorry: constant selects' >&2)
  vvp -n "$work/$bench.vvp" $plusarg > "$log"
  grep '^FAIL ' "$log" >&2 || true
  local failures
  failures=$(sed -n "s/^$failures_name = \([0-9][0-9]*\)$/\1/p" "$log")
  if [ -z "$failures" ] || ! grep -q 'finish called' "$log"; then
    echo "self_check: $bench gave no $failures_name figure (log $log)" >&2
    exit 2
  fi
  grep -E '^[a-z_]+ = [0-9.]+$' "$log"
  if [ "$failures" -ne 0 ]; then
    status=1
  fi
}

# The sequencer's tracking pass runs apart, so that ctest runs it beside the rest
if [ "$group" != tracking ]; then
  run_bench prbs_bench prbs_failures
  run_bench sequencer_bench sequencer_failures
fi
if [ "$group" != calibration ]; then
  run_bench sequencer_bench sequencer_failures +tracking
fi
exit $status
