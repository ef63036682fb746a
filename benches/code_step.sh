#!/bin/bash
# ==============================================================================
# code_step.sh
# Driver code steps under PRBS data, through the channel
# ==============================================================================

set -u -o pipefail

root=$PWD
bin=$root/build/bin
ui=83.3333e-12
word=1.333333e-9       # clk_word period, 16 UI
edge=20e-12
stream_source_ohm=200
code_tie_ohm=1000
clock_source_ohm=100
pad_ff=200
rx_ohm=50
rx_tap_pf=10
tstep=2e-12
buffer=BUFx4_ASAP7_75t_R
streams="m_main m_pre m_post l_main l_pre l_post"

# [0 15 -5] twentieths, the FIR that the link model chooses on PRBS15 traffic
# at tt: segments 1 and 4 on the post-cursor, the rest on the main cursor.
selects=520

# Each case starts at its first code and steps on the falls of code_clk.
# 31 to 32 flips all six bits, and 47 to 48 is the carry nearest the codes
# found at ss (51 and 47).
declare -A case_codes=([carry31]="31 32 31" [carry47]="47 48")
cases="carry31 carry47"

fail() {
    echo "code_step.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Code line timing
# ------------------------------------------------------------------------------

# Largest spread, in ps, between the mid-rail crossings of the code lines
# that switch within 300 ps after each fall of code_clk given (wrdata
# columns with a header of names). A fall at which no line switches fails.
# Arguments: line file, falls (one word), VDD.
line_spread() {
    awk -v falls="$2" -v half="$(awk -v v="$3" 'BEGIN { print v / 2 }')" '
    function num(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    NR == 1 { columns = NF; next }
    NF == 0 { next }
    {
        if (NF != columns) { garbled = 1; exit }
        for (c = 1; c <= NF; c++) if (!num($c)) { garbled = 1; exit }
        n++
        for (c = 1; c <= NF; c++) v[n, c] = $c
    }
    END {
        if (garbled) { print "code_step.sh: unreadable line " NR " in the code line file" > "/dev/stderr"; exit 2 }
        if (n < 2 || columns < 3) { print "code_step.sh: code line file too short" > "/dev/stderr"; exit 2 }
        count = split(falls, fall, " ")
        if (count < 1) { print "code_step.sh: no fall given" > "/dev/stderr"; exit 2 }
        worst = -1
        for (j = 1; j <= count; j++) {
            f = fall[j]
            if (f + 300e-12 > v[n, 1]) { printf "code_step.sh: the code line file ends before %g s\n", f + 300e-12 > "/dev/stderr"; exit 2 }
            lo = ""; hi = ""
            for (c = 2; c <= columns; c++)
                for (k = 2; k <= n; k++) {
                    if (v[k, 1] <= f || v[k - 1, 1] > f + 300e-12) continue
                    a = v[k - 1, c] - half; b = v[k, c] - half
                    if (a * b > 0 || a == b) continue
                    t = v[k - 1, 1] + (v[k, 1] - v[k - 1, 1]) * a / (a - b)
                    if (t < f) continue
                    if (lo == "" || t < lo) lo = t
                    if (hi == "" || t > hi) hi = t
                    break
                }
            if (lo == "") { printf "code_step.sh: no code line switched after the fall at %g s\n", f > "/dev/stderr"; exit 2 }
            if (hi - lo > worst) worst = hi - lo
        }
        printf "%.2f\n", worst * 1e12
    }' "$1"
}

# Level excursion at the near end, in mV. The pad difference sampled once a
# UI is fitted, on the symbols away from the steps, as a constant plus
# weights on the symbol after and the five symbols up to the current one, and
# the sampling phase is the one of least fitting error. The excursion is the
# largest error of that fit on the symbols within a UI before and six after
# a step's fall, and the floor the largest on the others.
# Arguments: wave file, symbols file, start, UI, falls (one word).
near_excursion() {
    awk -v start="$3" -v ui="$4" -v falls="$5" '
    function num(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    function at(x,   lo, hi, mid) {
        if (x < t[1] || x > t[n]) return "none"
        lo = 1; hi = n
        while (hi - lo > 1) { mid = int((lo + hi) / 2); if (t[mid] <= x) lo = mid; else hi = mid }
        return d[lo] + (d[hi] - d[lo]) * (x - t[lo]) / (t[hi] - t[lo])
    }
    # least squares over the symbols of one kind, weights into w, largest
    # error of each kind into worst[]
    function fit(phase,   k, i, j, r, x, y, m, a, b, f, p, best, rows, sum) {
        for (i = 0; i < 7; i++) { b[i] = 0; for (j = 0; j < 7; j++) a[i, j] = 0 }
        rows = 0
        for (k = 4; k < symbols - 1; k++) {
            y = at(start + k * ui + phase)
            if (y == "none" || near[k]) continue
            regress(k, x)
            for (i = 0; i < 7; i++) { b[i] += x[i] * y; for (j = 0; j < 7; j++) a[i, j] += x[i] * x[j] }
            rows++
        }
        if (rows < 12) return -1
        for (i = 0; i < 7; i++) {
            p = i
            for (r = i + 1; r < 7; r++) if ((a[r, i] < 0 ? -a[r, i] : a[r, i]) > (a[p, i] < 0 ? -a[p, i] : a[p, i])) p = r
            if (a[p, i] == 0) return -1
            for (j = 0; j < 7; j++) { m = a[i, j]; a[i, j] = a[p, j]; a[p, j] = m }
            m = b[i]; b[i] = b[p]; b[p] = m
            for (r = i + 1; r < 7; r++) {
                f = a[r, i] / a[i, i]
                for (j = i; j < 7; j++) a[r, j] -= f * a[i, j]
                b[r] -= f * b[i]
            }
        }
        for (i = 6; i >= 0; i--) {
            sum = b[i]
            for (j = i + 1; j < 7; j++) sum -= a[i, j] * w[j]
            w[i] = sum / a[i, i]
        }
        worst[0] = 0; worst[1] = 0; sum = 0
        for (k = 4; k < symbols - 1; k++) {
            y = at(start + k * ui + phase)
            if (y == "none") continue
            regress(k, x)
            f = 0
            for (i = 0; i < 7; i++) f += w[i] * x[i]
            r = y - f; r = r < 0 ? -r : r
            if (r > worst[near[k]]) worst[near[k]] = r
            if (!near[k]) sum += r * r
        }
        return sum / rows
    }
    function regress(k, x,   j) {
        x[0] = 1
        for (j = -1; j <= 4; j++) x[j + 2] = 2 * level[k - j] - 3
    }
    FILENAME == ARGV[1] {
        if (FNR == 1) {
            for (c = 1; c <= NF; c++) { if ($c == "v(side_p)") cp = c; if ($c == "v(side_n)") cn = c }
            if (!cp || !cn) { bad = "no v(side_p) or v(side_n) column"; exit }
            columns = NF
            next
        }
        if (NF == 0) next
        if (NF != columns || !num($1) || !num($cp) || !num($cn)) { bad = "unreadable wave line " FNR; exit }
        n++; t[n] = $1; d[n] = $cp - $cn
        next
    }
    /^#/ || NF == 0 { next }
    {
        if (NF < 2 || $2 !~ /^[0-3]$/) { bad = "unreadable symbols line " FNR; exit }
        level[symbols++] = $2
    }
    END {
        if (bad != "") { print "code_step.sh: " bad > "/dev/stderr"; exit 2 }
        if (n < 2 || symbols < 8) { print "code_step.sh: wave or symbols too short for the near-end fit" > "/dev/stderr"; exit 2 }
        count = split(falls, fall, " ")
        if (count < 1) { print "code_step.sh: no step given" > "/dev/stderr"; exit 2 }
        best = -1
        for (s = 0; s < 24; s++) {
            phase = s * ui / 8
            for (k = 0; k < symbols; k++) {
                near[k] = 0
                for (j = 1; j <= count; j++) {
                    x = start + k * ui + phase - fall[j]
                    if (x > -ui && x < 6 * ui) near[k] = 1
                }
            }
            e = fit(phase)
            if (e >= 0 && (best < 0 || e < best)) { best = e; chosen = phase }
        }
        if (best < 0) { print "code_step.sh: too few symbols away from the steps for the near-end fit" > "/dev/stderr"; exit 2 }
        for (k = 0; k < symbols; k++) {
            near[k] = 0
            for (j = 1; j <= count; j++) {
                x = start + k * ui + chosen - fall[j]
                if (x > -ui && x < 6 * ui) near[k] = 1
            }
        }
        fit(chosen)
        printf "%.2f %.2f\n", worst[1] * 1e3, worst[0] * 1e3
    }' "$1" "$2"
}

near() {
    awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; exit !(d <= tol && -d <= tol) }'
}

# Three lines switch 10, 13 and 11 ps after each fall at 100 ps and 1.1 ns,
# one line stays; the second fall is 2 ps wider in one order and the other.
self_test() {
    local dir=$1 order spread
    mkdir -p "$dir" || fail "cannot create $dir"
    for order in "10 13 11 10 15 11" "11 15 10 11 13 10"; do
        awk -v list="$order" 'BEGIN {
            split(list, d, " ")
            print "time a b c d"
            for (k = 0; k <= 1500; k++) {
                t = k * 1e-12
                printf "%.6e", t
                for (c = 1; c <= 3; c++) {
                    s1 = 100e-12 + d[c] * 1e-12; s2 = 1100e-12 + d[c + 3] * 1e-12
                    x = (t - s1) / 10e-12; y = (t - s2) / 10e-12
                    x = x < -0.5 ? 0 : (x > 0.5 ? 1 : x + 0.5)
                    y = y < -0.5 ? 0 : (y > 0.5 ? 1 : y + 0.5)
                    printf " %.6f", 0.7 * (x - y)
                }
                printf " 0.7\n"
            }
        }' > "$dir/lines.txt"
        spread=$(line_spread "$dir/lines.txt" "100e-12 1100e-12" 0.7) || fail "self-test: known line spread failed"
        awk -v s="$spread" 'BEGIN { exit !(s > 4.99 && s < 5.01) }' || fail "self-test: spread of 5 ps read as $spread"
    done
    # Near end: a known response of the symbols, with 12 mV added on one
    # symbol after a fall at 2 ns, and 4 mV on a symbol away from it.
    awk 'BEGIN { s = 7; for (k = 0; k < 60; k++) { s = (s * 37 + 11) % 101; printf "%d %d 0 0\n", k, s % 4 } }' \
        > "$dir/symbols.txt"
    for order in "12 4" "-12 -4"; do
        awk -v list="$order" 'BEGIN { split(list, e, " ") }
            NR == FNR { level[FNR - 1] = $2; next }
            END {
                print "time v(side_p) v(side_n)"
                for (i = 0; i <= 60 * 16; i++) {
                    t = i * 1e-12 * 83.3333 / 16
                    k = int(i / 16) - 1
                    y = 0.01
                    if (k >= 1) y += 0.11 * (2 * level[k] - 3) - 0.03 * (2 * level[k - 1] - 3) + 0.01 * (2 * level[k + 1] - 3)
                    if (k == 26) y += e[1] / 1000
                    if (k == 45) y += e[2] / 1000
                    printf "%.6e %.6f %.6f\n", t, y / 2, -y / 2
                }
            }' "$dir/symbols.txt" "$dir/symbols.txt" > "$dir/near.txt"
        set -- $(near_excursion "$dir/near.txt" "$dir/symbols.txt" 0 83.3333e-12 2e-9) || fail "self-test: known near-end excursion failed"
        # The fit takes up part of the 4 mV, so the floor reads about 3 mV.
        near "$1" 12 1 && near "$2" 3.5 1 || fail "self-test: near-end excursion 12 mV and floor 4 mV read as $1 and $2"
    done
    head -3 "$dir/near.txt" > "$dir/near_short.txt"
    near_excursion "$dir/near_short.txt" "$dir/symbols.txt" 0 83.3333e-12 2e-9 > /dev/null 2>&1 \
        && fail "self-test: a near end too short to fit accepted"
    printf 'time a b\n0 0 0.7\n1e-12 x 0.7\n' > "$dir/garbled.txt"
    near_excursion "$dir/garbled.txt" "$dir/symbols.txt" 0 83.3333e-12 2e-9 > /dev/null 2>&1 \
        && fail "self-test: a near end without pad columns accepted"
    line_spread "$dir/garbled.txt" "0" 0.7 > /dev/null 2>&1 && fail "self-test: garbled line file accepted"
    : > "$dir/empty.txt"
    line_spread "$dir/empty.txt" "0" 0.7 > /dev/null 2>&1 && fail "self-test: empty line file accepted"
    printf 'time a b\n0 0 0.7\n1e-9 0 0.7\n2e-9 0 0.7\n' > "$dir/still.txt"
    line_spread "$dir/still.txt" "1e-12" 0.7 > /dev/null 2>&1 && fail "self-test: a fall with no switching line accepted"
    return 0
}

if [ "${1:-}" = "--self-test" ]; then
    self_test "${TMPDIR:-/tmp}/code_step_self_test.$$"
    echo "code_step.sh: self-test passed" >&2
    exit 0
fi

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

[ -n "${SIGNOFF_HEADER:-}" ] && [ -s "$SIGNOFF_HEADER" ] || fail "SIGNOFF_HEADER is not a readable file"
[ -n "${SIGNOFF_NETLIST:-}" ] && [ -s "$SIGNOFF_NETLIST" ] || fail "SIGNOFF_NETLIST is not a readable file"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
for file in circuits/parents/driver_side.sp benches/channel.sp; do
    [ -s "$root/$file" ] || fail "missing $root/$file"
done
for cell in tap_select predriver sst_segment code_register pad_inductor $buffer; do
    grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "cell $cell is not in $SIGNOFF_NETLIST"
done
for tool in lufrel-stimulus lufrel-measure; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is missing; run 'make build' first"
done
mkdir -p "$SIGNOFF_DIR" || fail "cannot create $SIGNOFF_DIR"
vdd=$(awk -F= 'tolower($1) ~ /^\.param +vdd *$/ { gsub(/ /, "", $2); print $2 }' "$SIGNOFF_HEADER")
[[ ${vdd:-} =~ ^[0-9.]+$ ]] || fail "no .param vdd in $SIGNOFF_HEADER"
self_test "$SIGNOFF_DIR/self_test"

calc() {
    awk "BEGIN { printf \"%.6e\", $1 }"
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# Symbol k leaves the stream sources at start + k UI. code_clk starts low,
# which passes the first codes at DC, and rises half a word before each fall.
# The logic's codes change a quarter word after each rise, as they would
# after its launch on the rise of clk_word. The run ends once 12 symbols
# after the last step have reached the far end, about 0.55 ns after they
# leave the sources.

start=50e-12
first_fall=$(calc "$start + $word / 2 + 2 * $ui")
after_ui=12
latency=0.55e-9

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

# PWL of one stream from the symbols file: main carries symbol k in UI k, pre
# symbol k+1 and post symbol k-1. Symbol 0 stands before the record.
stream_source() {
    local side=$1 stream=$2 shift_ui invert plane
    case $stream in *_pre) shift_ui=1 ;; *_post) shift_ui=-1 ;; *) shift_ui=0 ;; esac
    case $stream in m_*) plane=msb ;; *) plane=lsb ;; esac
    invert=0
    case $stream in *_pre|*_post) invert=1 ;; esac
    [ "$side" = n ] && invert=$(( 1 - invert ))
    awk -v shift="$shift_ui" -v invert=$invert -v plane=$plane -v vdd="$vdd" -v start="$start" -v ui="$ui" \
        -v e="$edge" -v name="Vsrc_${side}_$stream src_${side}_$stream 0" '
        /^#/ || NF == 0 { next }
        { level[n++] = $2 }
        END {
            if (n < 2) exit 2
            for (k = 0; k < n; k++) {
                j = k + shift
                j = j < 0 ? 0 : (j >= n ? n - 1 : j)
                b = plane == "msb" ? int(level[j] / 2) : level[j] % 2
                bit[k] = invert ? 1 - b : b
            }
            last = bit[0]
            printf "%s pwl(0 %g", name, last * vdd
            for (k = 1; k < n; k++) {
                if (bit[k] == last) continue
                t = start + k * ui
                printf " %.6e %g %.6e %g", t - e / 2, last * vdd, t + e / 2, bit[k] * vdd
                last = bit[k]
            }
            printf ")\n"
        }' "$work/symbols.txt"
}

