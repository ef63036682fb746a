#!/bin/bash
# ==============================================================================
# driver.sh
# SST driver bench: levels, impedance, pad capacitance and taps
# ==============================================================================

set -u -o pipefail

ROOT=$PWD
UI_PS=83.3333
CODE=${DRIVER_CODE:-32}
LOAD_OHM=50
CENTER_TAP_PF=10
PAD_CAP_FF=200
SOURCE_OHM=200
TIE_OHM=1000
STEP_UA=200
BUFFER=BUFx4_ASAP7_75t_R

fail() {
    echo "driver.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Level ratio from the four differential levels, lowest first.
level_ratio() {
    awk -v v0="$1" -v v1="$2" -v v2="$3" -v v3="$4" 'BEGIN {
        mid = (v0 + v3) / 2
        if (v0 - mid == 0 || v3 - mid == 0) exit 2
        es1 = (v1 - mid) / (v0 - mid)
        es2 = (v2 - mid) / (v3 - mid)
        r = 3 * es1
        if (3 * es2 < r) r = 3 * es2
        if (2 - 3 * es1 < r) r = 2 - 3 * es1
        if (2 - 3 * es2 < r) r = 2 - 3 * es2
        printf "%.4f\n", r
    }'
}

# Pre, main and post taps from a pulse response (time, differential voltage).
# The main cursor is the largest excursion from the value at base_time, and it
# is sampled midway between its half-height crossings so that a slow edge does
# not pull the sampling phase. Taps are scaled so their magnitudes add to one.
pulse_taps() {
    awk -v base_t="$2" -v ui="$3" '
    function interp(x,   k) {
        if (x < t[0] || x > t[n - 1]) { missing = 1; return 0 }
        for (k = 1; k < n; k++)
            if (t[k] >= x)
                return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
        missing = 1
        return 0
    }
    function num(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    NF == 0 { next }
    {
        if (NF < 2 || !num($1) || !num($2)) { garbled = 1; exit }
        t[n] = $1; v[n] = $2; n++
    }
    END {
        if (garbled) { print "driver.sh: unreadable pulse response line " NR > "/dev/stderr"; exit 2 }
        if (n < 10) { print "driver.sh: pulse response has " n " points" > "/dev/stderr"; exit 2 }
        base = interp(base_t)
        peak = 0
        for (k = 0; k < n; k++)
            if ((v[k] - base) ^ 2 > peak ^ 2) { peak = v[k] - base; top = k }
        if (peak == 0) { print "driver.sh: flat pulse response" > "/dev/stderr"; exit 2 }
        half = peak / 2
        for (k = top; k > 0 && (v[k] - base) / half >= 1; k--) ;
        if (k == 0) { print "driver.sh: no leading half-height crossing" > "/dev/stderr"; exit 2 }
        t1 = t[k] + (t[k + 1] - t[k]) * (half - (v[k] - base)) / (v[k + 1] - v[k])
        for (k = top; k < n - 1 && (v[k] - base) / half >= 1; k++) ;
        if (k == n - 1) { print "driver.sh: no trailing half-height crossing" > "/dev/stderr"; exit 2 }
        t2 = t[k - 1] + (t[k] - t[k - 1]) * (half - (v[k - 1] - base)) / (v[k] - v[k - 1])
        centre = (t1 + t2) / 2
        pre = interp(centre - ui) - base
        main = interp(centre) - base
        post = interp(centre + ui) - base
        if (missing) { print "driver.sh: pulse response too short for three taps" > "/dev/stderr"; exit 2 }
        sum = (pre < 0 ? -pre : pre) + (main < 0 ? -main : main) + (post < 0 ? -post : post)
        printf "%.4f %.4f %.4f\n", pre / sum, main / sum, post / sum
    }' "$1"
}

# Spread (largest less smallest) of a list of numbers.
spread() {
    echo "$@" | awk '{
        if (NF < 2) exit 2
        lo = $1; hi = $1
        for (k = 2; k <= NF; k++) { if ($k < lo) lo = $k; if ($k > hi) hi = $k }
        printf "%.4g\n", hi - lo
    }'
}

# Impedance of each side from a current step fed into pad P and drawn from
# pad N. The step in the current each driver takes is the fed current less
# the step in its load resistor, whatever the center tap does meanwhile.
side_impedances() {
    awk -v dp="$1" -v dn="$2" -v dc="$3" -v i="$4" -v r="$5" 'BEGIN {
        if (i <= 0 || r <= 0) exit 2
        ip = i - (dp - dc) / r
        in_ = -i - (dn - dc) / r
        if (ip == 0 || in_ == 0) exit 2
        zp = dp / ip
        zn = dn / in_
        if (zp <= 0 || zn <= 0) exit 2
        printf "%.3f %.3f\n", zp, zn
    }'
}

