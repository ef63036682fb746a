#!/bin/bash
# ==============================================================================
# frontend.sh
# Calibration front end bench: offset, trim, kickback, sensed nodes
# ==============================================================================

set -u -o pipefail

ROOT=$PWD
TABLE=
SOURCE_OHM=200
CODE_OHM=1000
PAD_OHM=50
PAD_CAP_FF=200
REF_OHM=50
STROBE_PERIOD_NS=10.6667
STROBE_HIGH_NS=5.3333
STROBE_EDGE_PS=20
LOAD_FF=1
SAMPLE_NS=2.5
CHECK_MV=1
CHECK_CM="0.33 0.37"
KICK_STROBES=4
POLARITY_MV=150
OFFSET_WINDOW_MV=64
OFFSET_HALVINGS=10
OFFSET_RETRY_WINDOW_MV=192
OFFSET_RETRY_HALVINGS=12
STEP_WINDOW_MV=8
STEP_HALVINGS=6
STEP_RETRY_WINDOW_MV=24
STEP_RETRY_HALVINGS=8
STEP_GUESS_MV=1.2

# shared supply
SUPPLY_PINS=4
PIN_NH=1
PIN_MOHM=100
DECAP_PF=200
DECAP_MOHM=100
UI_PS=83.3333
STREAMS="m_main m_pre m_post l_main l_pre l_post"
STREAM_OHM=200
TIE_OHM=1000
LOAD_OHM=50
CENTER_TAP_PF=10
BUFFER=BUFx4_ASAP7_75t_R
PATTERN_START_PS=300
BIN_PS=20
REPLAY_LIMIT_PCT=10
SETTLE_NS=6
STROBE_ON_NS=1.2
STROBE_READ_NS=1.15
QUIET_WINDOW_MV=8
QUIET_HALVINGS=6
DATA_WINDOW_MV=4
DATA_HALVINGS=5

fail() {
    echo "frontend.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Shared-supply measurements
# ------------------------------------------------------------------------------

NUMBER='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'

# Flip point of each search from its decisions, one line "case search swap
# volts" each. Log lines are "@@ decision CASE SEARCH SWAP KNOB DEC". With
# swap low a decision of 1 puts node A above the tap, and the knob raises
# node A, so decisions rise with the knob. With swap high they fall. The flip
# lies between the highest knob read below and the lowest read above. A
# search without both, with crossed reads, or with a failed decision fails.
flip_points() {
    awk -v number="$NUMBER" '
        $1 != "@@" || $2 != "decision" { next }
        {
            if (NF != 7 || ($5 != 0 && $5 != 1) || $6 !~ number || ($7 != 0 && $7 != 1)) {
                print "unreadable decision line " NR ": " $0 > "/dev/stderr"; bad = 1; exit 1
            }
            key = $3 SUBSEP $4
            if (!(key in swap)) { order[n++] = key; swap[key] = $5; name[key] = $3 " " $4 }
            if ($5 != swap[key]) { print "search " $3 " " $4 " changes its swap" > "/dev/stderr"; bad = 1; exit 1 }
            above = ($5 == 0) ? ($7 == 1) : ($7 == 0)
            if (above) { if (!(key in hi) || $6 < hi[key]) hi[key] = $6 }
            else { if (!(key in lo) || $6 > lo[key]) lo[key] = $6 }
        }
        END {
            if (bad) exit 1
            if (n == 0) { print "no decisions" > "/dev/stderr"; exit 1 }
            for (k = 0; k < n; k++) {
                key = order[k]
                if (!(key in lo) || !(key in hi)) { print "search " name[key] " has no flip inside its window" > "/dev/stderr"; exit 1 }
                if (lo[key] >= hi[key]) { print "search " name[key] " reads above at " hi[key] " and below at " lo[key] > "/dev/stderr"; exit 1 }
                printf "%s %d %.6e\n", name[key], swap[key], (lo[key] + hi[key]) / 2
            }
        }' "$1"
}

# Largest shift of a data flip from the quiet flip of the same swap, in mV at
# node A (knob volts times the gain), as "largest_magnitude signed search".
flip_shift() {
    awk -v gain="$2" -v number="$NUMBER" '
        NF != 4 || $3 !~ /^[01]$/ || $4 !~ number { print "unreadable flip line " NR ": " $0 > "/dev/stderr"; bad = 1; exit 1 }
        BEGIN { n = 0 }
        $1 ~ /^quiet/ { if ($3 in quiet) { bad = 1; print "two quiet flips for swap " $3 > "/dev/stderr"; exit 1 } quiet[$3] = $4; next }
        { data[n] = $4; swap[n] = $3; name[n] = $2; n++ }
        END {
            if (bad) exit 1
            if (gain !~ number || gain <= 0 || gain > 1) { print "knob gain " gain " out of range" > "/dev/stderr"; exit 1 }
            if (!(0 in quiet) || !(1 in quiet)) { print "no quiet flip for both swaps" > "/dev/stderr"; exit 1 }
            if (n == 0) { print "no data flips" > "/dev/stderr"; exit 1 }
            for (k = 0; k < n; k++) {
                shift = 1000 * gain * (data[k] - quiet[swap[k]])
                if (k == 0 || shift * shift > worst * worst) { worst = shift; which = name[k] }
            }
            printf "%.4f %.4f %s\n", (worst < 0 ? -worst : worst), worst, which
        }' "$1"
}

# Peak-to-peak in mV of column a less column b ("-" for none) of a recorded
# wave between times t1 and t2.
ripple_pp() {
    awk -v a="$2" -v b="$3" -v t1="$4" -v t2="$5" -v number="$NUMBER" '
        NR == 1 { for (k = 1; k <= NF; k++) { if ($k == a) ca = k; if ($k == b) cb = k } next }
        {
            if (!ca || (b != "-" && !cb)) { bad = 1; exit 1 }
            if ($1 !~ number || $ca !~ number || (cb && $cb !~ number)) { bad = 1; exit 1 }
            if ($1 < t1 || $1 > t2) next
            v = $ca - (cb ? $cb : 0)
            if (!m++) lo = hi = v
            if (v < lo) lo = v
            if (v > hi) hi = v
        }
        END {
            if (bad || !ca || (b != "-" && !cb)) { print "unreadable wave for " a > "/dev/stderr"; exit 1 }
            if (m < 10) { print "only " m + 0 " points of " a " between " t1 " and " t2 > "/dev/stderr"; exit 1 }
            printf "%.4f\n", 1000 * (hi - lo)
        }' "$1"
}

# Averages of every column of a recorded wave over count bins of width
# from start, one line each (bin centre, then the columns), trapezoid by
# trapezoid so that the charge of a current is kept.
bin_wave() {
    awk -v start="$2" -v width="$3" -v count="$4" -v number="$NUMBER" '
        BEGIN { n = 0 }
        NR == 1 { print; columns = NF; next }
        {
            if (NF != columns) { bad = 1; exit 1 }
            for (c = 1; c <= NF; c++) if ($c !~ number) { bad = 1; exit 1 }
            if (n > 0 && $1 <= t[n - 1]) { bad = 1; exit 1 }
            t[n] = $1
            for (c = 2; c <= NF; c++) v[n, c] = $c
            n++
        }
        END {
            if (bad || n < 2 || t[0] > start || t[n - 1] < start + count * width) {
                print "wave unreadable or shorter than its bins" > "/dev/stderr"; exit 1
            }
            k = 0
            for (b = 0; b < count; b++) {
                lo = start + b * width; hi = lo + width
                for (c = 2; c <= columns; c++) sum[c] = 0
                while (k < n - 1 && t[k + 1] <= lo) k++
                for (j = k; j < n - 1 && t[j] < hi; j++) {
                    x = (t[j] > lo) ? t[j] : lo
                    z = (t[j + 1] < hi) ? t[j + 1] : hi
                    if (z <= x) continue
                    for (c = 2; c <= columns; c++) {
                        vx = v[j, c] + (v[j + 1, c] - v[j, c]) * (x - t[j]) / (t[j + 1] - t[j])
                        vz = v[j, c] + (v[j + 1, c] - v[j, c]) * (z - t[j]) / (t[j + 1] - t[j])
                        sum[c] += (vx + vz) / 2 * (z - x)
                    }
                }
                printf "%.6e", lo + width / 2
                for (c = 2; c <= columns; c++) printf " %.6e", sum[c] / width
                printf "\n"
            }
        }' "$1"
}

# Largest differences, in percent of the recorded peak to peak, between the
# on-die rails of a record and of its replay, both averaged over count bins
# of width from 0: vdd less vss, then vss.
replay_error() {
    bin_wave "$1" 0 "$3" "$4" > "$1.bins" && bin_wave "$2" 0 "$3" "$4" > "$2.bins" || return 1
    awk '
        FNR == 1 {
            file++
            for (k = 1; k <= NF; k++) { if ($k == "v(vdd)") d[file] = k; if ($k == "v(vss)") s[file] = k }
            if (!d[file] || !s[file]) { print "no rails in " FILENAME > "/dev/stderr"; bad = 1; exit 1 }
            next
        }
        file == 1 { rail[FNR] = $(d[1]) - $(s[1]); ground[FNR] = $(s[1]); n = FNR; next }
        {
            if (!(FNR in rail)) { bad = 1; exit 1 }
            e = $(d[2]) - $(s[2]) - rail[FNR]; if (e < 0) e = -e; if (e > erail) erail = e
            e = $(s[2]) - ground[FNR]; if (e < 0) e = -e; if (e > eground) eground = e
            m++
        }
        END {
            if (bad || m != n - 1 || n < 10) { print "the record and its replay differ in length" > "/dev/stderr"; exit 1 }
            for (k = 2; k <= n; k++) {
                if (k == 2 || rail[k] < rl) rl = rail[k]; if (k == 2 || rail[k] > rh) rh = rail[k]
                if (k == 2 || ground[k] < gl) gl = ground[k]; if (k == 2 || ground[k] > gh) gh = ground[k]
            }
            if (rh - rl <= 0 || gh - gl <= 0) { print "no ripple in the record" > "/dev/stderr"; exit 1 }
            printf "%.2f %.2f\n", 100 * erail / (rh - rl), 100 * eground / (gh - gl)
        }' "$1.bins" "$2.bins"
}

near() {
    awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; exit !(d <= tol && -d <= tol) }'
}

