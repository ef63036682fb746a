#!/usr/bin/env bash
# ==============================================================================
# views.sh
# IBIS tables of the driver at one corner
# ==============================================================================
set -euo pipefail

root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
# LUFREL_VIEWS=tables makes the tables alone, for make views
mode=${LUFREL_VIEWS:-${1:-check}}
codes_file=$root/views/ibis/codes.txt
ibis_file=$root/views/lufrel.ibs

fail() { echo "views: $*" >&2; exit 1; }
case $mode in check|tables) ;; *) fail "mode '$mode' is neither check nor tables" ;; esac
tool=$bin/lufrel-ibis
[ -x "$tool" ] || fail "$tool is missing; run 'make build' first"
[ -f "$codes_file" ] || fail "$codes_file is missing"
[ "$mode" = tables ] || [ -f "$ibis_file" ] || fail "$ibis_file is missing; run 'make views' first"
[ -f circuits/parents/driver_side.sp ] || fail "circuits/parents/driver_side.sp is missing"
for cell in sst_segment tap_select predriver BUFx4_ASAP7_75t_R; do
    grep -qi "^\.subckt $cell " "$netlist" || fail "cell $cell is not in $netlist"
done
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Bench values
# ------------------------------------------------------------------------------
# The serializer is left out. Each stream reaches its tap selects through a
# kit buffer driven by a 20 ps edge through its source resistance, so the
# predrivers see a real edge. Bench parts never scale with the corner.

code_tie_ohm=1000
stream_source_ohm=200
fixture_ohm=50
buffer=BUFx4_ASAP7_75t_R
edge=20e-12
rise_at=100e-12
fall_at=600e-12
stop=1.02e-9

# V-I sweep: a grid of 91 points from -0.735 V to 1.47 V, which holds -VDD to
# 2 VDD at every corner. The pull-up grid is read from the supply.
grid_low=-0.735
grid_high=1.47
grid_step=0.0245

read -r code_mpu code_mpd code_lpu code_lpd <<< "$(awk -v c="$corner" '$1 == c { print $2, $3, $4, $5 }' "$codes_file")"
[[ ${code_lpd:-} =~ ^[0-9]+$ ]] || fail "no codes for corner $corner in $codes_file"
declare -A code=([mpu]=$code_mpu [mpd]=$code_mpd [lpu]=$code_lpu [lpd]=$code_lpd)
for group in mpu mpd lpu lpd; do
    (( ${code[$group]} <= 63 )) || fail "code_$group ${code[$group]} is out of range"
done

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

sel_ports=$(for group in m l; do for segment in 0 1 2 3 4 5 6; do printf '%ssel%d_0 %ssel%d_1 ' "$group" "$segment" "$group" "$segment"; done; done)
code_ports=$(for group in m l; do for net in pu pd; do for bit in 0 1 2 3 4 5; do printf '%s%s%d ' "$group" "$net" "$bit"; done; done; done)
streams="m_main m_pre m_post l_main l_pre l_post"

# Logic value of one stream of side P at a level. Pre and post streams come
# inverted. Every segment takes the main stream.
stream_bit() {
    local stream=$1 level=$2 bit
    case $stream in m_*) bit=$(( level >> 1 )) ;; *) bit=$(( level & 1 )) ;; esac
    case $stream in *_pre|*_post) bit=$(( 1 - bit )) ;; esac
    echo $bit
}

simulate() {
    local name=$1
    TIMEFORMAT=%U
    { time ngspice -b "$work/$name.sp" > "$work/$name.log" 2> "$work/$name.err"; } 2> "$work/cpu_$name.txt" \
        || fail "ngspice failed on the $name deck; see $work/$name.log"
    if grep -Eqi '^(error|fatal)|timestep too small|simulation interrupted|aborted|singular matrix|no convergence' \
        "$work/$name.log" "$work/$name.err"; then
        fail "ngspice reported a fault on the $name deck; see $work/$name.log"
    fi
}

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

side_netlist() {
    local stream group net bit segment level
    echo "* Lufrel IBIS view: $1"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/circuits/parents/driver_side.sp"
    echo ".option abstol=1e-10 rshunt=1e9"
    # Source stepping solves the cold operating point some ten times faster
    # than gmin stepping on these stacks.
    echo ".option noopiter gminsteps=0"
    echo
    echo "Vip    vdd       0 {vdd}"
    echo "Vbench vdd_bench 0 {vdd}"
    echo
    echo "* side P, streams through kit buffers"
    echo "Xside_p p_m_main p_m_pre p_m_post p_l_main p_l_pre p_l_post pad_p $sel_ports$code_ports code_clk vdd 0 driver_side"
    for stream in $streams; do
        echo "Rsrc_$stream src_$stream buf_$stream $stream_source_ohm"
        echo "Xbuf_$stream 0 vdd_bench buf_$stream p_$stream $buffer"
    done
    echo
    echo "* static codes and selects, every segment on the main stream, code"
    echo "* registers' clock held low, which passes the codes at DC"
    echo "Rcode_clk 0 code_clk $code_tie_ohm"
    for group in m l; do
        for net in pu pd; do
            for bit in 0 1 2 3 4 5; do
                level=$(( (${code[$group$net]} >> bit) & 1 ))
                echo "V$group$net$bit src_$group$net$bit 0 $([ $level = 1 ] && echo "{vdd}" || echo 0)"
                echo "R$group$net$bit src_$group$net$bit $group$net$bit $code_tie_ohm"
            done
        done
        for segment in 0 1 2 3 4 5 6; do
            for bit in 0 1; do
                echo "R${group}sel${segment}_$bit 0 ${group}sel${segment}_$bit $code_tie_ohm"
            done
        done
    done
}