# ------------------------------------------------------------------------------
# Self-test of the measurements
# ------------------------------------------------------------------------------

near() {
    awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; exit !(d <= tol && -d <= tol) }'
}

# A rectangular pulse response with edges of one tenth of a unit interval.
synthetic_pulse() {
    awk -v ui="$1" -v base="$2" -v pre="$3" -v main="$4" -v post="$5" 'BEGIN {
        split(pre " " main " " post, level, " ")
        for (k = 0; k <= 800; k++) {
            x = k * ui / 80
            y = base
            for (j = 1; j <= 3; j++) {
                start = (2 + j) * ui
                rise = (x - start) / (0.1 * ui)
                fall = (x - start - ui) / (0.1 * ui)
                rise = rise < 0 ? 0 : (rise > 1 ? 1 : rise)
                fall = fall < 0 ? 0 : (fall > 1 ? 1 : fall)
                y += level[j] * (rise - fall)
            }
            printf "%.6e %.6e\n", x, y
        }
    }'
}

self_test() {
    local dir=$1 taps
    mkdir -p "$dir" || fail "cannot create $dir"

    near "$(level_ratio -3 -1 1 3)" 1 1e-4 || fail "self-test: level ratio of even levels is not 1"
    near "$(level_ratio -3 -0.5 1 3)" 0.5 1e-4 || fail "self-test: level ratio misses a low inner level"
    near "$(level_ratio -3 -1 0.5 3)" 0.5 1e-4 || fail "self-test: level ratio misses a high inner level"
    level_ratio 1 0 0 1 > /dev/null 2>&1 && fail "self-test: level ratio accepts equal outer levels"

    synthetic_pulse 83.3e-12 0.1 -0.045 0.21 -0.045 > "$dir/even.txt"
    taps=$(pulse_taps "$dir/even.txt" 10e-12 83.3e-12) || fail "self-test: taps of a known pulse failed"
    set -- $taps
    near "$1" -0.15 1e-3 && near "$2" 0.70 1e-3 && near "$3" -0.15 1e-3 ||
        fail "self-test: known taps -0.15 0.70 -0.15 read as $taps"
    synthetic_pulse 83.3e-12 -0.2 -0.015 0.21 -0.075 > "$dir/uneven.txt"
    taps=$(pulse_taps "$dir/uneven.txt" 10e-12 83.3e-12) || fail "self-test: taps of a known pulse failed"
    set -- $taps
    near "$1" -0.05 1e-3 && near "$2" 0.70 1e-3 && near "$3" -0.25 1e-3 ||
        fail "self-test: known taps -0.05 0.70 -0.25 read as $taps"
    printf '1e-12 0.1\n2e-12 x\n' > "$dir/garbled.txt"
    pulse_taps "$dir/garbled.txt" 0 83.3e-12 > /dev/null 2>&1 && fail "self-test: garbled pulse response accepted"
    : > "$dir/empty.txt"
    pulse_taps "$dir/empty.txt" 0 83.3e-12 > /dev/null 2>&1 && fail "self-test: empty pulse response accepted"

    near "$(spread 3 1 2)" 2 1e-9 && near "$(spread 1 3 2)" 2 1e-9 || fail "self-test: spread"
    spread 5 > /dev/null 2>&1 && fail "self-test: spread of one value accepted"
    for sides in "50 45" "45 50"; do
        set -- $sides
        steps=$(awk -v zp=$1 -v zn=$2 'BEGIN {
            i = 2e-4; c = 1e-4
            printf "%.9e %.9e %.9e", zp * (i + c / 50) / (1 + zp / 50), zn * (-i + c / 50) / (1 + zn / 50), c }')
        set -- $sides $(side_impedances $steps 2e-4 50)
        near "$3" "$1" 1e-3 && near "$4" "$2" 1e-3 || fail "self-test: side impedances $1 and $2 Ohm read as $3 and $4"
    done
    side_impedances 0.002 -0.002 0 2e-4 0 > /dev/null 2>&1 && fail "self-test: impedance accepts a zero load"
    side_impedances -0.002 0.002 0 2e-4 50 > /dev/null 2>&1 && fail "self-test: impedance accepts pads moving against the current"
    return 0
}