# Known answers of the shared-supply measurements, their signs and orders,
# and inputs that must fail.
self_test() {
    local dir=$1 flips result
    mkdir -p "$dir" || fail "cannot create $dir"

    # Searches about flips of +0.3 mV with swap low and -0.7 mV with swap high
    cat > "$dir/decisions.txt" <<END
@@ decision quiet 0 0 0 0
@@ decision quiet 1 1 0 0
@@ decision quiet 0 0 0.002 1
@@ decision quiet 1 1 -0.004 1
@@ decision quiet 0 0 0.0002 0
@@ decision quiet 1 1 -0.0006 0
@@ decision quiet 0 0 0.0004 1
@@ decision quiet 1 1 -0.0008 1
END
    flips=$(flip_points "$dir/decisions.txt") || fail "self-test: flip points of known decisions failed"
    [ "$(echo "$flips" | wc -l)" = 2 ] || fail "self-test: two searches read as '$flips'"
    set -- $(echo "$flips" | awk '$1 == "quiet" && $2 == 0 { print $4 } $1 == "quiet" && $2 == 1 { print $4 }')
    near "${1:-x}" 0.0003 1e-9 && near "${2:-x}" -0.0007 1e-9 || fail "self-test: known flips 0.3 and -0.7 mV read as '$flips'"
    awk '$4 == 0 { $7 = 1 - $7 } { print }' "$dir/decisions.txt" > "$dir/reversed.txt"
    flip_points "$dir/reversed.txt" > /dev/null 2>&1 && fail "self-test: decisions falling with swap low accepted"
    awk '$4 != 0 || $7 != 1' "$dir/decisions.txt" > "$dir/open.txt"
    flip_points "$dir/open.txt" > /dev/null 2>&1 && fail "self-test: a search with no read above accepted"
    awk 'NR == 3 { $7 = -1 } { print }' "$dir/decisions.txt" > "$dir/failed.txt"
    flip_points "$dir/failed.txt" > /dev/null 2>&1 && fail "self-test: a failed decision accepted"
    sed 's/-0.004 1$/-0.0x4 1/' "$dir/decisions.txt" > "$dir/garbled.txt"
    flip_points "$dir/garbled.txt" > /dev/null 2>&1 && fail "self-test: a garbled decision accepted"
    : > "$dir/empty.txt"
    flip_points "$dir/empty.txt" > /dev/null 2>&1 && fail "self-test: no decisions accepted"

    # Shifts at a gain of 0.5: +0.4 and -1.2 mV, the larger read in both orders
    printf 'quiet 0 0 0.001\nquiet 1 1 -0.002\ndata 0 0 0.0018\ndata 1 1 -0.0044\n' > "$dir/flips.txt"
    result=$(flip_shift "$dir/flips.txt" 0.5) || fail "self-test: shift of known flips failed"
    set -- $result
    near "$1" 1.2 1e-6 && near "$2" -1.2 1e-6 && [ "$3" = 1 ] || fail "self-test: known shift -1.2 mV of search 1 read as '$result'"
    printf 'quiet 0 0 0.001\nquiet 1 1 -0.002\ndata 1 1 -0.0044\ndata 0 0 0.0018\n' > "$dir/flips_turned.txt"
    result=$(flip_shift "$dir/flips_turned.txt" 0.5) || fail "self-test: shift of known flips failed"
    set -- $result
    near "$2" -1.2 1e-6 || fail "self-test: the larger shift missed with the searches turned, read as '$result'"
    printf 'quiet 0 0 0.001\nquiet 1 1 -0.002\ndata 0 0 0.0038\ndata 1 1 -0.0024\n' > "$dir/flips_positive.txt"
    result=$(flip_shift "$dir/flips_positive.txt" 0.5) || fail "self-test: shift of known flips failed"
    set -- $result
    near "$2" 1.4 1e-6 || fail "self-test: known shift +1.4 mV read as '$result'"
    grep -v '^quiet 1' "$dir/flips.txt" > "$dir/flips_no_quiet.txt"
    flip_shift "$dir/flips_no_quiet.txt" 0.5 > /dev/null 2>&1 && fail "self-test: a shift without its quiet flip accepted"
    flip_shift "$dir/flips.txt" 0 > /dev/null 2>&1 && fail "self-test: a knob gain of 0 accepted"
    sed 's/0.0018/0.00l8/' "$dir/flips.txt" > "$dir/flips_garbled.txt"
    flip_shift "$dir/flips_garbled.txt" 0.5 > /dev/null 2>&1 && fail "self-test: a garbled flip accepted"

    # 5 mV of sine on 0.7 V against 1 mV of sine on the ground: 8 mV peak to peak
    awk 'BEGIN { print "time v(vdd) v(vss)"
        for (k = 0; k <= 400; k++) { t = k * 1e-11; printf "%.6e %.6e %.6e\n", t, 0.7 + 0.005 * sin(6.2831853 * t / 1e-9), -0.001 * sin(6.2831853 * t / 1e-9) } }' > "$dir/rails.txt"
    result=$(ripple_pp "$dir/rails.txt" 'v(vdd)' 'v(vss)' 1e-9 3e-9) || fail "self-test: ripple of known rails failed"
    near "$result" 12 0.01 || fail "self-test: known rail ripple 12 mV read as $result"
    result=$(ripple_pp "$dir/rails.txt" 'v(vss)' - 1e-9 3e-9) || fail "self-test: ripple of a known ground failed"
    near "$result" 2 0.01 || fail "self-test: known ground ripple 2 mV read as $result"
    ripple_pp "$dir/rails.txt" 'v(vdd)' 'v(vss)' 5e-9 6e-9 > /dev/null 2>&1 && fail "self-test: ripple of an empty window accepted"
    ripple_pp "$dir/rails.txt" 'v(vdd)' 'v(gnd)' 1e-9 3e-9 > /dev/null 2>&1 && fail "self-test: ripple of a missing column accepted"
    awk 'NR == 150 { $2 = "0.7o" } { print }' "$dir/rails.txt" > "$dir/rails_garbled.txt"
    ripple_pp "$dir/rails_garbled.txt" 'v(vdd)' 'v(vss)' 1e-9 3e-9 > /dev/null 2>&1 && fail "self-test: a garbled wave accepted"

    # 2 mA for 5 ps in a 20 ps bin is 0.5 mA, the rest of the record 0
    printf 'time i(a)\n0 0\n1.0e-11 0\n1.0001e-11 2e-3\n1.5e-11 2e-3\n1.5001e-11 0\n1e-10 0\n' > "$dir/pulse.txt"
    result=$(bin_wave "$dir/pulse.txt" 0 20e-12 2 | awk 'NR == 2 { print $2 } NR == 3 { print $2 }' | tr '\n' ' ')
    set -- $result
    near "${1:-x}" 5e-4 2e-7 && near "${2:-x}" 0 1e-12 || fail "self-test: a known 10 fC in a 20 ps bin read as '$result'"
    bin_wave "$dir/pulse.txt" 0 20e-12 10 > /dev/null 2>&1 && fail "self-test: bins past the record accepted"
    sed '4s/2e-3/2e-3 1/' "$dir/pulse.txt" > "$dir/pulse_garbled.txt"
    bin_wave "$dir/pulse_garbled.txt" 0 20e-12 2 > /dev/null 2>&1 && fail "self-test: a garbled record accepted"

    # a replay whose ground is off by a tenth of the ground's 2 mV
    awk 'NR == 1 { print; next } { $3 += 0.0002; $2 += 0.0002; print }' "$dir/rails.txt" > "$dir/replay.txt"
    result=$(replay_error "$dir/rails.txt" "$dir/replay.txt" 20e-12 150) || fail "self-test: replay error of known rails failed"
    set -- $result
    near "${1:-x}" 0 1e-6 && near "${2:-x}" 10 0.2 || fail "self-test: known replay errors 0 and 10 % read as '$result'"
    awk 'NR == 1 { print; next } { $2 += 0.0006; print }' "$dir/rails.txt" > "$dir/replay_rail.txt"
    result=$(replay_error "$dir/rails.txt" "$dir/replay_rail.txt" 20e-12 150) || fail "self-test: replay error of known rails failed"
    set -- $result
    near "${1:-x}" 5 0.1 && near "${2:-x}" 0 1e-6 || fail "self-test: known replay errors 5 and 0 % read as '$result'"
    sed '1s/v(vss)/v(gnd)/' "$dir/replay.txt" > "$dir/replay_unnamed.txt"
    replay_error "$dir/rails.txt" "$dir/replay_unnamed.txt" 20e-12 150 > /dev/null 2>&1 && fail "self-test: a replay without its ground accepted"
    return 0
}

if [ "${1:-}" = "--self-test" ]; then
    self_test "${TMPDIR:-/tmp}/frontend_self_test.$$"
    echo "frontend.sh: self-test passed" >&2
    exit 0