set_level() {
    local stream
    for stream in $streams; do
        echo "alter vsrc_$stream dc = $(calc "$(stream_bit $stream $1) * $vdd")"
    done
}

# ------------------------------------------------------------------------------
# Static deck: V-I tables and pad admittance
# ------------------------------------------------------------------------------
# A source holds pad_p, the driver node of side P. At each state the
# admittance is taken with the node at VDD/2, then the node is swept over the
# grid, a step past each end. The admittance gives C_comp, the driver's own
# capacitance at its node.

pulldown_from=$(calc "$grid_low - $grid_step")
pulldown_to=$(calc "$grid_high + $grid_step")
pullup_from=$(calc "$vdd - $grid_high - $grid_step")
pullup_to=$(calc "$vdd - $grid_low + $grid_step")
{
    side_netlist "static states, V-I and admittance"
    for stream in $streams; do
        echo "Vsrc_$stream src_$stream 0 0"
    done
    echo "Vforce pad_p 0 dc $(calc "$vdd / 2") ac 1"
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    for state in high low; do
        if [ $state = high ]; then set_level 3; else set_level 0; fi
        echo "op"
        echo "echo \"@@op $state \$&v(pad_p) \$&i(vforce)\""
        echo "ac dec 20 1e8 6e9"
        echo "let admittance_re = -real(i(vforce))"
        echo "let admittance_im = -imag(i(vforce))"
        echo "wrdata $work/admittance_$state.txt admittance_re admittance_im"
        if [ $state = high ]; then
            echo "dc vforce $pullup_from $pullup_to $grid_step"
        else
            echo "dc vforce $pulldown_from $pulldown_to $grid_step"
        fi
        echo "let current = -i(vforce)"
        echo "wrdata $work/vi_$state.txt current"
    done
    echo ".endc"
    echo ".end"
} > "$work/static.sp"

# ------------------------------------------------------------------------------
# Edge deck: V-t tables into the fixture
# ------------------------------------------------------------------------------
# The driver node rises at rise_at and falls at fall_at, into 50 Ohm to VSS
# and then to VDD. It carries the driver alone: the series pad inductor, the
# 200 fF pad and ESD and the package route lie beyond it.

{
    side_netlist "edges into the fixture"
    for stream in $streams; do
        low=$(calc "$(stream_bit $stream 0) * $vdd")
        high=$(calc "$(stream_bit $stream 3) * $vdd")
        printf 'Vsrc_%s src_%s 0 pwl(0 %s %s %s %s %s %s %s %s %s)\n' "$stream" "$stream" "$low" \
            "$(calc "$rise_at")" "$low" "$(calc "$rise_at + $edge")" "$high" \
            "$(calc "$fall_at")" "$high" "$(calc "$fall_at + $edge")" "$low"
    done
    echo "Rfixture pad_p fixture $fixture_ohm"
    echo "Vfixture fixture 0 dc 0"
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 1e-12 $stop"
    echo "wrdata $work/vt_vss.txt v(pad_p)"
    echo "alter vfixture dc = $vdd"
    echo "tran 1e-12 $stop"
    echo "wrdata $work/vt_vdd.txt v(pad_p)"
    echo ".endc"
    echo ".end"
} > "$work/edges.sp"

{
    echo "corner = $corner"
    echo "vdd = $vdd"
    echo "temp = $temp"
    for group in mpu mpd lpu lpd; do echo "code_$group = ${code[$group]}"; done
    echo "fixture_ohm = $fixture_ohm"
    echo "rise_at = $rise_at"
    echo "fall_at = $fall_at"
    echo "grid_low = $grid_low"
    echo "grid_high = $grid_high"
    echo "grid_step = $grid_step"
} > "$work/run.txt"

# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------

echo "fixture_ohm = $fixture_ohm"
echo "stream_source_ohm = $stream_source_ohm"
for group in mpu mpd lpu lpd; do echo "code_$group = ${code[$group]}"; done

simulate static
simulate edges
"$tool" tables --run "$work" > "$work/tables.txt" || fail "cannot build the tables; see $work"
cat "$work/tables.txt"
if [ "$mode" = check ]; then
    "$tool" compare --run "$work" --ibis "$ibis_file" > "$work/compare.txt" || fail "cannot compare with $ibis_file"
    cat "$work/compare.txt"
fi