part=${1:-levels}
if [ "$part" = "--self-test" ]; then
    self_test "${TMPDIR:-/tmp}/driver_self_test.$$"
    echo "driver.sh: self-test passed" >&2
    exit 0
fi

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

[ -n "${SIGNOFF_HEADER:-}" ] && [ -s "$SIGNOFF_HEADER" ] || fail "SIGNOFF_HEADER is not a readable file"
[ -n "${SIGNOFF_NETLIST:-}" ] && [ -s "$SIGNOFF_NETLIST" ] || fail "SIGNOFF_NETLIST is not a readable file"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
case $part in levels|calibrated) ;; *) fail "part '$part' is neither levels nor calibrated" ;; esac
PARENT=$ROOT/circuits/parents/driver_side.sp
[ -s "$PARENT" ] || fail "missing $PARENT"
for cell in tap_select predriver sst_segment pad_inductor; do
    grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "cell $cell is not in $SIGNOFF_NETLIST"
done
mkdir -p "$SIGNOFF_DIR" || fail "cannot create $SIGNOFF_DIR"
VDD=$(awk -F= 'tolower($1) ~ /^\.param +vdd *$/ { gsub(/ /, "", $2); print $2 }' "$SIGNOFF_HEADER")
[[ ${VDD:-} =~ ^[0-9.]+$ ]] || fail "no .param vdd in $SIGNOFF_HEADER"
self_test "$SIGNOFF_DIR/self_test"

grep -qi "^\.subckt $BUFFER " "$SIGNOFF_NETLIST" || fail "kit cell $BUFFER is not in $SIGNOFF_NETLIST"

# ------------------------------------------------------------------------------
# Calibrated impedance and return loss
# ------------------------------------------------------------------------------
# The codes come as in bench blocks: leg and replica tables, the comparator's
# entries from the front end, and the logic on the link model. The levels,
# impedance and return loss are then read at those codes. The plan's goal of
# 12 dB is printed as a margin beside the specification's figure.

GOAL_DB=12

calibrated() {
    root=$ROOT
    bin=${LUFREL_BIN:-$ROOT/build/bin}
    tool=$bin/lufrel-driver
    work=$SIGNOFF_DIR
    header=$SIGNOFF_HEADER
    netlist=$SIGNOFF_NETLIST
    parents=$ROOT/circuits/parents
    vdd=$VDD
    corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
    temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
    ref_ohm=$(awk -v s="${SIGNOFF_REF_SCALE:?SIGNOFF_REF_SCALE is not set}" 'BEGIN { printf "%.6g", 50 * s }')
    [ -x "$tool" ] || fail "$tool is missing; run 'make build' first"
    for cell in replica_leg strongarm sense_switch ref_ladder; do
        grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "cell $cell is not in $SIGNOFF_NETLIST"
    done
    # shellcheck source=benches/driver_decks.sh
    source "$ROOT/benches/driver_decks.sh"

    echo "ref_ohm = $ref_ohm"
    echo "load_ohm = $(( 2 * load_ohm ))"
    echo "pad_cap_bench_ff = $pad_ff"
    measure_tables
    measure_comparator

    local model=$bin/lufrel-link
    if [ -x "$model" ] && grep -q '^g_rep_pu ' "$work/blocks.txt" && grep -q '^cmp_offset_v ' "$work/blocks.txt"; then
        "$model" --blocks "$work/blocks.txt" --calibration "$work/calibration.txt" > "$work/model_codes.txt" \
            || fail "the link model failed; see $work/model_codes.txt"
        cp "$work/calibration.txt" "$work/codes.txt"
        echo "codes_source = model"
    else
        "$tool" codes --blocks "$work/blocks.txt" --out "$work/codes.txt" > "$work/codes_table.txt" \
            || fail "cannot find the codes on the tables"
        echo "codes_source = table"
    fi
    read_codes "$work/codes.txt"
    for group in mpu mpd lpu lpd; do
        echo "code_$group = ${code[$group]}"
    done

    measure_levels
    local loss
    loss=$(figure return_loss_db "$work/levels.txt")
    check "the return loss" "${loss:-}"
    echo "return_loss_goal_db = $GOAL_DB"
    echo "return_loss_goal_margin_db = $(awk -v l="$loss" -v g=$GOAL_DB 'BEGIN { printf "%.2f", l - g }')"

    times > "$SIGNOFF_DIR/times.txt"
    echo "cpu_s = $(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt")"
}

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