fi

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# With --table FILE the bench measures only the comparator entries of the
# block table and appends them to FILE. --parents DIR takes the parent
# netlists from DIR, as bench mismatch gives them with their draws.
PARENTS=$ROOT/circuits/parents
while [ $# -gt 0 ]; do
    [ $# -ge 2 ] && [ -n "$2" ] || fail "usage: frontend.sh [--table FILE] [--parents DIR]"
    case $1 in
        --table)   TABLE=$2 ;;
        --parents) PARENTS=$2 ;;
        *)         fail "usage: frontend.sh [--table FILE] [--parents DIR]" ;;
    esac
    shift 2
done
if [ -n "$TABLE" ]; then
    touch "$TABLE" 2> /dev/null || fail "cannot write $TABLE"
fi

[ -n "${SIGNOFF_HEADER:-}" ] && [ -s "$SIGNOFF_HEADER" ] || fail "SIGNOFF_HEADER is not a readable file"
[ -n "${SIGNOFF_NETLIST:-}" ] && [ -s "$SIGNOFF_NETLIST" ] || fail "SIGNOFF_NETLIST is not a readable file"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
PARENT=$PARENTS/cal_frontend.sp
[ -s "$PARENT" ] || fail "missing $PARENT"
for cell in replica_leg ref_ladder sense_switch strongarm $([ -z "$TABLE" ] && echo tap_select predriver sst_segment code_register pad_inductor $BUFFER); do
    grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "cell $cell is not in $SIGNOFF_NETLIST"
done
mkdir -p "$SIGNOFF_DIR" || fail "cannot create $SIGNOFF_DIR"
VDD=$(awk -F= 'tolower($1) ~ /^\.param +vdd *$/ { gsub(/ /, "", $2); print $2 }' "$SIGNOFF_HEADER")
[[ ${VDD:-} =~ ^[0-9.]+$ ]] || fail "no .param vdd in $SIGNOFF_HEADER"
REF_SCALE=$(awk -F= 'tolower($1) ~ /^\.param +ref_scale *$/ { gsub(/ /, "", $2); print $2 }' "$SIGNOFF_HEADER")
[[ ${REF_SCALE:-} =~ ^[0-9.]+$ ]] || fail "no .param ref_scale in $SIGNOFF_HEADER"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# The strobe has 20 ps edges behind 200 Ohm, and the front end's own strobe
# gate shapes it. A kit buffer in its path stops ngspice on a time step at the
# tolerance below, within 40 strobes, and fails most operating points, so the
# bench leaves it out. Controls and codes hold still during a decision and
# come as levels through a resistance. The pads are driven through 50 Ohm, as
# by the driver, and carry the bench pad capacitance.
deck_netlist() {
    local b
    cat <<EOF
Lufrel calibration front end
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PARENT

* Flip points move by 1.4 mV from a relative tolerance of 1e-4 to 1e-6 and
* by under 0.03 mV from 1e-6 to 1e-7. The trapezoidal rule stops on its time
* step in the latch regeneration at ff, and gear does not. The comparator
* tail and the stack nodes of the select gates have only leakage to hold
* them with the strobe low, and at ff the operating point fails on them
* without a shunt. 10 GOhm on every node moves the ladder tap by 0.04 mV,
* and 1 GOhm moved it by 0.17 mV.
.options abstol=1e-10 reltol=1e-6 method=gear rshunt=1e10

* supplies
Vip    vdd       0 {vdd}

* strobe
Vsrc_strobe src_strobe 0 pulse(0 {vdd} 1n ${STROBE_EDGE_PS}p ${STROBE_EDGE_PS}p ${STROBE_HIGH_NS}n ${STROBE_PERIOD_NS}n)
Rsrc_strobe src_strobe cmp_strobe $SOURCE_OHM

* controls and codes
EOF
    echo "Vsrc_cal_enable src_cal_enable 0 {vdd}"
    echo "Rsrc_cal_enable src_cal_enable cal_enable $SOURCE_OHM"
    for b in sense_sel0 sense_sel1 sense_swap; do
        echo "Vsrc_$b src_$b 0 0"
        echo "Rsrc_$b src_$b $b $SOURCE_OHM"
    done
    for b in cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6 \
             rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5; do
        echo "Vsrc_$b src_$b 0 0"
        echo "Rsrc_$b src_$b $b $CODE_OHM"
    done
    cat <<EOF

* pads
Vsrc_pad_p src_pad_p 0 {vdd/2}
Rsrc_pad_p src_pad_p pad_p $PAD_OHM
Cpad_p     pad_p     0 ${PAD_CAP_FF}f
Vsrc_pad_n src_pad_n 0 {vdd/2}
Rsrc_pad_n src_pad_n pad_n $PAD_OHM
Cpad_n     pad_n     0 ${PAD_CAP_FF}f

* reference at node A
Rref ref 0 {$REF_OHM*ref_scale}

* output loads, one synchroniser input each
Cload_q  cmp_q  0 ${LOAD_FF}f
Cload_qb cmp_qb 0 ${LOAD_FF}f

Xfront cal_enable cmp_strobe sense_sel0 sense_sel1 sense_swap
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5
+ pad_p pad_n ref cmp_q cmp_qb vdd 0 cal_frontend
EOF
    [ "${1:-}" = seed ] && return
    cat <<EOF

* Every operating point starts from the seed, with the output latch in a
* held state. Left free, the operating point finds the latch balanced at
* VDD/2, and without the seed it takes gmin stepping, two thirds of the CPU.
.include nodeset.inc
EOF
}

# Node voltages of the seed's operating point as starting guesses, the
# output latch holding cmp_q low.
seed_nodes() {
    awk -v vdd="$VDD" '
        $2 != "=" || $1 ~ /#/ { next }
        $1 ~ /^xfront\.xcmp\.lq$/ || $1 == "cmp_q" { $3 = 0 }
        $1 ~ /^xfront\.xcmp\.(lqb|lqm|lqbm)$/ || $1 == "cmp_qb" { $3 = vdd }
        { printf ".nodeset v(%s)=%s\n", $1, $3; k++ }
        END { if (k < 20) exit 1 }' "$1"
}

# ------------------------------------------------------------------------------
# Control pieces
# ------------------------------------------------------------------------------

# Set the bits of a static code from the control vector named in $2.
set_code() {
    local prefix=$1 vector=$2 bits=$3 b weight=1
    for ((b = 0; b < bits; b++)); do
        echo "let bit = floor($vector/$weight) - 2*floor($vector/$((2 * weight)))"
        echo "alter vsrc_$prefix$b dc = $VDD*bit"
        weight=$((2 * weight))
    done
}

set_level() {
    echo "alter vsrc_$1 dc = $2"
}

# One strobe from the operating point, read after the decision. dec is 1 for
# cmp_q high and cmp_qb low, 0 for the reverse. A run that stops on its time
# step, or whose operating point fails, is repeated once with a shorter
# largest step. A run that still stops, or outputs that do
# not differ, count as a failure and read as 0. seen keeps -1 for them.
decide() {
    cat <<EOF
let dec = -1
let ran = 0
let attempt = 0
while attempt < 2
  if attempt = 0
    tran 10p ${SAMPLE_NS}n 0 20p
  else
    let retries = retries + 1
    tran 5p ${SAMPLE_NS}n 0 5p
  end
  let qv = -1
  let qbv = -1
  meas tran qv find v(cmp_q) at=$(awk -v t=$SAMPLE_NS 'BEGIN { printf "%.4g", t - 0.05 }')n
  meas tran qbv find v(cmp_qb) at=$(awk -v t=$SAMPLE_NS 'BEGIN { printf "%.4g", t - 0.05 }')n
  if qv > -1
    let attempt = 2
    let ran = 1
    if qv > $VDD/2
      if qbv < $VDD/2
        let dec = 1
      end
    else
      if qbv > $VDD/2
        let dec = 0
      end
    end
  else
    let attempt = attempt + 1
  end
  destroy all
end
let seen = dec
if ran = 0
  let stops = stops + 1
end
if dec < 0
  let fails = fails + 1
  let dec = 0
end
let decisions = decisions + 1
EOF
}

# Differential input at which the decision flips, searched over +-$1 mV
# about the vector named in $3 (0 when absent) in $2 halvings, pads P and N
# about the common mode in cm, swap low. A reversed output polarity in pol
# turns each decision. Leaves the flip point in flip (V), and counts in edges
# a flip point in the last step at either end of the window.
offset_search() {
    local centre=${3:-0}
    cat <<EOF
let lo = $centre - $1e-3
let hi = $centre + $1e-3
let step = 0
while step < $2
  let mid = (lo + hi)/2
  alter vsrc_pad_p dc = cm + mid/2
  alter vsrc_pad_n dc = cm - mid/2
$(decide | sed 's/^/  /')
  if pol < 0
    let dec = 1 - dec
  end
  if dec = 1
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let flip = (lo + hi)/2
if abs(flip - ($centre)) > $1e-3 - 2*(hi - lo)
  let edges = edges + 1
end
EOF
}

# Node voltage less the ladder tap at the code in the vector named in $3.
node_at() {
    local node=$1 prefix=$2 vector=$3 result=$4
    set_code "$prefix" "$vector" 6
    echo "op"
    echo "let $result = (v($node) - v(xfront.half))*1000"
    echo "destroy all"
}

# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------

