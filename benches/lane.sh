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

fail() { echo "lane: $*" >&2; exit 1; }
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
tstep=${LANE_TSTEP:-1p}
state=127

# ------------------------------------------------------------------------------
# Fixed trim codes and tap selects
# ------------------------------------------------------------------------------
# The calibration loops do not exist yet, so every group runs at code 32.
# Segments of 1 and 2 twentieths (0, 2) take the pre-cursor, the other 1 and 2
# (1, 3) the post-cursor, and 4, 4, 6 (4, 5, 6) the main cursor.

code=${LANE_CODE:-32}
sel_pre="1 0"
sel_post="0 1"
sel_main="0 0"
segment_tap=(pre post pre post main main main)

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
            tap=${segment_tap[$segment]}
            eval "bits=(\$sel_$tap)"
            for bit in 0 1; do
                level=${bits[$bit]}
                printf 'V%ssel%d_%d src_%ssel%d_%d vss_bench %s\n' "$group" "$segment" "$bit" "$group" "$segment" "$bit" \
                    "$([ "$level" = 1 ] && echo "{vdd}" || echo 0)"
                printf 'R%ssel%d_%d src_%ssel%d_%d %ssel%d_%d 1k\n' "$group" "$segment" "$bit" "$group" "$segment" "$bit" "$group" "$segment" "$bit"
            done
        done
    done
} > "$work/codes.inc"

{
    echo "* data through source resistance and kit buffers"
    for plane in m l; do
        for latch in 0 1 2 3; do
            for half in 0 1; do
                net=d${plane}${latch}_${half}
                printf 'Rs_%s src_%s drv_%s 100\n' "$net" "$net" "$net"
                printf 'Xb_%s vss_bench vdd_bench drv_%s %s BUFx4_ASAP7_75t_R\n' "$net" "$net" "$net"
            done
        done
    done
} > "$work/drivers.inc"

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

cat > "$work/lane.sp" <<EOF
* Lufrel lane: PRBS7 through serializer, drivers, pads, channel and receiver
.include $header
.include $netlist
.include $root/circuits/parents/serializer.sp
.include $root/circuits/parents/driver_side.sp
.include $root/circuits/parents/lane_top.sp
.include $root/benches/channel.sp

* supplies: IP alone on vip, bench drivers apart
Vip       vdd        0 {vdd}
Vbench    vdd_bench  0 {vdd}
Vbenchgnd vss_bench  0 0

* clocks through source resistance and kit buffers
$clock_sources
Rs_ckh   src_ckh   drv_ckh   100
Rs_ckhb  src_ckhb  drv_ckhb  100
Rs_ck0   src_ck0   drv_ck0   100
Rs_ck90  src_ck90  drv_ck90  100
Rs_ck180 src_ck180 drv_ck180 100
Rs_ck270 src_ck270 drv_ck270 100
Xb_ckh   vss_bench vdd_bench drv_ckh   ckh   BUFx4_ASAP7_75t_R
Xb_ckhb  vss_bench vdd_bench drv_ckhb  ckhb  BUFx4_ASAP7_75t_R
Xb_ck0   vss_bench vdd_bench drv_ck0   ck0   BUFx4_ASAP7_75t_R
Xb_ck90  vss_bench vdd_bench drv_ck90  ck90  BUFx4_ASAP7_75t_R
Xb_ck180 vss_bench vdd_bench drv_ck180 ck180 BUFx4_ASAP7_75t_R
Xb_ck270 vss_bench vdd_bench drv_ck270 ck270 BUFx4_ASAP7_75t_R

* data
.include $work/data.inc
.include $work/drivers.inc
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

* The kit buffers and the dynamic latch nodes have no DC path at the
* operating point, so every node gets 1 GOhm to ground. Gmin stepping fails
* on them after about 90 CPU seconds, so the operating point goes straight to
* source stepping.
.options method=gear rshunt=1e9 noopiter gminsteps=0 abstol=1e-10
.tran $tstep $stop
.control
set wr_vecnames
set wr_singlescale
run
wrdata $work/far.txt v(rx_p) v(rx_n) i(vip)
.endc
.end
EOF

# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

TIMEFORMAT=%U
{ time ngspice -b "$work/lane.sp" > "$work/lane.log" 2>&1; } 2> "$work/cpu.txt" || fail "ngspice failed; see $work/lane.log"
if grep -Eqi '^(error|fatal)|timestep too small|simulation interrupted|aborted' "$work/lane.log"; then
    fail "ngspice reported a fault; see $work/lane.log"
fi
[ -s "$work/far.txt" ] || fail "ngspice wrote no waveform; see $work/lane.log"

"$bin/lufrel-measure" --wave "$work/far.txt" --symbols "$work/symbols.txt" \
    --pos "v(rx_p)" --neg "v(rx_n)" --supply "i(vip)" --vdd "$vdd" --ui "$ui" --skip "$skip" \
    --origin "$first_launch"

echo "cpu_s = $(tail -n 1 "$work/cpu.txt")"
echo "trim_code = $code"
echo "symbols_sent = $symbols"
echo "prbs_state = $state"
echo "launch_early_ps = $(awk -v t="$launch_early" 'BEGIN { print t * 1e12 }')"
echo "launch_late_ps = $(awk -v t="$launch_late" 'BEGIN { print t * 1e12 }')"
echo "rx_load_ohm = 50"
echo "rx_tap_pf = 10"
echo "pad_cap_ff = 200"