calc() {
    awk "BEGIN { printf \"%.6e\", $1 }"
}

ui=$(calc "$UI_PS * 1e-12")
start=$(calc "4 * $ui")
edge=20e-12

# Levels deck timing: data changes, then 250 ps to settle through about 70 ps
# of latency, then 120 ps with the current step on.
declare -a change plain_end step_end
plain_end[0]=120e-12
step_end[0]=240e-12
for level in 1 2 3; do
    change[$level]=$(calc "250e-12 + ($level - 1) * 380e-12")
    plain_end[$level]=$(calc "${change[$level]} + 250e-12")
    step_end[$level]=$(calc "${change[$level]} + 370e-12")
done
streams="m_main m_pre m_post l_main l_pre l_post"

# Selects of segment k (sizes 1 1 2 2 4 4 6 twentieths) for FFE [-3 14 -3]:
# segments 0 and 2 take pre, 1 and 3 take post, the rest main.
select_bits() {
    local mode=$1 k=$2
    if [ "$mode" = ffe ]; then
        case $k in
            0|2) echo "high low" ;;
            1|3) echo "low high" ;;
            *)   echo "low low" ;;
        esac
    else
        echo "low low"
    fi
}

# Logic value of one stream of one side for symbol level and FFE state.
# Pre and post streams come inverted and N takes the complement.
stream_bit() {
    local side=$1 stream=$2 level=$3 bit
    case $stream in m_*) bit=$(( level >> 1 )) ;; *) bit=$(( level & 1 )) ;; esac
    case $stream in *_pre|*_post) bit=$(( 1 - bit )) ;; esac
    [ "$side" = n ] && bit=$(( 1 - bit ))
    echo $bit
}

# PWL through a list of (time of change, logic value), with finite edges.
pwl_wave() {
    local first=$1
    shift
    awk -v vdd="$VDD" -v e="$edge" -v first="$first" -v list="$*" 'BEGIN {
        n = split(list, x, " ")
        last = first * vdd
        printf "pwl(0 %g", last
        for (k = 1; k < n; k += 2) {
            level = x[k + 1] * vdd
            if (level == last) continue
            printf " %.6e %g %.6e %g", x[k] - e / 2, last, x[k] + e / 2, level
            last = level
        }
        printf ")"
    }'
}

# Source of one stream for the levels deck: level 0, then 1, 2 and 3 from the
# change times.
levels_source() {
    local side=$1 stream=$2 level changes=""
    for level in 1 2 3; do
        changes="$changes ${change[$level]} $(stream_bit "$side" "$stream" $level)"
    done
    echo "Vsrc_${side}_$stream src_${side}_$stream 0 $(pwl_wave "$(stream_bit "$side" "$stream" 0)" $changes)"
}

# Source of one stream for the FFE deck: level 0 with one level 3 symbol from
# start. Pre sees the symbol one UI early and post one UI late.
ffe_source() {
    local side=$1 stream=$2 begin
    case $stream in
        *_pre)  begin=$(calc "$start - $ui") ;;
        *_post) begin=$(calc "$start + $ui") ;;
        *)      begin=$start ;;
    esac
    echo "Vsrc_${side}_$stream src_${side}_$stream 0 $(pwl_wave "$(stream_bit "$side" "$stream" 0)" \
        "$begin" "$(stream_bit "$side" "$stream" 3)" "$(calc "$begin + $ui")" "$(stream_bit "$side" "$stream" 0)")"
}

deck_head() {
    echo "Lufrel SST driver, $1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PARENT"
    # The current tolerance is raised from 1 pA to 0.1 nA, because the gate
    # leakage of the models holds Newton near 1 pA and costs about ten
    # iterations a time step. The code registers' master nodes have no DC path
    # at the operating point, so every node gets 1 GOhm to ground. Where the
    # nodesets leave Newton short, gmin stepping fails on those nodes after
    # minutes and source stepping solves in seconds.
    echo ".option abstol=1e-10 rshunt=1e9 gminsteps=0"
    echo
    echo "* supplies"
    echo "Vip    vdd       0 {vdd}"
    echo "Vbench vdd_bench 0 {vdd}"
    echo "Vhigh  high      0 {vdd}"
    echo "Vlow   low       0 0"
}