control_vectors() {
    cat <<EOF
.control
set num_threads=1
let fails = 0
let stops = 0
let edges = 0
let decisions = 0
let retries = 0
let ran = 0
let seen = 0
let pol = 1
let attempt = 0
let dec = 0
let bit = 0
let lo = 0
let hi = 0
let mid = 0
let flip = 0
let step = 0
let cm = $VDD/2
let code = 64
let trial = 0
let wrong = 0
let below = 0
let above = 0
let at = 0
let swapped = 0
let keep = 0
let kick = 0
let centre = 0
let flip_64 = 0
let flip_48 = 0
let flip_80 = 0
let offset = 0
let trim_step = 0
EOF
}

deck_control() {
    local cm d swap expect
    local kick_end=$(awk -v p=$STROBE_PERIOD_NS -v k=$KICK_STROBES 'BEGIN { printf "%.5g", p * k }')
    control_vectors

    echo
    echo "* ladder tap against VDD/2"
    echo "op"
    echo "let ladder = (v(xfront.half) - $VDD/2)*1000"
    echo "echo @@ ladder_error_mv \$&ladder"
    echo "destroy all"

    echo
    echo "* offset at trim 64, and at 48 and 80 for the step"
    set_level sense_sel0 "$VDD"
    set_level sense_sel1 "$VDD"
    for code in 64 48 80; do
        echo "let code = $code"
        set_code cmp_trim code 7
        offset_search 32 11
        echo "let offset_$code = flip*1000"
        echo "echo @@ offset_trim${code}_mv \$&offset_$code"
    done
    echo "let trim_step = (offset_48 - offset_80)/32"
    echo "echo @@ trim_step_mv \$&trim_step"

    echo
    echo "* offset trim: VDD/2 on both inputs, a decision of inp above inn lowers the code"
    set_level sense_sel0 0
    set_level sense_sel1 0
    echo "let code = 0"
    for weight in 64 32 16 8 4 2 1; do
        echo "let trial = code + $weight"
        set_code cmp_trim trial 7
        decide
        echo "if dec = 0"
        echo "  let code = trial"
        echo "end"
    done
    echo "let trim_code = code"
    echo "echo @@ trim_code \$&trim_code"
    set_code cmp_trim trim_code 7

    echo
    echo "* residual offset at the trim found"
    set_level sense_sel0 "$VDD"
    set_level sense_sel1 "$VDD"
    echo "let cm = $VDD/2"
    offset_search 4 8
    echo "let residual = flip*1000"
    echo "echo @@ residual_offset_mv \$&residual"

    echo
    echo "* decisions at +-$CHECK_MV mV after trim, both swaps"
    for cm in $CHECK_CM; do
        for d in $CHECK_MV -$CHECK_MV; do
            for swap in 0 1; do
                # With swap high pad N goes to inp, so the expected decision turns.
                if [ "${d#-}" = "$d" ]; then expect=$((1 - swap)); else expect=$swap; fi
                echo "let cm = $cm"
                set_level sense_swap "$([ $swap = 1 ] && echo "$VDD" || echo 0)"
                echo "alter vsrc_pad_p dc = cm + ${d}e-3/2"
                echo "alter vsrc_pad_n dc = cm - ${d}e-3/2"
                decide
                echo "echo @@ check cm $cm mv $d swap $swap dec \$&dec"
                echo "if dec = $expect"
                echo "else"
                echo "  let wrong = wrong + 1"
                echo "end"
            done
        done
    done
    set_level sense_swap 0
    echo "echo @@ checked_decisions $(( $(echo $CHECK_CM | wc -w) * 4 ))"
    echo "echo @@ wrong_decisions \$&wrong"

    echo
    echo "* pull-up search: node A against VDD/2, both polarities"
    set_level sense_sel0 "$VDD"
    set_level sense_sel1 0
    echo "let code = 0"
    echo "let pd_code = 32"
    set_code rpd pd_code 6
    search_nodes rpu 1
    echo "let pu_code = code"
    echo "echo @@ node_a_code \$&pu_code"
    echo "let trial = pu_code - 1"
    node_at ref rpu trial below
    echo "let trial = pu_code + 1"
    node_at ref rpu trial above
    node_at ref rpu pu_code at
    echo "echo @@ node_a_below_mv \$&below"
    echo "echo @@ node_a_at_mv \$&at"
    echo "echo @@ node_a_above_mv \$&above"
    echo "let keep = 0"
    echo "if below < 0"
    echo "  if above > 0"
    echo "    let keep = 1"
    echo "  end"
    echo "end"
    echo "echo @@ node_a_within_one \$&keep"

    echo
    echo "* ladder kickback over $KICK_STROBES strobes, node A against VDD/2"
    echo "tran 10p ${kick_end}n 0 20p"
    echo "meas tran tap_rest find v(xfront.half) at=0.9n"
    echo "meas tran tap_high max v(xfront.half) from=0.9n to=${kick_end}n"
    echo "meas tran tap_low min v(xfront.half) from=0.9n to=${kick_end}n"
    echo "let kick = 1000*(tap_high - tap_rest)"
    echo "if tap_rest - tap_low > tap_high - tap_rest"
    echo "  let kick = 1000*(tap_rest - tap_low)"
    echo "end"
    echo "echo @@ ladder_kickback_mv \$&kick"
    echo "destroy all"

    echo
    echo "* pull-down search: node B against VDD/2, pull-up at the code found"
    set_level sense_sel0 0
    set_level sense_sel1 "$VDD"
    set_code rpu pu_code 6
    echo "let code = 0"
    search_nodes rpd 0
    echo "let pd_code = code"
    echo "echo @@ node_b_code \$&pd_code"
    echo "let trial = pd_code - 1"
    node_at xfront.node_b rpd trial below
    echo "let trial = pd_code + 1"
    node_at xfront.node_b rpd trial above
    node_at xfront.node_b rpd pd_code at
    echo "echo @@ node_b_below_mv \$&below"
    echo "echo @@ node_b_at_mv \$&at"
    echo "echo @@ node_b_above_mv \$&above"
    echo "let keep = 0"
    echo "if below > 0"
    echo "  if above < 0"
    echo "    let keep = 1"
    echo "  end"
    echo "end"
    echo "echo @@ node_b_within_one \$&keep"

    echo
    echo "echo @@ decisions \$&decisions"
    echo "echo @@ retried_runs \$&retries"
    echo "echo @@ failed_decisions \$&fails"
    echo "echo @@ window_edges \$&edges"
    echo "echo @@ done 1"
    echo ".endc"
}

# Comparator entries of the block table, through the pads at VDD/2 common
# mode. The flips at codes 48 and 80 are searched about the flip at 64 moved
# by 16 codes of a first guess of the step. Under mismatch the offset at trim
# 64 can pass 50 mV and the step can stray from the guess, so the polarity is
# read at 150 mV, and a flip found at a window's end is searched again over a
# window three times wider. One at the end of that fails the run.
table_control() {
    control_vectors
    echo
    echo "* output polarity: inp $POLARITY_MV mV above inn at trim 64"
    set_level sense_sel0 "$VDD"
    set_level sense_sel1 "$VDD"
    echo "let code = 64"
    set_code cmp_trim code 7
    echo "alter vsrc_pad_p dc = cm + ${POLARITY_MV}e-3/2"
    echo "alter vsrc_pad_n dc = cm - ${POLARITY_MV}e-3/2"
    decide
    echo "let pol = 0"
    echo "if seen = 1"
    echo "  let pol = 1"
    echo "end"
    echo "if seen = 0"
    echo "  let pol = -1"
    echo "end"
    echo "let fails = 0"
    echo "echo @@ polarity \$&pol"

    echo
    echo "* flips at trim 64, 48 and 80"
    echo "if pol = 0"
    echo "else"
    {
        echo "let edges_before = edges"
        offset_search $OFFSET_WINDOW_MV $OFFSET_HALVINGS
        echo "if edges > edges_before"
        echo "  let edges = edges_before"
        offset_search $OFFSET_RETRY_WINDOW_MV $OFFSET_RETRY_HALVINGS | sed 's/^/  /'
        echo "end"
        echo "let flip_64 = flip"
        for code in 48 80; do
            echo "let code = $code"
            set_code cmp_trim code 7
            echo "let centre = flip_64 - ($code - 64)*${STEP_GUESS_MV}e-3"
            echo "let edges_before = edges"
            offset_search $STEP_WINDOW_MV $STEP_HALVINGS centre
            echo "if edges > edges_before"
            echo "  let edges = edges_before"
            offset_search $STEP_RETRY_WINDOW_MV $STEP_RETRY_HALVINGS centre | sed 's/^/  /'
            echo "end"
            echo "let flip_$code = flip"
        done
        echo "let offset = -flip_64"
        echo "let trim_step = (flip_48 - flip_80)/32"
        echo "echo @@ offset_v \$&offset"
        echo "echo @@ trim_step_v \$&trim_step"
    } | sed 's/^/  /'
    echo "end"
    echo "echo @@ decisions \$&decisions"
    echo "echo @@ retried_runs \$&retries"
    echo "echo @@ failed_decisions \$&fails"
    echo "echo @@ window_edges \$&edges"
    echo "echo @@ stopped_runs \$&stops"
    echo "echo @@ done 1"
    echo ".endc"
}

# Six-bit search of one code, each trial decided with swap low and high. The
# bit is kept when the sensed node lies below VDD/2 (pull-up, $2 = 1) or
# above it (pull-down, $2 = 0), and when the two polarities disagree.
search_nodes() {
    local prefix=$1 rising=$2 weight
    for weight in 32 16 8 4 2 1; do
        echo "let trial = code + $weight"
        set_code "$prefix" trial 6
        set_level sense_swap 0
        decide
        echo "let swapped = dec"
        set_level sense_swap "$VDD"
        decide
        set_level sense_swap 0
        # dec with swap high is 1 when VDD/2 lies above the node.
        if [ "$rising" = 1 ]; then
            echo "if swapped = 1"
            echo "  if dec = 0"
            echo "    let trial = code"
            echo "  end"
            echo "end"
        else
            echo "if swapped = 0"
            echo "  if dec = 1"
            echo "    let trial = code"
            echo "  end"
            echo "end"
        fi
        echo "let code = trial"
    done
}

