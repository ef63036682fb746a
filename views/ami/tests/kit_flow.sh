#!/bin/bash
# ==============================================================================
# kit_flow.sh
# Kit flow on the kit folder, and on broken copies of it
# ==============================================================================
# usage: kit_flow.sh KIT PULSES SCRATCH, from the project's root, with
# LUFREL_BIN and LUFREL_PYTHON set

set -u -o pipefail

kit=$1
pulses=$2
scratch=$3
fail() { echo "kit_flow test: $*" >&2; exit 1; }
rm -rf "$scratch"
mkdir -p "$scratch" || fail "cannot make $scratch"
[ -f "$kit/lufrel.ibs" ] || fail "no kit in $kit; run 'make kit' first"

flow() {
    bash views/ami/tools/kit_flow.sh pulse "$1" tt "$2" 200e-15 50 10e-12 \
        --pulse-msb "$pulses/pulse_msb_far.txt" --pulse-lsb "$pulses/pulse_lsb_far.txt"
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3; found++ } END { exit found != 1 }' "$2"
}

# ------------------------------------------------------------------------------
# The kit as built, on the transistor pulses of the test cases
# ------------------------------------------------------------------------------

flow "$kit" "$scratch/good" > "$scratch/good.txt" 2> "$scratch/good.err" \
    || fail "the flow failed on $kit: $(cat "$scratch/good.err")"
error=$(figure ami_pulse_error_pct "$scratch/good.txt") || fail "no single ami_pulse_error_pct"
swing=$(figure kit_far_swing_mv "$scratch/good.txt") || fail "no single kit_far_swing_mv"
warnings=$(figure ami_loader_warnings "$scratch/good.txt") || fail "no single ami_loader_warnings"
awk -v e="$error" -v s="$swing" 'BEGIN { exit !(e > 0 && e < 5 && s > 400 && s < 900) }' \
    || fail "pulse error $error % and far-end swing $swing mV, not within 5 % and 400 to 900 mV"
[ "$warnings" = 0 ] || fail "pyibis-ami warned $warnings times: $(grep warned "$scratch/good.err")"

# ------------------------------------------------------------------------------
# Broken kits fail
# ------------------------------------------------------------------------------

broken() {
    local name=$1
    cp -r "$kit" "$scratch/$name"
}

broken no_package
rm "$scratch/no_package/lufrel_package.s4p"
broken garbled_package
sed -i '0,/^ *[0-9]/s/e-0/x-0/' "$scratch/garbled_package/lufrel_package.s4p"
broken short_package
head -n -2 "$kit/lufrel_package.s4p" > "$scratch/short_package/lufrel_package.s4p"
broken no_library
rm "$scratch/no_library/liblufrel_tx_ami.so"
broken no_ami
rm "$scratch/no_ami/lufrel_tx.ami"
broken garbled_ibis
sed -i '0,/^\[Rising Waveform\]/s//[Rising Wave form]/' "$scratch/garbled_ibis/lufrel.ibs"
broken garbled_ami
sed -i '0,/(chosen_post/s//(chosen_post_x/' "$scratch/garbled_ami/lufrel_tx.ami"

for name in no_package garbled_package short_package no_library no_ami garbled_ibis garbled_ami; do
    if flow "$scratch/$name" "$scratch/run_$name" > "$scratch/$name.txt" 2> "$scratch/$name.err"; then
        fail "the flow passed on a kit with $name"
    fi
done
echo "kit_flow test: pulse error $error % on the kit, and each of seven broken kits fails"