# Starting guesses for every node of one side in its first state, buffers
# included. Newton from zero fails on the pmos stacks and falls back to gmin
# stepping of about 20 s, or hangs in a transient op.
deck_nodesets() {
    local mode=$1 side=$2 level=$3 pad=$4 group k b bits s0 s1 main pre post x
    for group in m l; do
        for k in 0 1 2 3 4 5 6; do
            bits=($(select_bits "$mode" $k))
            s0=$([ "${bits[0]}" = high ] && echo 1 || echo 0)
            s1=$([ "${bits[1]}" = high ] && echo 1 || echo 0)
            main=$(stream_bit "$side" ${group}_main "$level")
            pre=$(stream_bit "$side" ${group}_pre "$level")
            post=$(stream_bit "$side" ${group}_post "$level")
            awk -v s0=$s0 -v s1=$s1 -v main=$main -v pre=$pre -v post=$post -v vdd="$VDD" -v pad="$pad" \
                -v top="xside_$side" -v seg="$group$k" 'BEGIN {
                enable = !(s0 || s1)
                y = !((main && enable) || (pre && s0) || (post && s1))
                set("x" seg "_select.main_en", enable)
                set("x" seg "_select.main_en_mid", !s0)
                set("x" seg "_select.main_off", !enable)
                set("x" seg "_select.pre_off", !s0)
                set("x" seg "_select.post_off", !s1)
                branch("main", main, enable)
                branch("pre", pre, s0)
                branch("post", post, s1)
                set(seg "_tap", y)
                set("x" seg "_predriver.mid", !y)
                set(seg "_gate", y)
                printf ".nodeset v(%s.x%s_segment.up)=%s v(%s.x%s_segment.dn)=%s\n", top, seg, pad, top, seg, pad
                for (b = 0; b < 6; b++)
                    printf ".nodeset v(%s.x%s_segment.up_leg%d)=%s v(%s.x%s_segment.dn_leg%d)=%s\n", top, seg, b, pad, top, seg, b, pad
            }
            function branch(tap, data, enable) {
                set("x" seg "_select." tap "_up", !data ? 1 : enable ? y : 1)
                set("x" seg "_select." tap "_down", data ? 0 : enable ? y : 0)
            }
            function set(name, value) { printf ".nodeset v(%s.%s)=%g\n", top, name, value * vdd }'
        done
    done
    for group in mpu lpu; do
        for b in 0 1 2 3 4 5; do
            if (( (CODE >> b) & 1 )); then x=0; else x=$VDD; fi
            echo ".nodeset v(xside_$side.${group}_n$b)=$x"
        done
    done
    # code registers with code_clk low: each master holds its input d, and
    # the pull-down registers take the inverted code
    for group in mpu mpd lpu lpd; do
        awk -v code="$CODE" -v vdd="$VDD" -v reg="xside_$side.x${group}_register" -v side="xside_$side" -v group=$group 'BEGIN {
            printf ".nodeset v(%s.clkb)=%s v(%s.clkd)=0\n", reg, vdd, reg
            for (b = 0; b < 6; b++) {
                bit = int(code / 2 ^ b) % 2
                d = group ~ /pd$/ ? 1 - bit : bit
                printf ".nodeset v(%s.m%d)=%s v(%s.mb%d)=%s v(%s.s%d)=%s v(%s.b%d)=%s\n",
                    reg, b, d * vdd, reg, b, (1 - d) * vdd, reg, b, (1 - d) * vdd, reg, b, d * vdd
                if (group ~ /pd$/)
                    printf ".nodeset v(%s.%s_n%d)=%s v(%s.%s_en%d)=%s\n", side, group, b, d * vdd, side, group, b, bit * vdd
            }
        }'
    done
    for stream in $streams; do
        if (( $(stream_bit "$side" "$stream" "$level") )); then x=$VDD; else x=0; fi
        awk -v x="$x" -v vdd="$VDD" -v buffer="xbuf_${side}_$stream" -v net="${side}_$stream" 'BEGIN {
            printf ".nodeset v(buf_%s)=%s v(%s)=%s\n", net, x, net, x
            printf ".nodeset v(%s.n_m0_g)=%s v(%s.n_m5_g)=%s\n", buffer, x, buffer, x
            printf ".nodeset v(%s.n_m0_s)=%s v(%s.n_m5_s)=%s\n", buffer, vdd - x, buffer, vdd - x
            for (k = 1; k <= 9; k++) {
                if (k == 5) continue
                printf ".nodeset v(%s.n_m%d_g)=%s v(%s.n_m%d_d)=%s\n", buffer, k, vdd - x, buffer, k, x
            }
        }'
    done
    echo ".nodeset v(drv_$side)=$pad"
    [ "$mode" = ac ] || echo ".nodeset v(pad_$side)=$pad"
}