# ------------------------------------------------------------------------------
# Shared supply
# ------------------------------------------------------------------------------

# Symbols of one pattern period: full-swing toggling for the first half,
# level 0 for the second.
pattern_symbols() {
    awk -v n="$1" 'BEGIN { for (k = 0; k < n; k++) printf "%d ", (k < n / 2 && k % 2 == 0) ? 3 : 0 }'
}

# Logic value of a stream of one side for a symbol. Pre and post come
# inverted and side N takes the complement.
stream_bit() {
    local side=$1 stream=$2 level=$3 bit
    case $stream in m_*) bit=$(( level >> 1 )) ;; *) bit=$(( level & 1 )) ;; esac
    case $stream in *_pre|*_post) bit=$(( 1 - bit )) ;; esac
    [ "$side" = n ] && bit=$(( 1 - bit ))
    echo $bit
}

# PWL of one stream of one side: level 0 until the pattern starts, then the
# pattern for the periods given. Pre takes the next symbol, post the previous.
stream_pwl() {
    local side=$1 stream=$2 start=$3 periods=$4
    awk -v start="$start" -v ui="${UI_PS}e-12" -v vdd="$VDD" -v periods="$periods" -v symbols="$PATTERN" \
        -v shift="$(case $stream in *_pre) echo 1 ;; *_post) echo -1 ;; *) echo 0 ;; esac)" \
        -v bits="$(for level in 0 1 2 3; do stream_bit "$side" "$stream" $level; done | tr -d '\n')" 'BEGIN {
        n = split(symbols, s, " ")
        last = substr(bits, 1, 1)
        printf "pwl(0 %g", last * vdd
        for (k = -2; k < periods * n + 2; k++) {
            j = k + shift
            level = (j < 0 || j >= periods * n) ? 0 : s[j % n + 1]
            v = substr(bits, level + 1, 1)
            if (v == last) continue
            t = start + k * ui
            printf " %.6e %g %.6e %g", t - 10e-12, last * vdd, t + 10e-12, v * vdd
            last = v
        }
        printf ")"
    }'
}

# Board supply, package pins and on-die decoupling, with the IP's rails the
# on-die nodes vdd and vss. The decoupling is an ideal capacitor as a bench
# part, because it stands for the chip's decoupling around the slice, outside
# the IP, and its series resistance puts its corner at 8 GHz (20 ps).
supply_network() {
    local l r
    l=$(awk -v l=$PIN_NH -v n=$SUPPLY_PINS 'BEGIN { print l / n }')
    r=$(awk -v r=$PIN_MOHM -v n=$SUPPLY_PINS 'BEGIN { print r / n }')
    cat <<END
* board supply and package, $SUPPLY_PINS pins each for vdd and vss
Vboard   board_vdd 0       {vdd}
Lpkg_vdd board_vdd pkg_vdd ${l}n
Rpkg_vdd pkg_vdd   vdd     ${r}m
Lpkg_vss 0         pkg_vss ${l}n
Rpkg_vss pkg_vss   vss     ${r}m

* on-die decoupling
Cdecap   vdd       decap   ${DECAP_PF}p
Rdecap   decap     vss     ${DECAP_MOHM}m
END
}

# Reference resistor on the board between the ref pin and a vss pin of its
# own, which carries no driver current, with the knob in its return to move
# node A. Returned to the board ground beside the driver's ground pins, node A
# took half the ground bounce against the tap, and the flip moved by 2.7 mV
# at tt. Both pins carry the replica's steady 7 mA and under 0.2 mA of
# ripple, so their inductance is left out.
reference_return() {
    cat <<END
Rref_pin  ref        ref_board  ${PIN_MOHM}m
Rref      ref_board  knob       {$REF_OHM*ref_scale}
Vnode_a   knob       ret_board  0
Rret_pin  ret_board  vss        ${PIN_MOHM}m
END
}

# Front end at the node-A setting, its controls and codes levels from the
# logic on the same rails.
supply_front() {
    local b
    cat <<END
* front end, node A against VDD/2
Xfront cal_enable cmp_strobe sense_sel0 sense_sel1 sense_swap
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5
+ pad_p pad_n ref cmp_q cmp_qb vdd vss cal_frontend
$(reference_return)
Cload_q   cmp_q     vss  ${LOAD_FF}f
Cload_qb  cmp_qb    vss  ${LOAD_FF}f
Rtie_cal_enable vdd cal_enable $SOURCE_OHM
Rtie_sense_sel0 vdd sense_sel0 $SOURCE_OHM
Rtie_sense_sel1 vss sense_sel1 $SOURCE_OHM
Vsrc_sense_swap src_sense_swap vss 0
Rsrc_sense_swap src_sense_swap sense_swap $SOURCE_OHM
END
    for b in 0 1 2 3 4 5 6; do
        echo "Rtie_cmp_trim$b $( (( (TRIM >> b) & 1 )) && echo vdd || echo vss) cmp_trim$b $CODE_OHM"
    done
    for b in 0 1 2 3 4 5; do
        echo "Rtie_rpu$b $( (( (PU >> b) & 1 )) && echo vdd || echo vss) rpu$b $CODE_OHM"
        echo "Rtie_rpd$b $( (( (PD >> b) & 1 )) && echo vdd || echo vss) rpd$b $CODE_OHM"
    done
}

# Both driver sides at the replica codes, their streams through kit buffers
# on the bench supply, and the 100 Ohm load. The selects switch from the main
# stream to [-3 14 -3] 20 ps into the run, because the operating point with
# the FIR set takes a minute of gmin stepping.
supply_driver() {
    local side group k b stream code
    echo "* driver, its pins through sense sources"
    echo "Vdrv_vdd vdd drv_vdd 0"
    echo "Vdrv_vss drv_vss vss 0"
    echo "Vbench   bench_vdd 0 {vdd}"
    for side in p n; do
        echo
        echo "* driver side $side"
        printf "Xside_%s %s_m_main %s_m_pre %s_m_post %s_l_main %s_l_pre %s_l_post drv_%s" \
            $side $side $side $side $side $side $side $side
        for group in m l; do
            for k in 0 1 2 3 4 5 6; do printf " %ssel%s_0 %ssel%s_1" $group $k $group $k; done
        done
        for group in mpu mpd lpu lpd; do
            for b in 0 1 2 3 4 5; do printf " %s%s" $group $b; done
        done
        echo " code_clk drv_vdd drv_vss driver_side"
        echo "Xinductor_$side drv_$side pad_$side pad_inductor"
        for stream in $STREAMS; do
            echo "Xbuf_${side}_$stream 0 bench_vdd buf_${side}_$stream ${side}_$stream $BUFFER"
            echo "Rsrc_${side}_$stream src_${side}_$stream buf_${side}_$stream $STREAM_OHM"
            echo "Vsrc_${side}_$stream src_${side}_$stream 0 $(stream_pwl $side $stream "$PATTERN_START" 2)"
        done
    done
    echo
    echo "* selects and codes, static from the die rails"
    echo "Vfir fir vss pwl(0 0 20p 0 40p {vdd})"
    for group in m l; do
        for k in 0 1 2 3 4 5 6; do
            case $k in 0|2) set -- fir vss ;; 1|3) set -- vss fir ;; *) set -- vss vss ;; esac
            echo "Rsel_${group}${k}_0 $1 ${group}sel${k}_0 $TIE_OHM"
            echo "Rsel_${group}${k}_1 $2 ${group}sel${k}_1 $TIE_OHM"
        done
    done
    echo "Rcode_clk vss code_clk $TIE_OHM"
    for group in mpu mpd lpu lpd; do
        code=$([ "${group#?}" = pu ] && echo "$PU" || echo "$PD")
        for b in 0 1 2 3 4 5; do
            echo "Rcode_$group$b $( (( (code >> b) & 1 )) && echo vdd || echo vss) $group$b $TIE_OHM"
        done
    done
    cat <<END

* pads and the 100 Ohm load
Cpad_p  pad_p 0    ${PAD_CAP_FF}f
Cpad_n  pad_n 0    ${PAD_CAP_FF}f
Rload_p pad_p ctap $LOAD_OHM
Rload_n pad_n ctap $LOAD_OHM
Cctap   ctap  0    ${CENTER_TAP_PF}p
END
}