# One side of the driver with its stream buffers.
side() {
    local side=$1 stream
    echo
    echo "* side $side"
    printf "Xside_%s %s_m_main %s_m_pre %s_m_post %s_l_main %s_l_pre %s_l_post side_%s %s%scode_clk vdd 0 driver_side\n" \
        $side $side $side $side $side $side $side $side "$sel_ports" "$code_ports"
    for stream in $streams; do
        echo "Xbuf_${side}_$stream 0 vdd_bench buf_${side}_$stream ${side}_$stream $buffer"
        echo "Rsrc_${side}_$stream src_${side}_$stream buf_${side}_$stream $stream_source_ohm"
        stream_source "$side" "$stream" || return 1
    done
}

# Codes of every group through their tie resistors, each bit a PWL that
# takes the next code a quarter word after each rise of code_clk.
code_sources() {
    local codes=($1) group bit k value last pwl t
    for group in mpu mpd lpu lpd; do
        for bit in 0 1 2 3 4 5; do
            last=$(( (codes[0] >> bit) & 1 ))
            pwl="pwl(0 $(calc "$last * $vdd")"
            for (( k = 1; k < ${#codes[@]}; k++ )); do
                value=$(( (codes[k] >> bit) & 1 ))
                [ "$value" = "$last" ] && continue
                t=$(calc "$first_fall + ($k - 1) * $word - $word / 4")
                pwl="$pwl $(calc "$t - $edge / 2") $(calc "$last * $vdd") $(calc "$t + $edge / 2") $(calc "$value * $vdd")"
                last=$value
            done
            echo "Vcode_$group$bit src_$group$bit 0 $pwl)"
            echo "Rcode_$group$bit src_$group$bit $group$bit $code_tie_ohm"
        done
    done
}

# code_clk: low at the start, high for half a word before each step's fall.
clock_source() {
    local steps=$1 k rise fall pwl="pwl(0 0"
    for (( k = 0; k < steps; k++ )); do
        fall=$(calc "$first_fall + $k * $word")
        rise=$(calc "$fall - $word / 2")
        pwl="$pwl $(calc "$rise - $edge / 2") 0 $(calc "$rise + $edge / 2") $vdd"
        pwl="$pwl $(calc "$fall - $edge / 2") $vdd $(calc "$fall + $edge / 2") 0"
    done
    echo "Vcode_clk src_code_clk 0 $pwl)"
    echo "Rcode_clk src_code_clk drv_code_clk $clock_source_ohm"
    echo "Xbuf_code_clk 0 vdd_bench drv_code_clk code_clk $buffer"
}

sel_ports=$(for group in m l; do for segment in 0 1 2 3 4 5 6; do printf '%ssel%d_0 %ssel%d_1 ' "$group" "$segment" "$group" "$segment"; done; done)
code_ports=$(for group in m l; do for net in pu pd; do for bit in 0 1 2 3 4 5; do printf '%s%s%d ' "$group" "$net" "$bit"; done; done; done)

select_ties() {
    local group segment bit level
    for group in m l; do
        for segment in 0 1 2 3 4 5 6; do
            for bit in 0 1; do
                level=$(( (selects >> (2 * segment + bit)) & 1 ))
                echo "R${group}sel${segment}_$bit $([ $level = 1 ] && echo vdd_bench || echo 0) ${group}sel${segment}_$bit $code_tie_ohm"
            done
        done
    done
}

write_deck() {
    local name=$1 codes=$2 steps stop
    steps=$(( $(echo $codes | wc -w) - 1 ))
    stop=$(calc "$first_fall + ($steps - 1) * $word + $latency + $after_ui * $ui")
    echo "* Lufrel code step $name: codes $codes under PRBS7 data"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/parents/driver_side.sp"
    echo ".include $root/benches/channel.sp"
    # The code registers' master nodes have no DC path at the operating point,
    # so every node gets 1 GOhm to ground. Source stepping solves the cold
    # operating point some ten times faster than gmin stepping.
    echo ".option abstol=1e-10 rshunt=1e9 noopiter gminsteps=0"
    echo
    echo "* supplies"
    echo "Vip    vdd       0 {vdd}"
    echo "Vbench vdd_bench 0 {vdd}"
    side p || return 1
    side n || return 1
    echo
    echo "* selects, codes and code clock"
    select_ties
    code_sources "$codes"
    clock_source $steps
    echo
    echo "* pad inductors, pads, channel and receiver (bench parts, never scaled)"
    echo "Xinductor_p side_p pad_p pad_inductor"
    echo "Xinductor_n side_n pad_n pad_inductor"
    echo "Cpad_np  pad_p  0      ${pad_ff}f"
    echo "Cpad_nn  pad_n  0      ${pad_ff}f"
    echo "Xchannel pad_p  pad_n  rx_p rx_n 0 channel"
    echo "Cpad_fp  rx_p   0      ${pad_ff}f"
    echo "Cpad_fn  rx_n   0      ${pad_ff}f"
    echo "Rrx_p    rx_p   rx_tap $rx_ohm"
    echo "Rrx_n    rx_n   rx_tap $rx_ohm"
    echo "Crx_tap  rx_tap 0      ${rx_tap_pf}p"
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_vecnames"
    echo "set wr_singlescale"
    echo "tran $tstep $stop 0 $tstep"
    echo "wrdata $work/$name.txt v(rx_p) v(rx_n) v(side_p) v(side_n) i(vip)"
    echo "wrdata $work/${name}_lines.txt$(for side in p n; do for group in mpu lpu; do for bit in 0 1 2 3 4 5; do
        printf ' v(xside_%s.%s_n%d)' $side $group $bit; done; done; for group in mpd lpd; do for bit in 0 1 2 3 4 5; do
        printf ' v(xside_%s.%s_en%d)' $side $group $bit; done; done; done)"
    echo ".endc"
    echo ".end"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

work=$SIGNOFF_DIR
longest=$(calc "$first_fall + $word + $latency + $after_ui * $ui")
symbols=$(awk -v t="$longest" -v s="$start" -v u="$ui" 'BEGIN { n = int((t - s) / u) + 4; print 8 * int((n + 7) / 8) }')
"$bin/lufrel-stimulus" --symbols "$symbols" --state 127 --period "$(calc "8 * $ui")" --first-launch "$start" \
    --edge "$edge" --vdd "$vdd" --out-deck "$work/unused_lines.inc" --out-symbols "$work/symbols.txt" \
    > "$work/stimulus.log" 2>&1 || fail "cannot write the PRBS7 symbols; see $work/stimulus.log"

TIMEFORMAT=%U
for name in $cases; do
    write_deck "$name" "${case_codes[$name]}" > "$work/$name.sp" || fail "cannot write the $name deck"
    { time ngspice -b "$work/$name.sp" > "$work/$name.log" 2>&1; } 2> "$work/cpu_$name.txt" \
        || fail "ngspice failed on the $name deck; see $work/$name.log"
    if grep -Eqi '^(error|fatal)|timestep too small|simulation interrupted|aborted|singular matrix|no convergence' \
        "$work/$name.log"; then
        fail "ngspice reported a fault on the $name deck; see $work/$name.log"
    fi
    [ -s "$work/$name.txt" ] && [ -s "$work/${name}_lines.txt" ] || fail "the $name deck wrote no waveform; see $work/$name.log"
done

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
# Each case is compared from the symbol that leaves the sources two UI before
# its first step's fall, because the code lines switch about 50 ps after the
# fall and the symbol in flight through the predrivers is the first a step
# can touch. Thresholds sit midway between the level means of the compared
# symbols at their sampling phase.

number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
errors=0
eye=""
spread=0
excursion=0
floor=0
for name in $cases; do
    skip=$(awk -v f="$first_fall" -v s="$start" -v u="$ui" 'BEGIN { print int((f - s) / u) - 2 }')
    "$bin/lufrel-measure" --wave "$work/$name.txt" --symbols "$work/symbols.txt" --pos "v(rx_p)" --neg "v(rx_n)" \
        --supply "i(vip)" --vdd "$vdd" --ui "$ui" --skip "$skip" --min-symbols $(( after_ui - 2 )) --origin "$start" \
        --max-latency-ui 12 > "$work/${name}_far.txt" 2> "$work/${name}_far.err" \
        || fail "cannot measure the far end of $name; see $work/${name}_far.err"
    case_errors=$(awk '$1 == "bit_errors" && $2 == "=" { print $3 }' "$work/${name}_far.txt")
    case_eye=$(awk '$1 == "eye_height_mv" && $2 == "=" { print $3 }' "$work/${name}_far.txt")
    [[ ${case_errors:-} =~ $number ]] && [[ ${case_eye:-} =~ $number ]] || fail "no far-end figures for $name"
    falls=$(awk -v f="$first_fall" -v w="$word" -v n="$(( $(echo ${case_codes[$name]} | wc -w) - 1 ))" \
        'BEGIN { for (k = 0; k < n; k++) printf "%.6e ", f + k * w }')
    case_spread=$(line_spread "$work/${name}_lines.txt" "$falls" "$vdd") || fail "cannot time the code lines of $name"
    read -r case_excursion case_floor <<< "$(near_excursion "$work/$name.txt" "$work/symbols.txt" "$start" "$ui" "$falls")" \
        && [[ ${case_excursion:-} =~ $number ]] && [[ ${case_floor:-} =~ $number ]] \
        || fail "cannot fit the near end of $name"
    echo "${name}_bit_errors = $case_errors"
    echo "${name}_eye_height_mv = $case_eye"
    echo "${name}_symbols_checked = $(awk '$1 == "symbols_checked" && $2 == "=" { print $3 }' "$work/${name}_far.txt")"
    echo "${name}_line_spread_ps = $case_spread"
    echo "${name}_near_excursion_mv = $case_excursion"
    echo "${name}_near_fit_floor_mv = $case_floor"
    echo "${name}_cpu_s = $(cat "$work/cpu_$name.txt")"
    errors=$(( errors + ${case_errors%.*} ))
    eye=$(awk -v a="$eye" -v b="$case_eye" 'BEGIN { print ((a == "" || b < a) ? b : a) }')
    spread=$(awk -v a="$spread" -v b="$case_spread" 'BEGIN { print (b > a ? b : a) }')
    excursion=$(awk -v a="$excursion" -v b="$case_excursion" 'BEGIN { print (b > a ? b : a) }')
    floor=$(awk -v a="$floor" -v b="$case_floor" 'BEGIN { print (b > a ? b : a) }')
done

echo "selects = $selects"
echo "rx_load_ohm = $rx_ohm"
echo "pad_cap_ff = $pad_ff"
echo "code_step_line_spread_ps = $spread"
echo "code_step_near_excursion_mv = $excursion"
echo "code_step_near_fit_floor_mv = $floor"
echo "code_step_bit_errors = $errors"
echo "code_step_eye_height_mv = $eye"
echo "cpu_s = $(cat "$work"/cpu_*.txt | awk '{ total += $1 } END { printf "%.1f", total }')"
