#!/usr/bin/env bash
# ==============================================================================
# lane_calibration.sh
# Lane bench takes or refuses a calibration file
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${1:?usage: lane_calibration.sh BIN_DIR WORK_DIR}
work=${2:?usage: lane_calibration.sh BIN_DIR WORK_DIR}
rm -rf "$work"
mkdir -p "$work/stub"

# A stand-in ngspice that fails at once, so the bench stops at its first deck
# with the codes and selects already written.
printf '#!/bin/sh\necho "stand-in ngspice" >&2\nexit 1\n' > "$work/stub/ngspice"
chmod +x "$work/stub/ngspice"
touch "$work/header.spice" "$work/cells.spice"

failures=0
miss() { echo "miss: $*" >&2; failures=$((failures + 1)); }

good() {
    cat <<EOT
code_mpu = 29
code_mpd = 35
code_lpu = 30
code_lpd = 41
cmp_trim = 66
msel = 528
lsel = 165
fir_pre = 2
fir_post = 4
cal_done = 1
cal_error = 0
cause = 0
cal_time_us = 6.196
EOT
}

# Runs the bench on one calibration file, keeping its messages.
lane() {
    local name=$1
    mkdir -p "$work/$name"
    (cd "$root" && PATH="$work/stub:$PATH" SIGNOFF_DIR="$work/$name" SIGNOFF_HEADER="$work/header.spice" \
        SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_VDD=0.7 LUFREL_BIN="$bin" LANE_CALIBRATION="$work/$name.txt" \
        bash benches/lane.sh > "$work/$name/out.txt" 2> "$work/$name/err.txt")
}

refused() {
    local name=$1 words=$2
    if lane "$name"; then
        miss "$name: the bench ran"
    elif ! grep -q "$words" "$work/$name/err.txt"; then
        miss "$name: no message with '$words'"
    elif [ -e "$work/$name/lane_ip.sp" ]; then
        miss "$name: a deck was written"
    fi
}

# ------------------------------------------------------------------------------
# Files the lane must refuse
# ------------------------------------------------------------------------------

good | sed 's/^cal_error = 0/cal_error = 1/; s/^cause = 0/cause = 3/; /^cal_time_us/d' > "$work/error.txt"
refused error "did not finish"
good | sed 's/^cal_done = 1/cal_done = 0/; /^cal_time_us/d' > "$work/unfinished.txt"
refused unfinished "did not finish"
good | sed '/^lsel/d' > "$work/no_lsel.txt"
refused no_lsel "no single entry lsel"
good | sed '/^cal_time_us/d' > "$work/no_time.txt"
refused no_time "no single entry cal_time_us"
{ good; echo "msel = 153"; } > "$work/twice.txt"
refused twice "no single entry msel"
good | sed 's/^code_mpd = 35/code_mpd = 3x/' > "$work/garbled.txt"
refused garbled "not a whole number"
good | sed 's/^code_lpd = 41/code_lpd = 64/' > "$work/range.txt"
refused range "outside 0 to 63"
good | sed 's/^msel = 528/msel = 3/' > "$work/both.txt"
refused both "pre and post at once"
refused absent "is missing"

# ------------------------------------------------------------------------------
# A good file
# ------------------------------------------------------------------------------
# Both groups take 2/20 pre and 4/20 post, the MSB group on segments 2 (pre)
# and 4 (post), the LSB group on 0 and 1 (pre) and 2 and 3 (post).

good > "$work/model.txt"
if lane model; then
    miss "model: the stand-in ngspice did not stop the bench"
elif ! grep -q "codes 29 35 30 41 and selects 528 165 (file)" "$work/model/err.txt"; then
    miss "model: codes and selects not named"
else
    codes=$work/model/codes.inc
    expect() {
        grep -q "^V$1 src_$1 vss_bench $2\$" "$codes" || miss "model: V$1 is not at $2"
    }
    for bit in 0 1 2 3 4 5; do
        expect "mpu$bit" "$([ $(( (29 >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
        expect "mpd$bit" "$([ $(( (35 >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
        expect "lpu$bit" "$([ $(( (30 >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
        expect "lpd$bit" "$([ $(( (41 >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
    done
    # the replica lines at the MSB codes, in the deck
    for bit in 0 1 2 3 4 5; do
        grep -q "^Vrpu$bit src_rpu$bit vss_bench $([ $(( (29 >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)\$" \
            "$work/model/lane_full.sp" || miss "model: replica line rpu$bit is not at code 29"
        grep -q "^Vrpd$bit src_rpd$bit vss_bench $([ $(( (35 >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)\$" \
            "$work/model/lane_full.sp" || miss "model: replica line rpd$bit is not at code 35"
    done
    for pair in 0:0:0 1:0:0 2:1:0 3:0:0 4:0:1 5:0:0 6:0:0; do
        IFS=: read -r segment first second <<< "$pair"
        expect "msel${segment}_0" "$([ "$first" = 1 ] && echo "{vdd}" || echo 0)"
        expect "msel${segment}_1" "$([ "$second" = 1 ] && echo "{vdd}" || echo 0)"
    done
    for pair in 0:1:0 1:1:0 2:0:1 3:0:1 4:0:0 5:0:0 6:0:0; do
        IFS=: read -r segment first second <<< "$pair"
        expect "lsel${segment}_0" "$([ "$first" = 1 ] && echo "{vdd}" || echo 0)"
        expect "lsel${segment}_1" "$([ "$second" = 1 ] && echo "{vdd}" || echo 0)"
    done
fi

[ $failures = 0 ] || { echo "lane_calibration: $failures misses" >&2; exit 1; }
echo "lane_calibration: every file taken or refused as expected"