# Starting guesses for every node of one driver side on the main stream at
# level 0, its buffers included.
supply_driver_nodesets() {
    local side=$1 pad=$2 group k b x stream main
    for group in m l; do
        main=$(stream_bit "$side" ${group}_main 0)
        for k in 0 1 2 3 4 5 6; do
            awk -v main="$main" -v vdd="$VDD" -v pad="$pad" -v top="xside_$side" -v seg="$group$k" 'BEGIN {
                y = !main
                set("x" seg "_select.main_en", 1)
                set("x" seg "_select.main_en_mid", 1)
                set("x" seg "_select.main_off", 0)
                set("x" seg "_select.pre_off", 1)
                set("x" seg "_select.post_off", 1)
                set("x" seg "_select.main_up", !main ? 1 : y)
                set("x" seg "_select.main_down", main ? 0 : y)
                set("x" seg "_select.pre_up", 1)
                set("x" seg "_select.pre_down", 0)
                set("x" seg "_select.post_up", 1)
                set("x" seg "_select.post_down", 0)
                set(seg "_tap", y)
                set("x" seg "_predriver.mid", !y)
                set(seg "_gate", y)
                printf ".nodeset v(%s.x%s_segment.up)=%s v(%s.x%s_segment.dn)=%s\n", top, seg, pad, top, seg, pad
                for (b = 0; b < 6; b++)
                    printf ".nodeset v(%s.x%s_segment.up_leg%d)=%s v(%s.x%s_segment.dn_leg%d)=%s\n", top, seg, b, pad, top, seg, b, pad
            }
            function set(name, value) { printf ".nodeset v(%s.%s)=%g\n", top, name, value * vdd }'
        done
    done
    for group in mpu lpu; do
        for b in 0 1 2 3 4 5; do
            if (( (PU >> b) & 1 )); then x=0; else x=$VDD; fi
            echo ".nodeset v(xside_$side.${group}_n$b)=$x"
        done
    done
    # code registers with code_clk low: each master holds its input d, and
    # the pull-down registers take the inverted code
    for group in mpu mpd lpu lpd; do
        code=$([ "${group#?}" = pu ] && echo "$PU" || echo "$PD")
        awk -v code="$code" -v vdd="$VDD" -v reg="xside_$side.x${group}_register" -v side="xside_$side" -v group=$group 'BEGIN {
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
    for stream in $STREAMS; do
        x=$(awk -v b="$(stream_bit "$side" "$stream" 0)" -v vdd="$VDD" 'BEGIN { print b * vdd }')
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
    echo ".nodeset v(drv_$side)=$pad v(pad_$side)=$pad"
}

# Operating point of the front end alone at the node-A setting, from the
# main deck's netlist and seed, as starting guesses for the supply decks.
front_seed() {
    {
        deck_netlist
        echo ".control"
        echo "set num_threads=1"
        set_level sense_sel0 "$VDD"
        set_level sense_sel1 0
        echo "let trim = $TRIM"
        set_code cmp_trim trim 7
        echo "let pu = $PU"
        set_code rpu pu 6
        echo "let pd = $PD"
        set_code rpd pd 6
        echo "op"
        echo "print all > front_seed.txt"
        echo ".endc"
        echo ".end"
    } > "$SUPPLY_RUN/front_seed.sp"
    rm -f "$SUPPLY_RUN/front_seed.txt"
    (cd "$SUPPLY_RUN" && ngspice -b front_seed.sp > front_seed.log 2>&1) || return 1
    awk '$2 == "=" && ($1 ~ /^xfront\./ || $1 ~ /^(cmp_q|cmp_qb|ref)$/) { printf ".nodeset v(%s)=%s\n", $1, $3; k++ }
        END { if (k < 20) exit 1 }' "$SUPPLY_RUN/front_seed.txt" > "$SUPPLY_RUN/front_nodes.inc"
}

# PWL of one column of a recorded wave (time first, names in the first line):
# the value at start until begin, then the record from start to start +
# period repeated up to end.
replay_pwl() {
    awk -v column="$2" -v start="$3" -v period="$4" -v begin="$5" -v end="$6" -v number="$NUMBER" '
        BEGIN { n = 0 }
        NR == 1 { for (k = 1; k <= NF; k++) if ($k == column) c = k; next }
        !c || NF < c || $1 !~ number || $c !~ number { bad = 1; exit 1 }
        { t[n] = $1; v[n] = $c; n++ }
        END {
            if (bad || n < 10 || t[0] > start || t[n - 1] < start + period * (1 - 1e-6)) exit 1
            for (first = 0; t[first] < start; first++) ;
            for (last = first; last < n && t[last] < start + period * (1 - 1e-6); last++) ;
            printf "pwl(time, 0, %.6e, %.6e, %.6e", v[first], begin, v[first]
            for (shift = begin; shift < end; shift += period)
                for (k = first; k < last; k++)
                    printf "\n+ , %.6e, %.6e", shift + t[k] - start, v[k]
            printf ")\n"
        }' "$1"
}

# Front end on the supply network, with the driver as its recorded pin
# currents and pad voltages from the binned record: held at their start
# values until begin, then repeated.
replay_deck() {
    local record=$1 start=$2 period=$3 begin=$4 end=$5 column pwl
    echo "Lufrel front end on the shared supply, driver replayed"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PARENT"
    echo ".options abstol=1e-10 reltol=1e-6 method=gear rshunt=1e10"
    echo
    supply_network
    echo
    supply_front
    echo "Rsrc_strobe src_strobe cmp_strobe $SOURCE_OHM"
    echo
    echo "* driver, as its pin currents and pad voltages"
    for column in 'i(vdrv_vdd) Bdrv_vdd vdd 0 I' 'i(vdrv_vss) Bdrv_vss 0 vss I' 'v(pad_p) Bpad_p pad_p 0 V' 'v(pad_n) Bpad_n pad_n 0 V'; do
        set -- $column
        pwl=$(replay_pwl "$record" "$1" "$start" "$period" "$begin" "$end") || return 1
        echo "$2 $3 $4 $5 = $pwl"
    done
    echo
    cat "$SUPPLY_RUN/front_nodes.inc"
}

# Strobe PWL from the rise times in the schedule, high for STROBE_ON_NS.
strobe_pwl() {
    awk -v on="${STROBE_ON_NS}e-9" -v edge="${STROBE_EDGE_PS}e-12" -v vdd="$VDD" '
        BEGIN { printf "pwl(0 0" }
        { printf "\n+ %.6e 0 %.6e %g %.6e %g %.6e 0", $3 - edge / 2, $3 + edge / 2, vdd, $3 + on - edge / 2, vdd, $3 + on + edge / 2 }
        END { printf ")\n" }' "$1"
}

# Searches of one run, each strobe from the schedule (strobe, search, rise,
# swap). Every search halves its window about its centre, and the knob and
# swap of the next strobe are set while the comparator holds its decision.
# The transient stops at each read and resumes.
sar_control() {
    local case=$1 schedule=$2 window=$3 k j search rise swap first=1
    echo ".control"
    echo "set num_threads=1"
    echo "let fails = 0"
    echo "let dec = 0"
    echo "let qv = 0"
    echo "let qbv = 0"
    echo "let mid = 0"
    echo "let last = 0"
    echo "let va_high = 0"
    echo "let va_low = 0"
    echo "let gain = 0"
    for k in "${!centre[@]}"; do
        echo "let lo_$k = ${centre[$k]} - $window"
        echo "let hi_$k = ${centre[$k]} + $window"
    done
    if [ "$case" = quiet ]; then
        echo
        echo "* knob gain at node A"
        echo "alter vnode_a dc = 10e-3"
        echo "op"
        echo "let va_high = v(ref)"
        echo "destroy all"
        echo "alter vnode_a dc = -10e-3"
        echo "op"
        echo "let va_low = v(ref)"
        echo "destroy all"
        echo "let gain = (va_high - va_low)/20e-3"
        echo "echo @@ knob_gain \$&gain"
    fi
    while read -r j search rise swap; do
        echo
        echo "* strobe $j, search $search"
        echo "let mid = (lo_$search + hi_$search)/2"
        echo "alter vnode_a dc = mid"
        set_level sense_swap "$([ "$swap" = 1 ] && echo "$VDD" || echo 0)"
        echo "stop when time > $(awk -v t="$rise" -v r="$STROBE_READ_NS" 'BEGIN { printf "%.6e", t + r * 1e-9 }')"
        if [ $first = 1 ]; then
            echo "tran 10p $END_TIME 0 20p"
            first=0
        else
            echo "resume"
        fi
        echo "delete all"
        echo "let last = length(time) - 1"
        echo "let qv = v(cmp_q)[last]"
        echo "let qbv = v(cmp_qb)[last]"
        echo "let dec = -1"
        echo "if qv > $VDD/2"
        echo "  if qbv < $VDD/2"
        echo "    let dec = 1"
        echo "  end"
        echo "else"
        echo "  if qbv > $VDD/2"
        echo "    let dec = 0"
        echo "  end"
        echo "end"
        echo "if dec < 0"
        echo "  let fails = fails + 1"
        echo "end"
        echo "echo @@ decision $case $search $swap \$&mid \$&dec"
        # With swap low a decision of 1 puts node A above the tap.
        echo "if dec = $(( 1 - swap ))"
        echo "  let hi_$search = mid"
        echo "end"
        echo "if dec = $swap"
        echo "  let lo_$search = mid"
        echo "end"
    done < "$schedule"
    echo
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $case.txt v(vdd) v(vss) v(ref) v(xfront.half)"
    echo "echo @@ failed_decisions \$&fails"
    echo "echo @@ done 1"
    echo ".endc"
}

# Schedule of interleaved searches: for each phase, searches of swap low and
# high alternate, one strobe a pattern period, each search given its
# halvings. A phase starts one period after the last, so that every strobe
# has at least the low time it has within a phase.
schedule() {
    local begin=$1 halvings=$2 phases=$3
    awk -v begin="$begin" -v period="$PERIOD" -v halvings="$halvings" -v phases="$phases" 'BEGIN {
        np = split(phases, phase, " ")
        m = 0; j = 0
        for (p = 1; p <= np; p++) {
            for (h = 0; h < 2 * halvings; h++) {
                printf "%d %d %.6e %d\n", j, 2 * (p - 1) + h % 2, begin + m * period + phase[p], h % 2
                j++; m++
            }
            m++
        }
    }'
}

