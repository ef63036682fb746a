#!/usr/bin/env bash
# ==============================================================================
# reset_test.sh
# Icarus reset test of the logic
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"

# Tools
for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "reset_test: $tool not found" >&2
    exit 2
  fi
done

# Build and run
sources=("$root"/rtl/*.sv)
if [ ! -e "${sources[0]}" ]; then
  echo "reset_test: no sources in $root/rtl" >&2
  exit 2
fi
iverilog -g2012 -o "$work/reset.vvp" "${sources[@]}" "$root/tests/logic/reset_bench.sv" \
  2> >(grep -v 'sorry: constant selects' >&2)
vvp -n "$work/reset.vvp" > "$work/reset.log"

# Figure
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$unknowns" ] || ! grep -q 'finish called' "$work/reset.log"; then
  echo "reset_test: no reset_unknowns figure in $work/reset.log" >&2
  exit 2
fi
grep -E '^reset_(outputs|samples) = ' "$work/reset.log"
echo "reset_unknowns = $unknowns"
if [ "$unknowns" -ne 0 ]; then
  echo "reset_test: $unknowns unknown output bits after reset" >&2
  exit 1
fi
