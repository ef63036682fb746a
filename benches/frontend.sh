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

fail() {
    echo "frontend.sh: $*" >&2
    exit 1
}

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
for cell in replica_leg ref_ladder sense_switch strongarm; do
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
echo "cpu_s = $cpu"
