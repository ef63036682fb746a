#!/usr/bin/env bash
# ==============================================================================
# reset_test.sh
# Reset test of the logic on the RTL and gate netlist
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"

fail() { echo "reset_test: $*" >&2; exit 2; }

# Tools
for tool in iverilog vvp yosys yosys-config; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
cells=$(yosys-config --datdir)
for file in "$cells/simcells.v" "$cells/simlib.v"; do
  [ -f "$file" ] || fail "$file is missing"
done

sources=("$root"/rtl/*.sv)
[ -e "${sources[0]}" ] || fail "no sources in $root/rtl"

# Gate netlist
# Yosys's generic cells keep every flop's reset as it is written, so a flop
# without one starts unknown in the gate simulation, where Icarus running the
# RTL may hide it behind a case default.
yosys -q -l "$work/synth.log" -p "read_slang ${sources[*]} --top lufrel_logic; synth -top lufrel_logic; \
    write_verilog -noexpr -noattr $work/gate.v" > /dev/null 2>&1 \
  || fail "synthesis of lufrel_logic failed; see $work/synth.log"
grep -q '^module lufrel_logic' "$work/gate.v" || fail "no lufrel_logic in $work/gate.v"

# Build and run on both netlists
iverilog -g2012 -o "$work/rtl.vvp" "${sources[@]}" "$root/tests/logic/reset_bench.sv" \
  2> >(grep -v 'sorry: constant selects' >&2) || fail "the RTL bench did not compile"
iverilog -g2012 -o "$work/gate.vvp" "$work/gate.v" "$cells/simcells.v" "$cells/simlib.v" \
  "$root/tests/logic/reset_bench.sv" || fail "the gate bench did not compile"
vvp -n "$work/rtl.vvp" > "$work/rtl.log" || fail "the RTL bench did not run"
vvp -n "$work/gate.vvp" > "$work/gate.log" || fail "the gate bench did not run"

# Figures of each netlist
figure() {
  local value
  value=$(sed -n "s/^reset_$2 = \([0-9][0-9]*\)\$/\1/p" "$work/$1.log")
  [ -n "$value" ] || fail "no reset_$2 figure in $work/$1.log"
  echo "$value"
}

declare -A unknowns end_cycles stalls
for netlist in rtl gate; do
  grep -q 'finish called' "$work/$netlist.log" || fail "the $netlist bench did not finish"
  ends=$(figure "$netlist" ends)
  stalls[$netlist]=$(figure "$netlist" stalls)
  [ $((ends + stalls[$netlist])) -gt 0 ] || fail "no sequence ran to its bound on the $netlist netlist"
  unknowns[$netlist]=$(figure "$netlist" unknowns)
  end_cycles[$netlist]=$(figure "$netlist" end_cycles)
done

bound_cycles=$(figure rtl bound_cycles)
[ "$bound_cycles" = "$(figure gate bound_cycles)" ] || fail "the two runs state different bounds"
grep -E '^reset_(outputs|samples) = ' "$work/rtl.log"
echo "reset_bound_cycles = $bound_cycles"
echo "reset_end_cycles_rtl = ${end_cycles[rtl]}"
echo "reset_end_cycles_gate = ${end_cycles[gate]}"
echo "reset_unknowns_rtl = ${unknowns[rtl]}"
echo "reset_unknowns_gate = ${unknowns[gate]}"
echo "reset_unknowns = $((unknowns[rtl] + unknowns[gate]))"

# Sequence end, one case for each netlist
echo "reset_cases = 2"
echo "reset_failures = $(( (stalls[rtl] > 0) + (stalls[gate] > 0) ))"

status=0
if [ $((unknowns[rtl] + unknowns[gate])) -ne 0 ]; then
  echo "reset_test: ${unknowns[rtl]} unknown output bits on the RTL and ${unknowns[gate]} on the gate netlist" >&2
  status=1
fi
if [ $((stalls[rtl] + stalls[gate])) -ne 0 ]; then
  echo "reset_test: the sequence did not end within $bound_cycles cycles (${stalls[rtl]} times on the RTL, ${stalls[gate]} on the gate netlist)" >&2
  status=1
fi
exit $status
