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

point=$(basename "$work")

fail() { echo "lane: $*" >&2; exit 1; }
say()  { echo "lane: $point: $*" >&2; }
for tool in lufrel-stimulus lufrel-measure; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing; run 'make build' first"
done
for part in circuits/parents/serializer.sp circuits/parents/driver_side.sp \
            circuits/parents/lane_top.sp benches/channel.sp; do
    [ -f "$part" ] || fail "$part is missing"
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

# ------------------------------------------------------------------------------
# Fixed trim codes and tap selects
# ------------------------------------------------------------------------------
# The calibration loops do not exist yet, so every group runs at code 32.
# Segments of 1 and 2 twentieths (0, 2) take the pre-cursor, the other 1 and 2
# (1, 3) the post-cursor, and 4, 4, 6 (4, 5, 6) the main cursor.

code=${LANE_CODE:-32}
declare -A select_bits=([pre]="1 0" [post]="0 1" [main]="0 0")
segment_tap=(pre post pre post main main main)

say "stimulus of $symbols PRBS7 symbols, every trim code at $code"
first_launch=$(awk -v a="$ckh_first" -v b="$launch_early" -v p="$period" 'BEGIN { print a + p + b }')
"$bin/lufrel-stimulus" --symbols "$symbols" --state "$state" --period "$period" \
    --first-launch "$first_launch" \
    --late "$(awk -v a="$launch_late" -v b="$launch_early" 'BEGIN { print a - b }')" \
    --edge "$edge" --vdd "$vdd" --out-deck "$work/data.inc" --out-symbols "$work/symbols.txt"

{
    echo "* static codes and selects"
    for group in m l; do
        for net in pu pd; do
            for bit in 0 1 2 3 4 5; do
                level=$(( (code >> bit) & 1 ))
                printf 'V%s%s%d src_%s%s%d vss_bench %s\n' "$group" "$net" "$bit" "$group" "$net" "$bit" \
                    "$([ $level = 1 ] && echo "{vdd}" || echo 0)"
                printf 'R%s%s%d src_%s%s%d %s%s%d 1k\n' "$group" "$net" "$bit" "$group" "$net" "$bit" "$group" "$net" "$bit"
            done
        done
        for segment in 0 1 2 3 4 5 6; do
            read -r -a bits <<< "${select_bits[${segment_tap[$segment]}]}"
            for bit in 0 1; do
                level=${bits[$bit]}
                printf 'V%ssel%d_%d src_%ssel%d_%d vss_bench %s\n' "$group" "$segment" "$bit" "$group" "$segment" "$bit" \
                    "$([ "$level" = 1 ] && echo "{vdd}" || echo 0)"
                printf 'R%ssel%d_%d src_%ssel%d_%d %ssel%d_%d 1k\n' "$group" "$segment" "$bit" "$group" "$segment" "$bit" "$group" "$segment" "$bit"
            done
        done
    done
} > "$work/codes.inc"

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
clock_source() {
    awk -v name="$1" -v first="$2" -v period="$3" -v edge="$edge" 'BEGIN {
        while (first >= period) first -= period
        if (first >= period / 2) form = sprintf("{vdd} 0 %.6g", first - period / 2)
        else form = sprintf("0 {vdd} %.6g", first)
        printf "V%s src_%s vss_bench PULSE(%s %.6g %.6g %.6g %.6g)\n", name, name, form, edge, edge, period / 2 - edge, period }'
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
+ $code_ports padp padn vdd 0 lane_top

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

say "far-end eye, bit compare and energy"
"$bin/lufrel-measure" --wave "$work/far.txt" --symbols "$work/symbols.txt" \
    --pos "v(rx_p)" --neg "v(rx_n)" --supply "i(vip)" --vdd "$vdd" --ui "$ui" --skip "$skip" \
    --origin "$first_launch"

echo "cpu_s = $(cat "$work"/cpu_ip.txt "$work"/cpu_drivers.txt "$work"/cpu_full.txt | awk '{ total += $1 } END { printf "%.1f", total }')"
echo "trim_code = $code"
echo "symbols_sent = $symbols"
echo "prbs_state = $state"
echo "launch_early_ps = $(awk -v t="$launch_early" 'BEGIN { print t * 1e12 }')"
echo "launch_late_ps = $(awk -v t="$launch_late" 'BEGIN { print t * 1e12 }')"
echo "rx_load_ohm = 50"
echo "rx_tap_pf = 10"
echo "pad_cap_ff = 200"