# One driver side with its buffers, selects and codes.
deck_side() {
    local mode=$1 side=$2 group k b stream
    echo
    echo "* side $side"
    printf "Xside_%s %s_m_main %s_m_pre %s_m_post %s_l_main %s_l_pre %s_l_post drv_%s" \
        $side $side $side $side $side $side $side $side
    for group in m l; do
        for k in 0 1 2 3 4 5 6; do printf " %ssel%s_0 %ssel%s_1" $group $k $group $k; done
    done
    for group in mpu mpd lpu lpd; do
        for b in 0 1 2 3 4 5; do printf " %s%s" $group $b; done
    done
    echo " code_clk vdd 0 driver_side"
    [ "$mode" = ac ] || echo "Xinductor_$side drv_$side pad_$side pad_inductor"
    for stream in $streams; do
        echo "Xbuf_${side}_$stream 0 vdd_bench buf_${side}_$stream ${side}_$stream $BUFFER"
        echo "Rsrc_${side}_$stream src_${side}_$stream buf_${side}_$stream $SOURCE_OHM"
        case $mode in
            levels) levels_source "$side" "$stream" ;;
            ffe)    ffe_source "$side" "$stream" ;;
            ac)     echo "Vsrc_${side}_$stream src_${side}_$stream 0 dc $(calc "$(stream_bit "$side" "$stream" "$level") * $VDD")" ;;
        esac
    done
}

deck_statics() {
    local mode=$1 group k b bits level
    echo
    echo "* selects and codes, static through $TIE_OHM Ohm"
    for group in m l; do
        for k in 0 1 2 3 4 5 6; do
            bits=($(select_bits "$mode" $k))
            echo "Rsel_${group}${k}_0 ${bits[0]} ${group}sel${k}_0 $TIE_OHM"
            echo "Rsel_${group}${k}_1 ${bits[1]} ${group}sel${k}_1 $TIE_OHM"
        done
    done
    for group in mpu mpd lpu lpd; do
        for b in 0 1 2 3 4 5; do
            if (( (CODE >> b) & 1 )); then level=high; else level=low; fi
            echo "Rcode_$group$b $level $group$b $TIE_OHM"
        done
    done
    # code registers' clock held low, which passes the codes at DC
    echo "Rcode_clk low code_clk $TIE_OHM"
}

deck_load() {
    echo
    echo "* pads and the 100 Ohm load"
    echo "Cpad_p  pad_p 0    ${PAD_CAP_FF}f"
    echo "Cpad_n  pad_n 0    ${PAD_CAP_FF}f"
    echo "Rload_p pad_p ctap $LOAD_OHM"
    echo "Rload_n pad_n ctap $LOAD_OHM"
    echo "Cctap   ctap  0    ${CENTER_TAP_PF}p"
}

# Each level is read plain and then with a small current fed into pad P and
# drawn from pad N. Reads average the last 30 ps of each window.
deck_step() {
    local level pwl="pwl(0 0"
    for level in 0 1 2 3; do
        pwl="$pwl $(calc "${plain_end[$level]} + 0") 0 $(calc "${plain_end[$level]} + $edge") ${STEP_UA}u"
        pwl="$pwl $(calc "${step_end[$level]} + 0") ${STEP_UA}u $(calc "${step_end[$level]} + $edge") 0"
    done
    echo
    echo "* impedance step"
    echo "Istep_p 0 pad_p $pwl)"
    echo "Istep_n pad_n 0 $pwl)"
}

control_levels() {
    local level
    echo "tran 1e-12 $(calc "${step_end[3]} + 10e-12")"
    for level in 0 1 2 3; do
        for node in pad_p pad_n ctap; do
            echo "meas tran plain_${node}_$level avg v($node) from=$(calc "${plain_end[$level]} - 30e-12") to=${plain_end[$level]}"
            echo "meas tran step_${node}_$level avg v($node) from=$(calc "${step_end[$level]} - 30e-12") to=${step_end[$level]}"
        done
        echo "echo \"@@level $level \$&plain_pad_p_$level \$&plain_pad_n_$level \$&plain_ctap_$level \$&step_pad_p_$level \$&step_pad_n_$level \$&step_ctap_$level\""
    done
}

