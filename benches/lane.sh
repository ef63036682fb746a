#!/usr/bin/env bash
# ==============================================================================
# lane.sh
# Whole transmitter lane, PRBS7 through pads and channel
# ==============================================================================
set -euo pipefail

root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
ref_scale=${SIGNOFF_REF_SCALE:-1.0}
part=${1:-lane}
data_mode=${LANE_MODE:-pam4}

point=$(basename "$work")

fail() { echo "lane: $*" >&2; exit 1; }
say()  { echo "lane: $point: $*" >&2; }
case $part in
    lane|model) ;;
    *) fail "part '$part' is unknown; 'lane' runs on LANE_CALIBRATION or fixed codes, 'model' runs bench blocks and the link model first" ;;
esac
case $data_mode in
    pam4|nrz) ;;
    *) fail "LANE_MODE '$data_mode' is unknown; it takes pam4 (Gray-mapped PAM4) or nrz (levels 0 and 3, one bit a symbol)" ;;
esac
for tool in lufrel-stimulus lufrel-measure; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing; run 'make build' first"
done
for file in circuits/parents/serializer.sp circuits/parents/driver_side.sp \
            circuits/parents/lane_top.sp circuits/parents/cal_frontend.sp benches/channel.sp; do
    [ -f "$file" ] || fail "$file is missing"
done

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# One UI is 83.33 ps. The RTL 2:1 stage launches on the rising clk_half edge,
# so data switches a fixed delay after it, at the early end of the allowed
# window on even cycles and at the late end on odd cycles.

ui=83.3333e-12
period=666.667e-12
ckh_first=200e-12
ck0_offset=${LANE_CK0_OFFSET:-220e-12}
launch_early=${LANE_LAUNCH_EARLY:-45e-12}
launch_late=${LANE_LAUNCH_LATE:-505e-12}
edge=20e-12
symbols=${LANE_SYMBOLS:-168}
skip=${LANE_SKIP:-12}
stop=${LANE_STOP:-16.4e-9}
tstep=${LANE_TSTEP:-2p}
state=127

samples=$(awk -v t="$stop" -v a="$ckh_first" -v p="$period" -v b="$launch_early" -v u="$ui" \
    'BEGIN { printf "%d", (t - (a + p + b)) / (u / 64) + 1 }')

# ------------------------------------------------------------------------------
# Block benches and link model at this corner
# ------------------------------------------------------------------------------
# Benches share no results, so the model part runs bench blocks in a folder
# of its own, less the temperature ramp, whose rows are bench blocks' alone.
# The link model then calibrates on its tables and chooses the FIR on this
# lane's own symbols and record.

