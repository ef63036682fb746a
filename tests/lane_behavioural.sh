#!/usr/bin/env bash
# ==============================================================================
# lane_behavioural.sh
# Lane bench on behavioural stand-ins at the typical corner
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${1:?usage: lane_behavioural.sh BIN_DIR WORK_DIR}
work=${2:?usage: lane_behavioural.sh BIN_DIR WORK_DIR}
rm -rf "$work"
mkdir -p "$work/init"

# kit models and typical corner
printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "${PDK_ROOT:-/opt/pdk}" > "$work/init/.spiceinit"
cat > "$work/header.spice" <<EOT
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param res_scale=1.0 cap_scale=1.0 wire_scale=1.0 ref_scale=1.0
EOT
# The pad inductor holds no transistor, so it takes part as it is.
cat "$root"/tests/standins/*.sp "$root/circuits/pad_inductor.sp" > "$work/cells.spice"

cd "$root"
SPICE_USERINIT_DIR="$work/init" SIGNOFF_DIR="$work" SIGNOFF_HEADER="$work/header.spice" \
SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_VDD=0.7 SIGNOFF_REF_SCALE=1.0 LUFREL_BIN="$bin" \
    bash benches/lane.sh > "$work/figures.txt"
cat "$work/figures.txt"

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$work/figures.txt"; }
errors=$(figure bit_errors) || { echo "no bit_errors printed" >&2; exit 1; }
bits=$(figure bits_checked) || { echo "no bits_checked printed" >&2; exit 1; }
height=$(figure eye_height_mv) || { echo "no eye_height_mv printed" >&2; exit 1; }
[ "$errors" = 0 ] || { echo "stand-in lane: $errors bit errors" >&2; exit 1; }
awk -v b="$bits" 'BEGIN { exit !(b >= 280) }' || { echo "stand-in lane: only $bits bits compared" >&2; exit 1; }
awk -v h="$height" 'BEGIN { exit !(h > 30) }' || { echo "stand-in lane: eye height $height mV" >&2; exit 1; }
