#!/usr/bin/env bash
# ==============================================================================
# kit_flow.sh
# IBIS-AMI pulse or eye from the view kit alone
# ==============================================================================
# usage: kit_flow.sh pulse|eye KIT CORNER WORK PAD_F RX_OHM TAP_F [OPTIONS],
# from the project's root. The board is benches/channel.sp's board route with
# the bench's receiver (pad capacitance, resistance to the centre tap and its
# capacitance). OPTIONS go to the last step: the link model's far-end pulse
# files for pulse, the lane's waveform and symbols for eye.
set -euo pipefail

root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
python=${LUFREL_PYTHON:-$root/build/venv/bin/python}
fail() { echo "kit_flow: $*" >&2; exit 1; }
[ $# -ge 7 ] || fail "usage: kit_flow.sh pulse|eye KIT CORNER WORK PAD_F RX_OHM TAP_F [OPTIONS]"
mode=$1 kit=$2 corner=$3 work=$4 pad_f=$5 rx_ohm=$6 tap_f=$7
shift 7
case $mode in
    pulse|eye) ;;
    *) fail "mode '$mode' is not pulse or eye" ;;
esac
tool=$bin/lufrel-ami-kit
[ -x "$tool" ] || fail "$tool is missing; run 'make build' first"
[ -x "$python" ] || fail "$python is missing; run 'make venv' first"
for file in lufrel.ibs lufrel_package.s4p; do
    [ -f "$kit/$file" ] || fail "the kit $kit has no $file"
done
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Channel: IBIS sources, package file, board route and receiver
# ------------------------------------------------------------------------------

"$tool" board-deck --package "$kit/lufrel_package.s4p" --channel "$root/benches/channel.sp" --pad-f "$pad_f" \
    --rx-ohm "$rx_ohm" --tap-f "$tap_f" --deck "$work/board.sp" --data "$work/board.txt" > "$work/board_points.txt" \
    || fail "cannot write the board deck"
rm -f "$work/board.txt"
ngspice -b "$work/board.sp" > "$work/board.log" 2>&1 || fail "ngspice failed on the board deck; see $work/board.log"
! grep -Eqi '^(error|fatal)|singular matrix|aborted' "$work/board.log" \
    || fail "ngspice reported a fault on the board deck; see $work/board.log"
"$tool" channel --ibis "$kit/lufrel.ibs" --corner "$corner" --package "$kit/lufrel_package.s4p" \
    --board "$work/board.txt" --out "$work/impulse.txt" > "$work/channel.txt" \
    || fail "cannot build the channel response from the kit"
cat "$work/channel.txt"

# ------------------------------------------------------------------------------
# Library through pyibis-ami, then the figures
# ------------------------------------------------------------------------------

if [ "$mode" = pulse ]; then
    "$tool" pulse-stimulus --out-lone "$work/lone.txt" --out-base "$work/base.txt" || fail "cannot write the stimuli"
    "$python" "$root/views/ami/tools/kit_ami.py" "$kit" "$corner" "$work/impulse.txt" "$work/ami" \
        "$work/lone.txt" "$work/base.txt" || fail "pyibis-ami failed on the kit's library"
    "$tool" pulse --impulse "$work/impulse.txt" --init "$work/ami/init.txt" --lone "$work/ami/getwave_lone.txt" \
        --base "$work/ami/getwave_base.txt" "$@" || fail "the pulse comparison failed"
else
    "$tool" eye-stimulus --impulse "$work/impulse.txt" --out "$work/stimulus.txt" "$@" \
        || fail "cannot write the lane's stimulus"
    "$python" "$root/views/ami/tools/kit_ami.py" "$kit" "$corner" "$work/impulse.txt" "$work/ami" \
        "$work/stimulus.txt" || fail "pyibis-ami failed on the kit's library"
    "$tool" eye --impulse "$work/impulse.txt" --stimulus "$work/stimulus.txt" \
        --getwave "$work/ami/getwave_stimulus.txt" "$@" || fail "the eye prediction failed"
fi