run_supply_deck() {
    local name=$1
    (cd "$SUPPLY_RUN" && ngspice -b $name.sp > $name.log 2>&1) || return 1
    ! grep -qiE 'fatal|simulation interrupted.*error|incomplete or empty netlist|unable to find definition|no such vector|timestep too small|singular matrix' \
        "$SUPPLY_RUN/$name.log"
}

# Node-A flips with data running and quiet, on one supply network.
supply_case() {
    local l_loop record phase_low phase_high k
    SUPPLY_RUN=$run/supply
    mkdir -p "$SUPPLY_RUN" || fail "cannot create $SUPPLY_RUN"

    # pattern period at the network's resonance, in whole pairs of UI
    l_loop=$(awk -v l=$PIN_NH -v n=$SUPPLY_PINS 'BEGIN { print 2 * l / n * 1e-9 }')
    PATTERN_UI=$(awk -v l="$l_loop" -v c="${DECAP_PF}e-12" -v ui="${UI_PS}e-12" \
        'BEGIN { t = 2 * 3.14159265 * sqrt(l * c); printf "%d", 2 * int(t / ui / 2 + 0.5) }')
    PATTERN=$(pattern_symbols "$PATTERN_UI")
    PERIOD=$(awk -v n="$PATTERN_UI" -v ui="$UI_PS" 'BEGIN { printf "%.6e", n * ui * 1e-12 }')
    awk -v p="$PERIOD" -v on="$STROBE_ON_NS" 'BEGIN { exit !(p >= (on + 0.6) * 1e-9) }' \
        || fail "a pattern period of $PERIOD s leaves the comparator too little reset time"
    PATTERN_START=${PATTERN_START_PS}e-12
    record=$(awk -v s="$PATTERN_START" -v ui="$UI_PS" 'BEGIN { printf "%.6e", s - 2 * ui * 1e-12 }')
    BINS=$(awk -v r="$record" -v p="$PERIOD" -v b="$BIN_PS" 'BEGIN { n = (r + p) / (b * 1e-12); printf "%d", (n == int(n) ? n : int(n) + 1) + 1 }')
    front_seed || fail "the front end's operating point at the node-A setting failed, see $SUPPLY_RUN/front_seed.log"

    # Driver with data on the network, recorded over one period from two UI
    # before the pattern starts, where the driver holds level 0 as it does
    # at the end of each period.
    {
        echo "Lufrel shared supply: driver with data and front end"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $PARENT"
        echo ".include $PARENTS/driver_side.sp"
        echo ".options abstol=1e-10"
        echo
        supply_network
        echo
        supply_driver
        echo
        supply_front
        echo "Vstrobe cmp_strobe vss 0"
        echo
        supply_driver_nodesets p "$(awk -v v="$VDD" 'BEGIN { print v / 4 }')"
        supply_driver_nodesets n "$(awk -v v="$VDD" 'BEGIN { print 3 * v / 4 }')"
        echo ".nodeset v(ctap)=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')"
        cat "$SUPPLY_RUN/front_nodes.inc"
        echo
        # Steps of at most 10 ps read 21 mV of ground ripple where 2 ps read 60.
        echo ".control"
        echo "set num_threads=1"
        echo "tran 2p $(awk -v n="$BINS" -v b="$BIN_PS" 'BEGIN { printf "%.6e", (n + 1) * b * 1e-12 }') 0 2p"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata drive.txt i(vdrv_vdd) i(vdrv_vss) v(pad_p) v(pad_n) v(vdd) v(vss) v(ref) v(xfront.half)"
        echo "echo @@ done 1"
        echo ".endc"
        echo ".end"
    } > "$SUPPLY_RUN/drive.sp" || fail "cannot write the drive deck"
    run_supply_deck drive && grep -q '^@@ done 1$' "$SUPPLY_RUN/drive.log" \
        || fail "the drive deck failed, see $SUPPLY_RUN/drive.log"
    # The replay takes the record averaged over 20 ps bins. Bins of 10 ps gave
    # the same flips at tt for half as much CPU again.
    bin_wave "$SUPPLY_RUN/drive.txt" 0 "${BIN_PS}e-12" "$BINS" > "$SUPPLY_RUN/drive_bins.txt" \
        || fail "cannot bin the drive record"

    # Replay check: the binned record from the start, on the front end alone,
    # must give the drive deck's vdd less vss within REPLAY_LIMIT_PCT of its
    # peak to peak, both averaged over four bins. The ground against the
    # board is printed and not held to it: spikes narrower than a bin come
    # out lower in the replay (18 % at tt), and node A and the tap both ride
    # on the die's vss.
    local first_bin whole
    first_bin=$(awk -v b="$BIN_PS" 'BEGIN { printf "%.6e", b / 2 * 1e-12 }')
    whole=$(awk -v n="$BINS" -v b="$BIN_PS" 'BEGIN { printf "%.6e", (n - 1) * b * 1e-12 }')
    {
        replay_deck "$SUPPLY_RUN/drive_bins.txt" "$first_bin" "$whole" "$first_bin" "$whole" || fail "cannot replay the drive record"
        echo "Vsrc_strobe src_strobe vss 0"
        echo ".control"
        echo "set num_threads=1"
        echo "tran 10p $(awk -v n="$BINS" -v b="$BIN_PS" 'BEGIN { printf "%.6e", n * b * 1e-12 }') 0 20p"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata check.txt v(vdd) v(vss)"
        echo "echo @@ done 1"
        echo ".endc"
        echo ".end"
    } > "$SUPPLY_RUN/check.sp" || fail "cannot write the replay check deck"
    run_supply_deck check && grep -q '^@@ done 1$' "$SUPPLY_RUN/check.log" \
        || fail "the replay check deck failed, see $SUPPLY_RUN/check.log"
    read -r SUPPLY_REPLAY_ERROR SUPPLY_REPLAY_GROUND_ERROR <<< "$(replay_error "$SUPPLY_RUN/drive.txt" "$SUPPLY_RUN/check.txt" \
        "$(( 4 * BIN_PS ))e-12" $(( (BINS - 1) / 4 )))"
    [[ ${SUPPLY_REPLAY_ERROR:-} =~ $NUMBER && ${SUPPLY_REPLAY_GROUND_ERROR:-} =~ $NUMBER ]] \
        || fail "cannot compare the replayed rails with the drive deck's"
    awk -v e="$SUPPLY_REPLAY_ERROR" -v l="$REPLAY_LIMIT_PCT" 'BEGIN { exit !(e <= l) }' \
        || fail "the replayed rail differs from the drive deck's by $SUPPLY_REPLAY_ERROR %, see $SUPPLY_RUN"

    # Each search strobes once a pattern period at one phase, so that all its
    # decisions see the same point of the settled ripple. The two phases are
    # where node A less the tap strays furthest down and up in the record.
    # The strobe is high 1.2 ns of every 2 ns against 5.3 of 10.7 ns in the
    # sequencer, and the quiet searches run the same timing, so the kickback
    # that builds up on the tap is common to both.
    read -r phase_low phase_high <<< "$(awk -v r="$record" -v p="$PERIOD" -v number="$NUMBER" '
        NR == 1 { for (k = 1; k <= NF; k++) { if ($k == "v(ref)") a = k; if ($k == "v(xfront.half)") h = k } next }
        $1 < r || $1 >= r + p { next }
        { d = $a - $h; if (!m++ || d < lo) { lo = d; tl = $1 } if (m == 1 || d > hi) { hi = d; th = $1 } }
        END { if (!a || !h || m < 10) exit 1; printf "%.6e %.6e\n", tl - r, th - r }' "$SUPPLY_RUN/drive.txt")" \
        || fail "cannot read node A in the drive record"
    [[ ${phase_low:-} =~ $NUMBER && ${phase_high:-} =~ $NUMBER ]] || fail "no strobe phases from the drive record"

    # Quiet: the driver's pins held at their values before the pattern. The
    # searches centre on the knob that brings node A to the tap in the main
    # deck, node_a_at_mv over a gain of about one half, because at ff a code
    # step is 8 mV.
    declare -g -A centre
    centre[0]=$(awk -v a="$NODE_A_AT_MV" 'BEGIN { printf "%.6e", -2 * a * 1e-3 }')
    centre[1]=${centre[0]}
    schedule 2e-9 "$QUIET_HALVINGS" 0 > "$SUPPLY_RUN/quiet_schedule.txt"
    END_TIME=$(awk 'END { printf "%.6e", $3 + 2e-9 }' "$SUPPLY_RUN/quiet_schedule.txt")
    {
        replay_deck "$SUPPLY_RUN/drive_bins.txt" "$record" "$PERIOD" 1 0 || fail "cannot replay the drive record"
        echo "Vsrc_strobe src_strobe vss $(strobe_pwl "$SUPPLY_RUN/quiet_schedule.txt")"
        sar_control quiet "$SUPPLY_RUN/quiet_schedule.txt" "${QUIET_WINDOW_MV}e-3"
        echo ".end"
    } > "$SUPPLY_RUN/quiet.sp" || fail "cannot write the quiet deck"
    run_supply_deck quiet && grep -q '^@@ done 1$' "$SUPPLY_RUN/quiet.log" \
        || fail "the quiet deck failed, see $SUPPLY_RUN/quiet.log"
    SUPPLY_GAIN=$(awk '$1 == "@@" && $2 == "knob_gain" { print $3 }' "$SUPPLY_RUN/quiet.log")
    [[ ${SUPPLY_GAIN:-} =~ $NUMBER ]] || fail "no knob gain in $SUPPLY_RUN/quiet.log"
    flip_points "$SUPPLY_RUN/quiet.log" > "$SUPPLY_RUN/quiet_flips.txt" || fail "no quiet flip points, see $SUPPLY_RUN/quiet.log"

    # Data: the pattern repeats from 0.1 ns. The network rings up with 2L/R,
    # 6.7 ns. The first strobe waits SETTLE_NS, and the halvings of 1 mV of
    # knob and under come after 14 ns, when under an eighth of the ring is
    # still to build, a tenth of a step.
    centre=()
    for k in 0 1 2 3; do
        centre[$k]=$(awk -v s=$(( k % 2 )) '$2 == s { print $4 }' "$SUPPLY_RUN/quiet_flips.txt")
    done
    schedule "$(awk -v s="$SETTLE_NS" -v p="$PERIOD" 'BEGIN { printf "%.6e", 0.1e-9 + p * int(s * 1e-9 / p + 1) }')" \
        "$DATA_HALVINGS" "$phase_low $phase_high" > "$SUPPLY_RUN/data_schedule.txt"
    END_TIME=$(awk 'END { printf "%.6e", $3 + 2e-9 }' "$SUPPLY_RUN/data_schedule.txt")
    {
        replay_deck "$SUPPLY_RUN/drive_bins.txt" "$record" "$PERIOD" 0.1e-9 "$END_TIME" || fail "cannot replay the drive record"
        echo "Vsrc_strobe src_strobe vss $(strobe_pwl "$SUPPLY_RUN/data_schedule.txt")"
        sar_control data "$SUPPLY_RUN/data_schedule.txt" "${DATA_WINDOW_MV}e-3"
        echo ".end"
    } > "$SUPPLY_RUN/data.sp" || fail "cannot write the data deck"
    run_supply_deck data && grep -q '^@@ done 1$' "$SUPPLY_RUN/data.log" \
        || fail "the data deck failed, see $SUPPLY_RUN/data.log"
    flip_points "$SUPPLY_RUN/data.log" > "$SUPPLY_RUN/data_flips.txt" || fail "no data flip points, see $SUPPLY_RUN/data.log"
    cat "$SUPPLY_RUN/quiet_flips.txt" "$SUPPLY_RUN/data_flips.txt" > "$SUPPLY_RUN/flips.txt"
    SUPPLY_SHIFT=$(flip_shift "$SUPPLY_RUN/flips.txt" "$SUPPLY_GAIN") || fail "cannot read the flip shift"
    SUPPLY_RIPPLE=$(ripple_pp "$SUPPLY_RUN/data.txt" 'v(vdd)' 'v(vss)' "$(head -1 "$SUPPLY_RUN/data_schedule.txt" | awk '{ print $3 }')" "$END_TIME") \
        || fail "cannot read the on-die ripple"
    SUPPLY_GROUND=$(ripple_pp "$SUPPLY_RUN/data.txt" 'v(vss)' - "$(head -1 "$SUPPLY_RUN/data_schedule.txt" | awk '{ print $3 }')" "$END_TIME") \
        || fail "cannot read the on-die ground ripple"
    SUPPLY_PHASES="$phase_low $phase_high"
}