calibration=${LANE_CALIBRATION:-}
pulse_msb=${LANE_PULSE_MSB:-}
pulse_lsb=${LANE_PULSE_LSB:-}
if [ "$part" = model ]; then
    [ -x "$bin/lufrel-link" ] || fail "$bin/lufrel-link is missing; run 'make build' first"
    blocks=$work/blocks
    mkdir -p "$blocks"
    say "bench blocks in $blocks: tables, codes, driver and isolated-symbol pulses, with no temperature ramp"
    TIMEFORMAT=%U
    { time SIGNOFF_DIR=$blocks bash "$root/benches/blocks.sh" lane > "$blocks/figures.txt" 2> "$blocks/stderr.txt"; } \
        2> "$work/cpu_blocks.txt" || { cat "$blocks/stderr.txt" >&2; fail "bench blocks failed; see $blocks/figures.txt"; }
    say "bench blocks done in $(cat "$work/cpu_blocks.txt") CPU s"
    [ -f "$blocks/calibration.txt" ] \
        || fail "bench blocks wrote no calibration file, so the logic has not run on the model ($(grep '^codes_source' "$blocks/figures.txt" || echo 'no codes_source printed'))"
    # The driver figures of the block steps, for the rows that this lane's
    # own operating point holds (return loss with the wire loads doubled)
    for name in swing_vppd level_ratio zout_min_ohm zout_max_ohm return_loss_db tap_error pad_cap_ff; do
        value=$(awk -v name=$name '$1 == name && $2 == "=" && NF == 3 { print $3; count++ } END { exit count != 1 }' \
            "$blocks/figures.txt") || fail "bench blocks printed no single $name; see $blocks/figures.txt"
        echo "$name = $value"
    done
    pulse_msb=$blocks/pulse_msb_far.txt
    pulse_lsb=$blocks/pulse_lsb_far.txt
    calibration=$work/calibration.txt
    # The serializer crossings of the block steps time the model's tap
    # streams, as in bench blocks, so that the FIR is the one blocks chose.
    [ -s "$blocks/serializer_crossings.txt" ] || fail "bench blocks left no serializer crossings in $blocks"
    say "link model: calibration on the logic, FIR on a PRBS15 period with the serializer's timing"
    "$bin/lufrel-link" --blocks "$blocks/blocks.txt" --pulse-msb "$pulse_msb" --pulse-lsb "$pulse_lsb" \
        --modes "$([ "$data_mode" = nrz ] && echo all || echo none)" --serializer "$blocks/serializer_crossings.txt" \
        --calibration "$calibration" --lane-symbols "$symbols" --lane-skip "$skip" --lane-samples "$samples" \
        > "$work/link.txt" || fail "the link model failed; see $work/link.txt"
    names="model_prbs15_eye_height_mv model_prbs15_eye_width_ui"
    [ "$data_mode" = nrz ] && names+=" fir_pre_nrz fir_post_nrz model_prbs15_eye_height_mv_nrz model_prbs15_eye_width_ui_nrz"
    for name in $names; do
        value=$(awk -v name=$name '$1 == name && $2 == "=" && NF == 3 { print $3; count++ } END { exit count != 1 }' \
            "$work/link.txt") || fail "the link model printed no single $name; see $work/link.txt"
        echo "$name = $value"
        declare "link_$name=$value"
    done

    # The link model writes the selects of the PAM4 FIR alone, so a second
    # run at the FIR it chose for NRZ on NRZ traffic writes the NRZ selects.
    # The logic calibrates the same from reset, and the codes must agree.
    if [ "$data_mode" = nrz ]; then
        fir_nrz="$link_fir_pre_nrz/$link_fir_post_nrz"
        [[ $fir_nrz =~ ^[0-9]+/[0-9]+$ ]] || fail "the link model's NRZ FIR $fir_nrz is not two whole numbers"
        say "link model: selects of the NRZ FIR $fir_nrz"
        "$bin/lufrel-link" --blocks "$blocks/blocks.txt" --pulse-msb "$pulse_msb" --pulse-lsb "$pulse_lsb" \
            --modes none --fir "$fir_nrz" --serializer "$blocks/serializer_crossings.txt" \
            --calibration "$work/calibration_nrz.txt" --lane-symbols "$symbols" --lane-skip "$skip" --lane-samples "$samples" \
            > "$work/link_nrz.txt" || fail "the link model failed at the NRZ FIR; see $work/link_nrz.txt"
        for name in code_mpu code_mpd code_lpu code_lpd cmp_trim; do
            [ "$(grep "^$name = " "$calibration")" = "$(grep "^$name = " "$work/calibration_nrz.txt")" ] \
                || fail "the link model's two runs found different $name; see $calibration and $work/calibration_nrz.txt"
        done
        calibration=$work/calibration_nrz.txt
    fi
fi
if [ -n "$pulse_msb$pulse_lsb" ] && { [ -z "$pulse_msb" ] || [ -z "$pulse_lsb" ] || [ -z "$calibration" ]; }; then
    fail "LANE_PULSE_MSB and LANE_PULSE_LSB go together, and with LANE_CALIBRATION"
fi

# ------------------------------------------------------------------------------
# Trim codes and tap selects
# ------------------------------------------------------------------------------
# The lane runs on the codes and FIR of the calibration file, and refuses a
# sequence that did not finish. The source reads model when the link model
# wrote the file in this run, and file when LANE_CALIBRATION gave it. Without a file every group runs at code
# LANE_CODE and the selects at [-3 14 -3] twentieths: segments 0 and 2 on the
# pre-cursor, 1 and 3 on the post-cursor, 4 to 6 on the main cursor.

