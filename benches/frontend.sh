#!/bin/bash
# ==============================================================================
# frontend.sh
# Calibration front end bench: offset, trim, kickback, sensed nodes
# ==============================================================================

set -u -o pipefail

ROOT=$PWD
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

fail() {
    echo "frontend.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

[ -n "${SIGNOFF_HEADER:-}" ] && [ -s "$SIGNOFF_HEADER" ] || fail "SIGNOFF_HEADER is not a readable file"
[ -n "${SIGNOFF_NETLIST:-}" ] && [ -s "$SIGNOFF_NETLIST" ] || fail "SIGNOFF_NETLIST is not a readable file"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
PARENT=$ROOT/circuits/parents/cal_frontend.sp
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

* Decisions within 0.1 mV of the flip need a relative tolerance of 1e-5. At
* 1e-3 most runs stop on their time step during the latch regeneration.
.options abstol=1e-10 reltol=1e-5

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
             mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5; do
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
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5
+ pad_p pad_n ref cmp_q cmp_qb vdd 0 cal_frontend

* The output latch starts from a held state. Left free, the operating point
* finds it balanced at VDD/2, and it resolves with a step that stops the run.
.ic v(xfront.xcmp.lq)=0 v(xfront.xcmp.lqb)={vdd}
EOF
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
# step, or whose operating point fails, is repeated once at a tolerance of
# 1e-4 with a shorter largest step. A run that still stops, or outputs that do
# not differ, count as a failure and read as 0.
decide() {
    cat <<EOF
let dec = -1
let attempt = 0
while attempt < 2
  if attempt = 0
    tran 10p ${SAMPLE_NS}n 0 20p
  else
    let retries = retries + 1
    option reltol=1e-4
    tran 10p ${SAMPLE_NS}n 0 7p
    option reltol=1e-5
  end
  let qv = -1
  let qbv = -1
  meas tran qv find v(cmp_q) at=$(awk -v t=$SAMPLE_NS 'BEGIN { printf "%.4g", t - 0.05 }')n
  meas tran qbv find v(cmp_qb) at=$(awk -v t=$SAMPLE_NS 'BEGIN { printf "%.4g", t - 0.05 }')n
  if qv > -1
    let attempt = 2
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
if dec < 0
  let fails = fails + 1
  let dec = 0
end
let decisions = decisions + 1
EOF
}

# Differential input at which the decision flips, searched over +-$1 mV in
# $2 halvings, pads P and N about the common mode in cm, swap low. Leaves the
# flip point in flip (V).
offset_search() {
    cat <<EOF
let lo = -$1e-3
let hi = $1e-3
let step = 0
while step < $2
  let mid = (lo + hi)/2
  alter vsrc_pad_p dc = cm + mid/2
  alter vsrc_pad_n dc = cm - mid/2
$(decide | sed 's/^/  /')
  if dec = 1
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let flip = (lo + hi)/2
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

deck_control() {
    local cm d swap expect
    local kick_end=$(awk -v p=$STROBE_PERIOD_NS -v k=$KICK_STROBES 'BEGIN { printf "%.5g", p * k }')
    cat <<EOF
.control
set num_threads=1
let fails = 0
let decisions = 0
let retries = 0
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
EOF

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
    set_code mpd pd_code 6
    search_nodes mpu 1
    echo "let pu_code = code"
    echo "echo @@ node_a_code \$&pu_code"
    echo "let trial = pu_code - 1"
    node_at ref mpu trial below
    echo "let trial = pu_code + 1"
    node_at ref mpu trial above
    node_at ref mpu pu_code at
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
    set_code mpu pu_code 6
    echo "let code = 0"
    search_nodes mpd 0
    echo "let pd_code = code"
    echo "echo @@ node_b_code \$&pd_code"
    echo "let trial = pd_code - 1"
    node_at xfront.node_b mpd trial below
    echo "let trial = pd_code + 1"
    node_at xfront.node_b mpd trial above
    node_at xfront.node_b mpd pd_code at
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

deck=$SIGNOFF_DIR/frontend.sp
log=$SIGNOFF_DIR/frontend.log
{
    deck_netlist
    echo
    deck_control
    echo ".end"
} > "$deck" 2> "$SIGNOFF_DIR/deck.err" || fail "cannot write the deck"
[ -s "$SIGNOFF_DIR/deck.err" ] && fail "writing the deck failed: $(head -1 "$SIGNOFF_DIR/deck.err")"

(cd "$SIGNOFF_DIR" && ngspice -b frontend.sp > frontend.log 2>&1) || fail "ngspice failed, see $log"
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

failed=$(value failed_decisions)
[ "$failed" = 0 ] || fail "$failed decisions stopped or gave equal outputs, see $log"
times > "$SIGNOFF_DIR/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$SIGNOFF_DIR/times.txt")
[[ $cpu =~ $number ]] || fail "cannot read the CPU time"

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