# Admittance of pad P with the level held by a source. N is the same circuit
# on complementary data, so its level k is P's level 3 - k.
control_ac() {
    cat <<END
ac dec 10 1e6 6e9
let admittance = -i(vforce_p)
let cap = imag(admittance) / (2 * pi * real(frequency))
let band = real(frequency) ge 1e8
let cap_band = vecmax(cap * band)
let cap_top = cap[length(cap) - 1]
echo "@@ac $level \$&cap_band \$&cap_top"
END
}

control_ffe() {
    local side group k
    echo "tran 1e-12 $(calc "$start + 4 * $ui")"
    echo "let dif = v(pad_p) - v(pad_n)"
    echo "set wr_singlescale"
    echo "wrdata pulse.txt dif"
    echo "let half = v(vdd)[0] / 2"
    for side in p n; do
        for stream in $streams; do
            echo "meas tran fall_$side$stream when v(${side}_$stream)=\$&half fall=1"
            echo "meas tran rise_$side$stream when v(${side}_$stream)=\$&half rise=1"
            echo "echo \"@@stream $side $stream \$&fall_$side$stream \$&rise_$side$stream\""
        done
        for group in m l; do
            for k in 0 1 2 3 4 5 6; do
                echo "meas tran fall_$side$group$k when v(xside_$side.$group${k}_gate)=\$&half fall=1"
                echo "meas tran rise_$side$group$k when v(xside_$side.$group${k}_gate)=\$&half rise=1"
                echo "echo \"@@gate $side $group $k \$&fall_$side$group$k \$&rise_$side$group$k\""
            done
        done
    done
}