declare -A code
if [ -n "$calibration" ]; then
    [ -f "$calibration" ] || fail "calibration file $calibration is missing"
    entry() {
        awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { print $3; count++ } END { exit count != 1 }' "$calibration" \
            || fail "calibration file $calibration holds no single entry $1"
    }
    for name in code_mpu code_mpd code_lpu code_lpd cmp_trim msel lsel fir_pre fir_post cal_done cal_error cause; do
        value=$(entry $name)
        [[ $value =~ ^[0-9]+$ ]] || fail "calibration file $calibration: $name = $value is not a whole number"
        declare "cal_$name=$((10#$value))"
    done
    [ "$cal_cal_done" = 1 ] && [ "$cal_cal_error" = 0 ] \
        || fail "calibration file $calibration: the sequence did not finish (cal_done $cal_cal_done, cal_error $cal_cal_error, cause $cal_cause), so the lane does not run on its codes"
    cal_time_us=$(entry cal_time_us)
    [[ $cal_time_us =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "calibration file $calibration: cal_time_us = $cal_time_us is not a number"
    for group in mpu mpd lpu lpd; do
        name=cal_code_$group
        (( ${!name} <= 63 )) || fail "calibration file $calibration: code_$group = ${!name} lies outside 0 to 63"
        code[$group]=${!name}
    done
    (( cal_cmp_trim <= 127 )) || fail "calibration file $calibration: cmp_trim = $cal_cmp_trim lies outside 0 to 127"
    cmp_trim=$cal_cmp_trim
    msel=$cal_msel
    lsel=$cal_lsel
    fir_pre=$cal_fir_pre
    fir_post=$cal_fir_post
    source=$([ "$part" = model ] && echo model || echo file)
else
    for group in mpu mpd lpu lpd; do
        code[$group]=${LANE_CODE:-32}
    done
    cmp_trim=64
    msel=153
    lsel=153
    fir_pre=3
    fir_post=3
    source=fixed
fi
for selects in $msel $lsel; do
    (( selects < 16384 )) || fail "tap selects $selects hold bits above 13"
    for segment in 0 1 2 3 4 5 6; do
        (( (selects >> (2 * segment) & 3) != 3 )) || fail "tap selects $selects put segment $segment on pre and post at once"
    done
done

say "stimulus of $symbols $([ "$data_mode" = nrz ] && echo "NRZ symbols of PRBS7 bits" || echo "PRBS7 symbols"), codes ${code[mpu]} ${code[mpd]} ${code[lpu]} ${code[lpd]} and selects $msel $lsel ($source)"
first_launch=$(awk -v a="$ckh_first" -v b="$launch_early" -v p="$period" 'BEGIN { print a + p + b }')
"$bin/lufrel-stimulus" --symbols "$symbols" --state "$state" --period "$period" \
    --first-launch "$first_launch" \
    --late "$(awk -v a="$launch_late" -v b="$launch_early" 'BEGIN { print a - b }')" \
    --edge "$edge" --vdd "$vdd" --mode "$data_mode" --out-deck "$work/data.inc" --out-symbols "$work/symbols.txt"

declare -A selects=([m]=$msel [l]=$lsel)
{
    echo "* static codes and selects"
    for group in m l; do
        for net in pu pd; do
            for bit in 0 1 2 3 4 5; do
                level=$(( (${code[$group$net]} >> bit) & 1 ))
                printf 'V%s%s%d src_%s%s%d vss_bench %s\n' "$group" "$net" "$bit" "$group" "$net" "$bit" \
                    "$([ $level = 1 ] && echo "{vdd}" || echo 0)"
                printf 'R%s%s%d src_%s%s%d %s%s%d 1k\n' "$group" "$net" "$bit" "$group" "$net" "$bit" "$group" "$net" "$bit"
            done
        done
        for segment in 0 1 2 3 4 5 6; do
            for bit in 0 1; do
                level=$(( (${selects[$group]} >> (2 * segment + bit)) & 1 ))
                printf 'V%ssel%d_%d src_%ssel%d_%d vss_bench %s\n' "$group" "$segment" "$bit" "$group" "$segment" "$bit" \
                    "$([ "$level" = 1 ] && echo "{vdd}" || echo 0)"
                printf 'R%ssel%d_%d src_%ssel%d_%d %ssel%d_%d 1k\n' "$group" "$segment" "$bit" "$group" "$segment" "$bit" "$group" "$segment" "$bit"
            done
        done
    done

    # code registers' clock held low, which passes the codes at DC
    printf 'Rcode_clk vss_bench code_clk 1k\n'

    for bit in 0 1 2 3 4 5 6; do
        printf 'Vcmp_trim%d cmp_trim%d vss_bench %s\n' "$bit" "$bit" "$([ $(( (cmp_trim >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
    done
} > "$work/codes.inc"
cmp_trim_ports=$(for bit in 0 1 2 3 4 5 6; do printf 'cmp_trim%d ' $bit; done)

# Every input is fed through 100 Ohm and a kit buffer. The seed of the
# operating point takes the buffers out and feeds each pin through the 100 Ohm.
inputs="$(for plane in m l; do for latch in 0 1 2 3; do printf 'd%s%d_0 d%s%d_1 ' "$plane" "$latch" "$plane" "$latch"; done; done)"
inputs+="ckh ckhb ck0 ck90 ck180 ck270"
for net in $inputs; do
    printf 'Rs_%s src_%s drv_%s 100\n' "$net" "$net" "$net"
    printf 'Xb_%s vss_bench vdd_bench drv_%s %s BUFx4_ASAP7_75t_R\n' "$net" "$net" "$net"
done > "$work/drivers.inc"
for net in $inputs; do
    printf 'Rs_%s src_%s %s 100\n' "$net" "$net" "$net"
done > "$work/shorts.inc"

sel_ports=$(for group in m l; do for segment in 0 1 2 3 4 5 6; do printf '%ssel%d_0 %ssel%d_1 ' "$group" "$segment" "$group" "$segment"; done; done)
code_ports=$(for group in m l; do for net in pu pd; do for bit in 0 1 2 3 4 5; do printf '%s%s%d ' "$group" "$net" "$bit"; done; done; done)
data_ports=$(for plane in m l; do for latch in 0 1 2 3; do printf 'd%s%d_0 d%s%d_1 ' "$plane" "$latch" "$plane" "$latch"; done; done)

# Every clock starts in its running state, so the operating point sees a valid
# set of phases and no latch is left open on both sides.
# The clocks are smooth in time and set no breakpoints. After each corner of a
# PULSE source ngspice cuts its step to a tenth and restarts at first order, and
# the clocks' 20 corners a clk_half period made about 15 % of the lane's
# time points. Each tanh edge crosses mid-rail where the ramp of the same
# 20 ps did and has its 10 to 90 % time, and the kit buffer behind it gives
# the edge that the lane sees.
clock_source() {
    awk -v name="$1" -v first="$2" -v period="$3" -v edge="$edge" 'BEGIN {
        while (first >= period) first -= period
        steepness = 2 * atanh(0.8) / (0.8 * edge) * period / (2 * 3.14159265358979)
        printf "B%s src_%s vss_bench V = {vdd} / 2 * (1 + tanh(%.6g * sin(%.10g * (time - %.6g))))\n",
            name, name, steepness, 2 * 3.14159265358979 / period, first + edge / 2 }
    function atanh(x) { return 0.5 * log((1 + x) / (1 - x)) }'
}
phase_period=$(awk -v p="$period" 'BEGIN { print p / 2 }')
clock_sources=$(
    clock_source ckh "$ckh_first" "$period"
    clock_source ckhb "$(awk -v a="$ckh_first" -v p="$period" 'BEGIN { print a + p / 2 }')" "$period"
    for phase in 0 1 2 3; do
        clock_source "ck$((phase * 90))" "$(awk -v a="$ckh_first" -v o="$ck0_offset" -v u="$ui" -v k="$phase" \
            'BEGIN { print a + o + k * u }')" "$phase_period"
    done
)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The whole lane does not find its operating point from zero, because Newton
# steps through the kit buffers overflow the device model. The lane with its
# inputs fed straight through the source resistors, and the buffers alone,
# both solve at once, and their node voltages seed the whole deck.
deck() {
    local mode=$1
    echo "* Lufrel lane ($mode): PRBS7 through serializer, drivers, pads, channel and receiver"
    echo ".include $header"
    echo ".include $netlist"
    if [ "$mode" != drivers ]; then
        echo ".include $root/circuits/parents/serializer.sp"
        echo ".include $root/circuits/parents/driver_side.sp"
        echo ".include $root/circuits/parents/lane_top.sp"
        echo ".include $root/benches/channel.sp"
        echo ".include $root/circuits/parents/cal_frontend.sp"
    fi
    cat <<EOT

* supplies: IP alone on vip, bench drivers apart
Vip       vdd        0 {vdd}
Vbench    vdd_bench  0 {vdd}
Vbenchgnd vss_bench  0 0

* clocks and data
$clock_sources
.include $work/data.inc
.include $work/$([ "$mode" = ip ] && echo shorts.inc || echo drivers.inc)
EOT
    if [ "$mode" != drivers ]; then
        cat <<EOT
.include $work/codes.inc

* lane
Xlane $data_ports ckh ckhb ck0 ck90 ck180 ck270
+ $sel_ports
+ $code_ports code_clk padp padn vdd 0 lane_top

* calibration front end, switched off as in mission mode: enable, strobe and
* sense selects low, the comparator trim and the replica codes as calibration
* left them. Its sense switch hangs on the pads and its leakage is in i(vip).
Xfrontend 0 0 0 0 0 $cmp_trim_ports
+ rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5
+ padp padn ref cmp_q cmp_qb vdd 0 cal_frontend
Rref ref 0 {50*ref_scale}

* Calibration leaves the replica codes at the MSB pull-up and pull-down codes
* it found, so the replica lines take those values.
$(for net in pu pd; do
    for bit in 0 1 2 3 4 5; do
        printf 'Vr%s%d src_r%s%d vss_bench %s\n' $net $bit $net $bit \
            "$([ $(( (${code[m$net]} >> bit) & 1 )) = 1 ] && echo "{vdd}" || echo 0)"
        printf 'Rr%s%d src_r%s%d r%s%d 1k\n' $net $bit $net $bit $net $bit
    done
done)

* pads, channel and receiver (bench parts, never scaled)
Cpad_np  padp 0 200f
Cpad_nn  padn 0 200f
Xchannel padp padn rx_p rx_n 0 channel
Cpad_fp  rx_p 0 200f
Cpad_fn  rx_n 0 200f
Rrx_p    rx_p rx_tap 50
Rrx_n    rx_n rx_tap 50
Crx_tap  rx_tap 0 10p
EOT
    fi
    cat <<EOT

* The kit buffers and the dynamic latch nodes have no DC path at the
* operating point, so every node gets 1 GOhm to ground.
.options rshunt=1e9 abstol=1e-10
EOT
    # Gmin stepping fails on the seeds after about 90 CPU seconds, so they go
    # straight to source stepping. The whole deck starts from the seed.
    [ "$mode" = full ] || echo ".options noopiter gminsteps=0"
    if [ "$mode" != full ]; then
        printf '.control\nop\nset filetype=ascii\nwrite %s\n.endc\n.end\n' "$work/op_$mode.raw"
        return
    fi
    cat <<EOT
.include $work/nodeset.inc

* Trapezoidal steps of at most 2 ps keep the eye within 3 % of a 1 ps run.
* Gear's method at 5 ps read the eye 23 % too open.
.tran $tstep $stop
.control
set wr_vecnames
set wr_singlescale
run
wrdata $work/far.txt v(rx_p) v(rx_n) i(vip)
.endc
.end
EOT
}

for mode in ip drivers full; do
    deck "$mode" > "$work/lane_$mode.sp"
done

# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

simulate() {
    say "$2"
    TIMEFORMAT=%U
    { time ngspice -b "$work/lane_$1.sp" > "$work/lane_$1.log" 2>&1; } 2> "$work/cpu_$1.txt" \
        || fail "ngspice failed on the $1 deck; see $work/lane_$1.log"
    if grep -Eqi '^(error|fatal)|timestep too small|simulation interrupted|aborted|singular matrix' "$work/lane_$1.log"; then
        fail "ngspice reported a fault on the $1 deck; see $work/lane_$1.log"
    fi
    say "$1 deck done in $(cat "$work/cpu_$1.txt") CPU s"
}

simulate ip "operating point of the lane, inputs fed through their source resistors"
simulate drivers "operating point of the bench buffers"
for mode in ip drivers; do
    awk -f "$root/benches/op_nodeset.awk" "$work/op_$mode.raw" || fail "the operating point of the $mode deck is unreadable"
done | awk -F= '!seen[$1]++' > "$work/nodeset.inc"
simulate full "transient to $(awk -v t="$stop" 'BEGIN { print t * 1e9 }') ns with steps of at most $tstep, the part that takes most of the time"
[ -s "$work/far.txt" ] || fail "ngspice wrote no waveform; see $work/lane_full.log"

# The model's eye is read on the same symbols, record, latency and sampling
# phase as the lane's. A closed lane eye leaves its error out and fails the
# run after the other figures. The model reads PAM4 alone, so NRZ gives the
# lane's two-level eye and its bit compare against the NRZ decoder.
model_options=()
if [ "$data_mode" = nrz ]; then
    say "far-end two-level eye, bit compare against the NRZ decoder and energy"
elif [ -n "$pulse_msb" ]; then
    model_options=(--pulse-msb "$pulse_msb" --pulse-lsb "$pulse_lsb" --msel "$msel" --lsel "$lsel"
                   --codes "${code[mpu]} ${code[mpd]} ${code[lpu]} ${code[lpd]}")
    say "far-end eye, bit compare, energy and the link model's eye"
else
    say "far-end eye, bit compare and energy"
fi
measured=0
"$bin/lufrel-measure" --wave "$work/far.txt" --symbols "$work/symbols.txt" \
    --pos "v(rx_p)" --neg "v(rx_n)" --supply "i(vip)" --vdd "$vdd" --ui "$ui" --skip "$skip" \
    --origin "$first_launch" --mode "$data_mode" "${model_options[@]}" || measured=$?

# ------------------------------------------------------------------------------
# IBIS-AMI prediction
# ------------------------------------------------------------------------------
# The view kit, as make kit builds it, gives the channel from its IBIS
# sources, C_comp and package file, with the board route and this lane's
# receiver. pyibis-ami runs the kit's library with the .ami's parameters for
# this corner on the lane's symbols, and the prediction's eye at its own best
# phase is held against the lane's. The figure at the lane's phase is printed
# beside it. Without an IBIS file no figure is printed, so the row fails.

ami_prediction() {
    local corner=$1
    bash "$root/views/kit/assemble.sh" "$bin" "$work/kit" 2> "$work/ami.err" || return 1
    bash "$root/views/ami/tools/kit_flow.sh" eye "$work/kit" "$corner" "$work/ami" 200e-15 50 10e-12 \
        --wave "$work/far.txt" --symbols "$work/symbols.txt" --pos "v(rx_p)" --neg "v(rx_n)" \
        --origin "$first_launch" --ui "$ui" --skip "$skip" > "$work/ami.txt" 2>> "$work/ami.err" || return 1
}

ami_status=0
if [ "$part" = model ] && [ "$data_mode" = nrz ]; then
    say "the AMI library sends PAM4 alone, so NRZ makes no IBIS-AMI prediction and ami_eye_error_pct is not printed"
elif [ "$part" = model ]; then
    if [ -f "$root/views/lufrel.ibs" ]; then
        say "IBIS-AMI prediction from the view kit in $work/kit"
        TIMEFORMAT=%U
        { time ami_prediction "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}"; } 2> "$work/cpu_ami.txt" || ami_status=1
        cat "$work/ami.err" >&2
        cat "$work/ami.txt"
        if [ $ami_status = 0 ]; then
            echo "cpu_ami_s = $(cat "$work/cpu_ami.txt")"
        fi
    else
        say "no IBIS file views/lufrel.ibs, so the IBIS-AMI prediction is not made and ami_eye_error_pct is not printed"
    fi
fi

echo "cpu_s = $(cat "$work"/cpu_ip.txt "$work"/cpu_drivers.txt "$work"/cpu_full.txt | awk '{ total += $1 } END { printf "%.1f", total }')"
[ "$part" = model ] && echo "cpu_blocks_s = $(cat "$work/cpu_blocks.txt")"
[ "$data_mode" = nrz ] && echo "data_mode = nrz"
echo "codes_source = $source"
for group in mpu mpd lpu lpd; do
    echo "code_$group = ${code[$group]}"
done
echo "cmp_trim = $cmp_trim"
echo "msel = $msel"
echo "lsel = $lsel"
echo "fir_pre = $fir_pre"
echo "fir_post = $fir_post"
[ $source = model ] && echo "cal_time_us = $cal_time_us"
echo "symbols_sent = $symbols"
echo "prbs_state = $state"
echo "launch_early_ps = $(awk -v t="$launch_early" 'BEGIN { print t * 1e12 }')"
echo "launch_late_ps = $(awk -v t="$launch_late" 'BEGIN { print t * 1e12 }')"
echo "rx_load_ohm = 50"
echo "rx_tap_pf = 10"
echo "pad_cap_ff = 200"
[ $measured = 0 ] || fail "the far-end measurement failed; see the lines above"
[ $ami_status = 0 ] || fail "the IBIS-AMI prediction failed; see $work/ami.err"