supply_figures() {
    local phase_low phase_high shift signed search
    echo "supply_pins = $SUPPLY_PINS"
    echo "supply_pin_nh = $PIN_NH"
    echo "supply_pin_mohm = $PIN_MOHM"
    echo "decap_pf = $DECAP_PF"
    echo "decap_esr_mohm = $DECAP_MOHM"
    echo "supply_pattern_ui = $PATTERN_UI"
    read -r phase_low phase_high <<< "$SUPPLY_PHASES"
    echo "supply_strobe_phase_low_ps = $(awk -v t="$phase_low" 'BEGIN { printf "%.1f", t * 1e12 }')"
    echo "supply_strobe_phase_high_ps = $(awk -v t="$phase_high" 'BEGIN { printf "%.1f", t * 1e12 }')"
    echo "supply_replay_error_pct = $SUPPLY_REPLAY_ERROR"
    echo "supply_replay_ground_error_pct = $SUPPLY_REPLAY_GROUND_ERROR"
    echo "supply_knob_gain = $SUPPLY_GAIN"
    read -r shift signed search <<< "$SUPPLY_SHIFT"
    echo "supply_flip_shift_signed_mv = $signed"
    echo "supply_flip_shift_search = $search"
    echo "supply_flip_shift_mv = $shift"
    echo "supply_ripple_mv = $SUPPLY_RIPPLE"
    echo "supply_ground_ripple_mv = $SUPPLY_GROUND"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

run=$SIGNOFF_DIR
name=frontend
if [ -n "$TABLE" ]; then
    run=$SIGNOFF_DIR/frontend_table
    name=frontend_table
    mkdir -p "$run" || fail "cannot create $run"
fi
deck=$run/$name.sp
log=$run/$name.log
{
    deck_netlist
    echo
    if [ -n "$TABLE" ]; then table_control; else deck_control; fi
    echo ".end"
} > "$deck" 2> "$run/deck.err" || fail "cannot write the deck"
[ -s "$run/deck.err" ] && fail "writing the deck failed: $(head -1 "$run/deck.err")"

# seed: pads at VDD/2, trim 64, every other code 0
{
    deck_netlist seed
    echo ".control"
    echo "set num_threads=1"
    set_level sense_sel0 "$VDD"
    set_level sense_sel1 "$VDD"
    set_level cmp_trim6 "$VDD"
    echo "op"
    echo "print all > seed.txt"
    echo ".endc"
    echo ".end"
} > "$run/seed.sp" || fail "cannot write the seed deck"
rm -f "$run/seed.txt"
(cd "$run" && ngspice -b seed.sp > seed.log 2>&1) || fail "ngspice failed on the seed, see $run/seed.log"
grep -qiE 'fatal|simulation interrupted|could not be simulated' "$run/seed.log" && fail "the seed failed, see $run/seed.log"
seed_nodes "$run/seed.txt" > "$run/nodeset.inc" || fail "no node voltages in $run/seed.txt"

(cd "$run" && ngspice -b $name.sp > $name.log 2>&1) || fail "ngspice failed, see $log"
if grep -qiE 'fatal|simulation interrupted|incomplete or empty netlist|unable to find definition|no such vector|rhs .* invalid' "$log"; then
    fail "ngspice reported a failure, see $log"
fi
grep -q '^@@ done 1$' "$log" || fail "the control section did not finish, see $log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
value() {
    local name=$1 found
    found=$(awk -v n="$name" '$1 == "@@" && $2 == n { v = $3; k++ } END { if (k == 1) print v }' "$log")
    [[ $found =~ $number ]] || fail "cannot read $name from $log"
    echo "$found"
}

times > "$run/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/times.txt")
[[ $cpu =~ $number ]] || fail "cannot read the CPU time"

# A comparator whose outputs do not differ has a polarity of 0 and no offset.
if [ -n "$TABLE" ]; then
    [ "$(value stopped_runs)" = 0 ] || fail "runs stopped on their time step, see $log"
    polarity=$(value polarity)
    if [ "$polarity" = 0 ]; then
        echo "cmp_polarity = 0" | tee -a "$TABLE"
        fail "the comparator outputs are equal at 50 mV, so offset and step are not measured"
    fi
fi
failed=$(value failed_decisions)
[ "$failed" = 0 ] || fail "$failed decisions stopped or gave equal outputs, see $log"
edges=$(value window_edges)
[ "$edges" = 0 ] || fail "$edges flip points lie at the end of their search window, see $log"

if [ -n "$TABLE" ]; then
    {
        echo "cmp_offset_v = $(value offset_v)"
        echo "cmp_trim_step_v = $(value trim_step_v)"
        echo "cmp_polarity = $polarity"
    } > "$run/entries.txt"
    cat "$run/entries.txt" >> "$TABLE" || fail "cannot append to $TABLE"
    cat "$run/entries.txt"
    echo "decisions = $(value decisions), retried_runs = $(value retried_runs), cpu_s = $cpu" > "$run/summary.txt"
    exit 0
fi

echo "vdd_v = $VDD"
echo "ref_ohm = $(awk -v r=$REF_OHM -v s="$REF_SCALE" 'BEGIN { printf "%.2f", r * s }')"
echo "pad_ohm = $PAD_OHM"
echo "pad_cap_ff = $PAD_CAP_FF"
echo "load_ff = $LOAD_FF"
for name in ladder_error_mv offset_trim64_mv offset_trim48_mv offset_trim80_mv trim_step_mv trim_code residual_offset_mv checked_decisions \
            wrong_decisions ladder_kickback_mv node_a_code node_a_below_mv node_a_at_mv \
            node_a_above_mv node_a_within_one node_b_code node_b_below_mv node_b_at_mv \
            node_b_above_mv node_b_within_one decisions retried_runs; do
    echo "$name = $(value $name)"
done

# Shared supply at the codes and trim found above. A failure here leaves its
# figures out, and their rows fail, while the figures above stand.
TRIM=$(value trim_code)
PU=$(value node_a_code)
PD=$(value node_b_code)
NODE_A_AT_MV=$(value node_a_at_mv)
before=$cpu
if ! (supply_case && supply_figures > "$run/supply_figures.txt"); then
    echo "frontend.sh: the shared-supply case failed, so its figures are not printed" >&2
    : > "$run/supply_figures.txt"
fi
cat "$run/supply_figures.txt"
times > "$run/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/times.txt")
[[ $cpu =~ $number ]] || fail "cannot read the CPU time"
echo "supply_cpu_s = $(awk -v a="$cpu" -v b="$before" 'BEGIN { printf "%.1f", a - b }')"
echo "cpu_s = $cpu"