write_deck() {
    local mode=$1 deck=$2
    {
        deck_head "$mode"
        deck_side "$mode" p
        if [ "$mode" = ac ]; then
            deck_nodesets "$mode" p "$level" "${pad_voltage[$level]}"
            deck_statics "$mode"
            echo
            echo "* driver node P held by a source at the level; pad inductor and bench"
            echo "* capacitance left out"
            echo "Vforce_p drv_p 0 dc ${pad_voltage[$level]} ac 1"
        else
            deck_side "$mode" n
            deck_statics "$mode"
            deck_load
            deck_nodesets "$mode" p 0 "$(calc "$VDD / 4")"
            deck_nodesets "$mode" n 0 "$(calc "3 * $VDD / 4")"
            echo ".nodeset v(ctap)=$(calc "$VDD / 2")"
            [ "$mode" = levels ] && deck_step
        fi
        echo
        echo ".control"
        echo "set num_threads=1"
        control_$mode
        echo ".endc"
        echo ".end"
    } > "$deck"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

run_deck() {
    local mode=$1 dir=$SIGNOFF_DIR/$2
    mkdir -p "$dir" || fail "cannot create $dir"
    write_deck "$mode" "$dir/deck.sp" 2> "$dir/deck.err"
    [ -s "$dir/deck.err" ] && fail "writing the $2 deck failed: $(head -1 "$dir/deck.err")"
    (cd "$dir" && ngspice -b deck.sp > log 2>&1) || fail "ngspice failed on the $mode deck, see $dir/log"
    if grep -qiE 'error|timestep too small|singular matrix|aborted' "$dir/log"; then
        fail "ngspice reported a failure on the $mode deck, see $dir/log"
    fi
}

number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
check() {
    local what=$1 value
    shift
    [ $# -gt 0 ] || fail "cannot measure $what (nothing read)"
    for value in "$@"; do
        [[ $value =~ $number ]] || fail "cannot measure $what (read '$value')"
    done
}

if [ "$part" = calibrated ]; then
    calibrated
    exit 0
fi

# Levels first: the admittance deck holds driver node P at the pad levels
# found here, a few mV from its own through the inductor's resistance.
run_deck levels levels
log=$SIGNOFF_DIR/levels/log
declare -a dif pad_voltage
zout=()
for level in 0 1 2 3; do
    read -r plain_p plain_n plain_c step_p step_n step_c <<< \
        "$(awk -v l=$level '$1 == "@@level" && $2 == l { print $3, $4, $5, $6, $7, $8 }' "$log")"
    check "level $level" "${plain_p:-}" "${plain_n:-}" "${plain_c:-}" "${step_p:-}" "${step_n:-}" "${step_c:-}"
    dif[$level]=$(awk -v p="$plain_p" -v n="$plain_n" 'BEGIN { printf "%.5f", p - n }')
    pad_voltage[$level]=$plain_p
    sides=$(side_impedances "$(calc "$step_p - $plain_p")" "$(calc "$step_n - $plain_n")" "$(calc "$step_c - $plain_c")" \
        "${STEP_UA}e-6" $LOAD_OHM) || fail "cannot measure the impedance at level $level"
    zout+=($sides)
done

caps=()
for level in 0 1 2 3; do
    run_deck ac ac$level
    read -r cap_band cap_top <<< "$(awk -v l=$level '$1 == "@@ac" && $2 == l { print $3, $4 }' "$SIGNOFF_DIR/ac$level/log")"
    check "admittance at level $level" "${cap_band:-}" "${cap_top:-}"
    caps+=("$cap_band")
done

run_deck ffe ffe
[ -s "$SIGNOFF_DIR/ffe/pulse.txt" ] || fail "the FFE deck wrote no pulse response"
taps=$(pulse_taps "$SIGNOFF_DIR/ffe/pulse.txt" "$(calc "$start - 2 * $ui")" "$ui") || fail "cannot measure the taps"
read -r tap_pre tap_main tap_post <<< "$taps"
check "taps" "${tap_pre:-}" "${tap_main:-}" "${tap_post:-}"

# Delay of every segment from the stream it takes to its data gates, in two
# groups by the pad edge it makes: P pulling up with N pulling down (the gate
# of P falls as its stream rises, the gate of N rises as its stream falls),
# and the reverse. The spread within each group is the skew between segments
# and between the sides.
awk '
    $1 == "@@stream" { fall[$2, $3] = $4; rise[$2, $3] = $5 }
    $1 == "@@gate" {
        k = $4
        tap = (k == 0 || k == 2) ? "pre" : (k == 1 || k == 3) ? "post" : "main"
        stream = $3 "_" tap
        if (!(($2, stream) in fall)) { print "no stream edges for " $2 " " stream > "/dev/stderr"; exit 2 }
        if ($2 == "p") { print "rising", $5 - rise[$2, stream]; print "falling", $6 - fall[$2, stream] }
        else { print "rising", $6 - fall[$2, stream]; print "falling", $5 - rise[$2, stream] }
    }' "$SIGNOFF_DIR/ffe/log" > "$SIGNOFF_DIR/ffe/edges.txt" || fail "cannot pair the segment gates with their streams"
rising=($(awk '$1 == "rising" { print $2 }' "$SIGNOFF_DIR/ffe/edges.txt"))
falling=($(awk '$1 == "falling" { print $2 }' "$SIGNOFF_DIR/ffe/edges.txt"))
[ ${#rising[@]} -eq 28 ] && [ ${#falling[@]} -eq 28 ] || fail "cannot read the 28 segment gate edges"
check "segment gate edges" "${rising[@]}" "${falling[@]}"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

swing=$(awk -v a="${dif[3]}" -v b="${dif[0]}" 'BEGIN { printf "%.4f", a - b }')
ratio=$(level_ratio "${dif[0]}" "${dif[1]}" "${dif[2]}" "${dif[3]}") || fail "cannot measure the level ratio"
zout_min=$(echo "${zout[@]}" | awk '{ m = $1; for (k = 2; k <= NF; k++) if ($k < m) m = $k; printf "%.2f", m }')
zout_max=$(echo "${zout[@]}" | awk '{ m = $1; for (k = 2; k <= NF; k++) if ($k > m) m = $k; printf "%.2f", m }')
pad_cap=$(echo "${caps[@]}" | awk '{ m = $1; for (k = 2; k <= NF; k++) if ($k > m) m = $k; printf "%.1f", m * 1e15 }')
skew=$(awk -v a="$(spread "${rising[@]}")" -v b="$(spread "${falling[@]}")" 'BEGIN { printf "%.2f", (a > b ? a : b) * 1e12 }')

times > "$SIGNOFF_DIR/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt")
check "CPU time" "$cpu"

echo "code = $CODE"
echo "load_ohm = $(( 2 * LOAD_OHM ))"
echo "pad_cap_bench_ff = $PAD_CAP_FF"
for level in 0 1 2 3; do echo "level${level}_v = ${dif[$level]}"; done
echo "swing_vppd = $swing"
echo "level_ratio = $ratio"
echo "zout_min_ohm = $zout_min"
echo "zout_max_ohm = $zout_max"
echo "pad_cap_ff = $pad_cap"
echo "tap_pre = $tap_pre"
echo "tap_main = $tap_main"
echo "tap_post = $tap_post"
echo "segment_skew_ps = $skew"
echo "cpu_s = $cpu"
