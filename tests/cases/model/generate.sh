#!/usr/bin/env bash
# ==============================================================================
# generate.sh
# Block tables and pulses of the model tests
# ==============================================================================
# usage: generate.sh SCRATCH_DIR [OUT_DIR]
set -euo pipefail

if [[ $# -lt 1 || $# -gt 2 ]]; then
    echo "usage: generate.sh SCRATCH_DIR [OUT_DIR]" >&2
    exit 2
fi
cases=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$cases/../../.." && pwd)
bin=${LUFREL_BIN:-$root/build/bin}
scratch=$1
out=$(mkdir -p "${2:-$cases}" && cd "${2:-$cases}" && pwd)
[[ -x $bin/lufrel-model-cases ]] || { echo "generate.sh: $bin/lufrel-model-cases is missing; run 'make build' first" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "generate.sh: ngspice is not installed" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Channel run
# ------------------------------------------------------------------------------
# ngspice can stop on a failure and still exit 0, so its log is read.

mkdir -p "$scratch"
cd "$scratch"
rm -f channel_pulses.txt channel_pulses.log
echo "set num_threads=1" > .spiceinit
export SPICE_USERINIT_DIR=$PWD
if ! ngspice -b "$cases/channel_pulses.sp" > channel_pulses.log 2>&1; then
    echo "generate.sh: ngspice failed, see $scratch/channel_pulses.log" >&2
    exit 1
fi
if grep -q -i -E "error|timestep too small|singular|aborted" channel_pulses.log; then
    echo "generate.sh: ngspice reported a failure in $scratch/channel_pulses.log" >&2
    exit 1
fi
[[ -s channel_pulses.txt ]] || { echo "generate.sh: the channel deck wrote no channel_pulses.txt" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

"$bin/lufrel-model-cases" --folder "$out" --channel-run "$scratch/channel_pulses.txt"

# ------------------------------------------------------------------------------
# Ramp tables
# ------------------------------------------------------------------------------
# The typical table at the ends of the temperature range, every conductance
# scaled as the transistor tables move at tt: 1.4 % up at 0 C, 4.2 % down at
# 105 C.

ramp_end() {
    local temp=$1 scale=$2
    awk -v temp="$temp" -v scale="$scale" '
        NR == 1 { printf "# Synthetic table, not a simulation, made by tests/cases/model/generate.sh from blocks_tt.txt at %s C, every conductance times %s\n", temp, scale; next }
        /^#/ { next }
        $1 == "temp" && $2 == "=" { print "temp = " temp; next }
        $1 ~ /^g_/ { printf "%s %s %.9g\n", $1, $2, $3 * scale; next }
        { print }' "$out/blocks_tt.txt" > "$out/blocks_tt_${temp}c.txt"
}
ramp_end 0 1.014
ramp_end 105 0.958
