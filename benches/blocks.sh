#!/usr/bin/env bash
# ==============================================================================
# blocks.sh
# Block tables, codes and driver figures at one corner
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
ref_scale=${SIGNOFF_REF_SCALE:?SIGNOFF_REF_SCALE is not set}
part=${1:-blocks}

fail() { echo "blocks: $*" >&2; exit 1; }
# Part lane is the block steps of bench lane: the same steps with no
# temperature ramp and no other data mode, whose rows belong to bench blocks
# alone.
case $part in
    blocks|lane) ;;
    *) fail "part '$part' is unknown; 'blocks' runs every step, 'lane' every step but the ramp and the other data modes" ;;
esac
tool=$bin/lufrel-driver
[ -x "$tool" ] || fail "$tool is missing; run 'make build' first"
for file in circuits/parents/serializer.sp circuits/parents/driver_side.sp circuits/parents/lane_top.sp \
            benches/channel.sp benches/op_nodeset.awk benches/serializer.sh; do
    [ -f "$file" ] || fail "$file is missing"
done
for cell in sst_segment pad_inductor tap_select predriver latch_mux2 retime_latch mux4 clock_buffer BUFx4_ASAP7_75t_R; do
    grep -qi "^\.subckt $cell " "$netlist" || fail "cell $cell is not in $netlist"
done
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Bench values
# ------------------------------------------------------------------------------
# Bench parts never scale with the corner. The reference alone follows
# ref_scale, within its 1 % tolerance.

ref_ohm=$(awk -v s="$ref_scale" 'BEGIN { printf "%.6g", 50 * s }')
lane_source_ohm=100    # clocks and data into the kit buffers of the tap run
edge=20e-12

ui=83.3333e-12
period=666.667e-12
ckh_first=200e-12
ck0_offset=220e-12
launch=45e-12
# Steps of 2 ps read the LSB taps 0.01 off a 1 ps run at tt, and the MSB
# taps within 0.001.
tstep=1p

# The isolated MSB symbol sits in window 3 and the LSB symbol in window 2 of
# the next group, so both cross the retimed seam on their way out.
msb_symbol=3
lsb_symbol=10
symbols=24

# The model refuses a timing table with a crossing missing, and the serializer
# bench's short record gives every 4:1 output a rising and a falling crossing
# in each window, early and late, from four clk_half cycles on.
serializer_cycles=4

# The ramp crosses 0 to 105 C in 5 ms, about 13 tracking intervals at the
# interval floor. A die under a full power step warms over milliseconds to
# seconds, so 21 C a ms is far faster than any part meets.
ramp_ms=5

# leg, comparator and level decks shared with bench mismatch
parents=$root/circuits/parents
# shellcheck source=benches/driver_decks.sh
source "$root/benches/driver_decks.sh"

echo "ref_ohm = $ref_ohm"
echo "load_ohm = $(( 2 * load_ohm ))"
echo "pad_cap_bench_ff = $pad_ff"
echo "rx_load_ohm = 50"
echo "rx_tap_pf = $tap_pf"

# ==============================================================================
# First pass: conductance tables and comparator entries
# ==============================================================================

measure_tables

# Held codes (below) take no comparator, because the link model does not run.
held=${BLOCKS_HELD_CODES:-}
if [ -n "$held" ]; then
    echo "blocks: no comparator entries with held codes" >&2
else
    measure_comparator
fi

# ==============================================================================
# Tables at the other ends of the temperature range
# ==============================================================================
# The ramp runs between the specification's temperature ends. Each end apart
# from the corner's own takes leg tables of its own, with the comparator
# entries of the corner's temperature: every tracking pass trims the
# comparator again, and the model keeps one offset.

ramp_cold=0
ramp_hot=105
ramp_steps=""
declare -A ramp_table=()
ramp_ends="$ramp_cold $ramp_hot"
[ "$part" = lane ] && ramp_ends=""
for end in $ramp_ends; do
    if awk -v a="$end" -v b="$temp" 'BEGIN { exit !(a == b) }'; then
        ramp_table[$end]=$work/blocks.txt
    elif [ -z "$held" ]; then
        measure_tables "$end"
        grep -E '^cmp_[a-z_]+ = ' "$work/blocks.txt" >> "$work/blocks_${end}c.txt" \
            || fail "the table holds no comparator entries to copy to $end C"
        ramp_table[$end]=$work/blocks_${end}c.txt
        ramp_steps+=" tables_${end}c"
    fi
done

# ==============================================================================
# Codes
# ==============================================================================
# The link model finds the codes through the logic once the table holds the
# replica and the comparator. Until then the codes that null each target are
# read from the tables themselves.

model=$bin/lufrel-link
model_ready=0
if [ -x "$model" ] && grep -q '^g_rep_pu ' "$work/blocks.txt" && grep -q '^cmp_offset_v ' "$work/blocks.txt"; then
    model_ready=1
fi

# BLOCKS_HELD_CODES names the calibration file of another run, whose codes the
# driver is then measured at. Such a run writes no calibration file and no
# model figures, so neither the lane nor a sign-off row can take it for its own.
if [ -n "$held" ]; then
    "$tool" held-codes --calibration "$held" --out "$work/codes.txt" || fail "cannot hold the codes of $held"
    echo "blocks: codes held from $held" >&2
    echo "codes_source = held"
    model_ready=0
elif [ $model_ready = 1 ]; then
    "$model" --blocks "$work/blocks.txt" --calibration "$work/calibration.txt" > "$work/model_codes.txt" \
        || fail "the link model failed; see $work/model_codes.txt"
    cat "$work/model_codes.txt"
    cp "$work/calibration.txt" "$work/codes.txt"
    echo "codes_source = model"
    # A sequence that ended in error leaves the driver no calibrated codes,
    # so nothing measured at its codes would be a figure of the part: the
    # bench prints the calibration's own figures and stops, and every row at
    # the codes then fails for want of its figure.
    cal_done=$(figure cal_done "$work/model_codes.txt")
    cal_error=$(figure cal_error "$work/model_codes.txt")
    [[ $cal_done =~ ^[01]$ && $cal_error =~ ^[01]$ ]] \
        || fail "the link model printed no cal_done and cal_error of 0 or 1; see $work/model_codes.txt"
    if [ "$cal_done" != 1 ] || [ "$cal_error" != 0 ]; then
        echo "blocks: the calibration did not finish (cal_done $cal_done, cal_error $cal_error, cause $(figure cause "$work/model_codes.txt")), so the driver is not measured at its codes" >&2
        for step in tables comparator; do
            [ -f "$work/cpu_$step.txt" ] && echo "cpu_${step}_s = $(cat "$work/cpu_$step.txt")"
        done
        exit 0
    fi
else
    "$tool" codes --blocks "$work/blocks.txt" --out "$work/codes.txt" > "$work/codes_table.txt" \
        || fail "cannot find the codes on the tables"
    cat "$work/codes_table.txt"
    echo "codes_source = table"
fi
read_codes "$work/codes.txt"
for group in mpu mpd lpu lpd; do
    echo "code_$group = ${code[$group]}"
    echo "code_${group}_spare = $(( ${code[$group]} < 63 - ${code[$group]} ? ${code[$group]} : 63 - ${code[$group]} ))"
done

# ==============================================================================
# Driver levels, impedance and return loss at the codes
# ==============================================================================

measure_levels

# ==============================================================================
# Isolated symbols through the serializer, both sides and the channel
# ==============================================================================
# The lane deck runs from a seeded operating point, as bench lane does: the
# lane with its inputs fed straight through the source resistors, and the
# kit buffers alone, each solve at once and seed the whole deck. Ammeters
# between each driver side and its pad give the current that, with the pad
# voltage, makes each side's source for the linear channel run.

# The symbols are launched from the first clk_half cycle, because the run
# costs about 100 CPU s a ns. The serializer flushes its power-up state within
# about 0.4 ns, long before the MSB symbol reaches the pads.
first_launch=$(awk -v a="$ckh_first" -v b="$launch" 'BEGIN { print a + b }')
"$tool" stimulus --symbols $symbols --msb-symbol $msb_symbol --lsb-symbol $lsb_symbol --period $period \
    --first-launch "$first_launch" --edge $edge --vdd "$vdd" --out-deck "$work/data.inc" > "$work/launch.txt" \
    || fail "cannot write the isolated-symbol stimulus"
msb_origin=$(figure msb_origin_s "$work/launch.txt")
lsb_origin=$(figure lsb_origin_s "$work/launch.txt")
spacing=$(awk -v m=$msb_symbol -v l=$lsb_symbol -v u=$ui 'BEGIN { print (l - m) * u }')

statics ffe > "$work/codes.inc"

inputs="$(for plane in m l; do for latch in 0 1 2 3; do printf 'd%s%d_0 d%s%d_1 ' "$plane" "$latch" "$plane" "$latch"; done; done)"
data_ports=${inputs% }
inputs+="ckh ckhb ck0 ck90 ck180 ck270"
for net in $inputs; do
    printf 'Rs_%s src_%s drv_%s %s\n' "$net" "$net" "$net" $lane_source_ohm
    printf 'Xb_%s 0 vdd_bench drv_%s %s %s\n' "$net" "$net" "$net" $buffer
done > "$work/drivers.inc"
for net in $inputs; do
    printf 'Rs_%s src_%s %s %s\n' "$net" "$net" "$net" $lane_source_ohm
done > "$work/shorts.inc"

# Every clock starts in its running state, so the operating point sees a valid
# set of phases and no latch is left open on both sides.
clock_source() {
    awk -v name="$1" -v first="$2" -v period="$3" -v edge="$edge" 'BEGIN {
        while (first >= period) first -= period
        if (first >= period / 2) form = sprintf("{vdd} 0 %.6g", first - period / 2)
        else form = sprintf("0 {vdd} %.6g", first)
        printf "V%s src_%s 0 PULSE(%s %.6g %.6g %.6g %.6g)\n", name, name, form, edge, edge, period / 2 - edge, period }'
}
{
    clock_source ckh "$ckh_first" "$period"
    clock_source ckhb "$(awk -v a="$ckh_first" -v p="$period" 'BEGIN { print a + p / 2 }')" "$period"
    for phase in 0 1 2 3; do
        clock_source "ck$((phase * 90))" "$(awk -v a="$ckh_first" -v o="$ck0_offset" -v u="$ui" -v k="$phase" \
            'BEGIN { print a + o + k * u }')" "$(awk -v p="$period" 'BEGIN { print p / 2 }')"
    done
} > "$work/clocks.inc"
sed -i 's/ vss_bench / 0 /' "$work/data.inc"

# The run ends once the LSB symbol has left the driver, which its source
# needs, and the MSB symbol's far-end cursors have arrived.
stop=$(awk -v l="$lsb_origin" -v u="$ui" 'BEGIN { printf "%.6g", l + 17 * u }')

lane_deck() {
    local mode=$1
    echo "* Lufrel lane ($mode): isolated symbols through serializer, drivers, pads and channel"
    echo ".include $header"
    echo ".include $netlist"
    if [ "$mode" != buffers ]; then
        echo ".include $root/circuits/parents/serializer.sp"
        echo ".include $root/circuits/parents/driver_side.sp"
        echo ".include $root/circuits/parents/lane_top.sp"
        echo ".include $root/benches/channel.sp"
    fi
    echo
    echo "Vip    vdd       0 {vdd}"
    echo "Vbench vdd_bench 0 {vdd}"
    echo ".include $work/clocks.inc"
    echo ".include $work/data.inc"
    echo ".include $work/$([ "$mode" = ip ] && echo shorts.inc || echo drivers.inc)"
    if [ "$mode" != buffers ]; then
        echo ".include $work/codes.inc"
        echo
        echo "Xlane $data_ports ckh ckhb ck0 ck90 ck180 ck270"
        echo "+ $sel_ports"
        echo "+ $code_ports code_clk side_p side_n vdd 0 lane_top"
        echo
        echo "* ammeters, pads, channel and receiver (bench parts, never scaled)"
        echo "Vout_p   side_p padp   0"
        echo "Vout_n   side_n padn   0"
        echo "Cpad_np  padp   0      ${pad_ff}f"
        echo "Cpad_nn  padn   0      ${pad_ff}f"
        echo "Xchannel padp   padn   rx_p rx_n 0 channel"
        echo "Cpad_fp  rx_p   0      ${pad_ff}f"
        echo "Cpad_fn  rx_n   0      ${pad_ff}f"
        echo "Rrx_p    rx_p   rx_tap 50"
        echo "Rrx_n    rx_n   rx_tap 50"
        echo "Crx_tap  rx_tap 0      ${tap_pf}p"
    fi
    echo
    # The kit buffers and the dynamic latch nodes have no DC path at the
    # operating point, so every node gets 1 GOhm to ground.
    echo ".options rshunt=1e9 abstol=1e-10"
    if [ "$mode" != full ]; then
        echo ".options noopiter gminsteps=0"
        printf '.control\nset num_threads=1\nop\nset filetype=ascii\nwrite %s\n.endc\n.end\n' "$work/op_$mode.raw"
        return
    fi
    echo ".include $work/nodeset.inc"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_vecnames"
    echo "set wr_singlescale"
    echo "tran $tstep $stop"
    echo "wrdata $work/tap.txt v(padp) v(padn) i(vout_p) i(vout_n) v(rx_p) v(rx_n)"
    echo "wrdata $work/node.txt v(xlane.node_p) v(xlane.node_n) i(vout_p) i(vout_n)"
    echo ".endc"
    echo ".end"
}
for mode in ip buffers full; do
    lane_deck $mode > "$work/lane_$mode.sp"
done
simulate lane_ip
simulate lane_buffers
for mode in ip buffers; do
    awk -f "$root/benches/op_nodeset.awk" "$work/op_$mode.raw" || fail "the operating point of the $mode deck is unreadable"
done | awk -F= '!seen[$1]++' > "$work/nodeset.inc"
simulate lane_full
[ -s "$work/tap.txt" ] || fail "the lane deck wrote no waveform; see $work/lane_full.log"

# ==============================================================================
# Far end: the channel alone, driven by each side's source
# ==============================================================================
# The channel takes about 100 UI to settle, too long for the transistor run.
# Each side's open-circuit source is taken at its driver node, ahead of the
# pad inductor, from the run through the driver's own level-0 impedance, and
# each group's part of it drives the linear channel alone, through the pad
# inductor, with pads and receiver, for 114 UI. A third copy, driven by the
# whole source, must reproduce the transistor pads and far end over the
# transistor run. The pad current is the inductor's, and the thevenin step
# reads the node voltages under the pads' names.

read -r zout_p zout_n <<< "$(awk 'NR == 2 { print $2, $4 }' "$work/ac_node_level0.txt")"
[[ ${zout_p:-} =~ ^[0-9.eE+-]+$ && ${zout_n:-} =~ ^[0-9.eE+-]+$ ]] \
    || fail "cannot read the driver's own level-0 impedance in $work/ac_node_level0.txt"
sed '1s/v(xlane\.node_p)/v(padp)/; 1s/v(xlane\.node_n)/v(padn)/' "$work/node.txt" > "$work/node_wave.txt"
grep -q 'v(padp).*v(padn)' <(head -1 "$work/node_wave.txt") || fail "the lane run wrote no driver node voltages"
"$tool" thevenin --wave "$work/node_wave.txt" --ohm-p "$zout_p" --ohm-n "$zout_n" --spacing "$spacing" --ui $ui \
    --out "$work/sources.inc" > "$work/thevenin.txt" || fail "cannot take the driver sources from the lane run"
source_start=$(figure source_start_s "$work/thevenin.txt")
linear_stop=$(awk -v l="$lsb_origin" -v u="$ui" 'BEGIN { printf "%.6g", l + 114 * u }')
{
    echo "* Lufrel channel alone, driven by the driver sources of the lane run"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/benches/channel.sp"
    echo ".include $work/sources.inc"
    for copy in full msb lsb; do
        echo
        echo "* copy $copy"
        echo "Rth_${copy}_p  th_${copy}_p   node_${copy}_p $zout_p"
        echo "Rth_${copy}_n  th_${copy}_n   node_${copy}_n $zout_n"
        echo "Xinductor_${copy}_p node_${copy}_p near_${copy}_p pad_inductor"
        echo "Xinductor_${copy}_n node_${copy}_n near_${copy}_n pad_inductor"
        echo "Cpad_${copy}_np near_${copy}_p 0 ${pad_ff}f"
        echo "Cpad_${copy}_nn near_${copy}_n 0 ${pad_ff}f"
        echo "Xchannel_$copy near_${copy}_p near_${copy}_n far_${copy}_p far_${copy}_n 0 channel"
        echo "Cpad_${copy}_fp far_${copy}_p 0 ${pad_ff}f"
        echo "Cpad_${copy}_fn far_${copy}_n 0 ${pad_ff}f"
        echo "Rrx_${copy}_p   far_${copy}_p rx_tap_$copy 50"
        echo "Rrx_${copy}_n   far_${copy}_n rx_tap_$copy 50"
        echo "Crx_tap_$copy   rx_tap_$copy 0 ${tap_pf}p"
    done
    echo
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_vecnames"
    echo "set wr_singlescale"
    echo "tran 1p $linear_stop"
    printf 'wrdata %s' "$work/linear.txt"
    for copy in full msb lsb; do
        printf ' v(near_%s_p) v(near_%s_n) v(far_%s_p) v(far_%s_n)' $copy $copy $copy $copy
    done
    echo
    echo ".endc"
    echo ".end"
} > "$work/linear.sp"
simulate linear
"$tool" pulses --transistor "$work/tap.txt" --linear "$work/linear.txt" --msb-origin "$msb_origin" \
    --lsb-origin "$lsb_origin" --spacing "$spacing" --source-start "$source_start" --ui $ui \
    --codes "$work/codes.txt" --out-dir "$work" > "$work/pulses.txt" || fail "cannot read the taps and pulses"
cat "$work/pulses.txt"

# ==============================================================================
# Serializer timing, and the link model on the far-end pulses
# ==============================================================================
# The model times each tap stream's edges from the crossings of the serializer
# bench's outputs, by window and edge, at this corner.

if [ $model_ready = 1 ]; then
    TIMEFORMAT=%U
    { time SIGNOFF_DIR="$work/serializer" SIGNOFF_HEADER="$header" SIGNOFF_NETLIST="$netlist" \
        bash "$root/benches/serializer.sh" --cycles $serializer_cycles > "$work/serializer.txt" \
        2> "$work/serializer.err"; } 2> "$work/cpu_serializer.txt" \
        || fail "the serializer run failed; see $work/serializer.err"
    grep '^crossing_' "$work/serializer.txt" > "$work/serializer_crossings.txt" \
        || fail "the serializer run printed no crossing; see $work/serializer.txt"
    echo "serializer_cycles = $serializer_cycles"
    grep '^crossing_cells_missing = ' "$work/serializer.txt" \
        || fail "the serializer run printed no count of missing crossings; see $work/serializer.txt"

    # A model that refuses the timing leaves its own rows without figures,
    # which fails them, and the bench goes on so that the driver's figures
    # stand. A serializer fault that the model refuses then still shows in
    # tap_error.
    model_link=ok
    # The link run also ramps the temperature both ways with tracking on.
    # The lane's block steps leave out the ramp and the other data modes,
    # whose rows are bench blocks' alone.
    model_options=(--modes none)
    [ "$part" = blocks ] && model_options=(--modes all --ramp-cold "${ramp_table[$ramp_cold]}" --ramp-hot "${ramp_table[$ramp_hot]}"
                                           --ramp-levels "$work/levels.txt" --ramp-ms $ramp_ms --ramp-out "$work")
    { time "$model" --blocks "$work/blocks.txt" --pulse-msb "$work/pulse_msb_far.txt" \
        --pulse-lsb "$work/pulse_lsb_far.txt" --serializer "$work/serializer_crossings.txt" "${model_options[@]}" \
        > "$work/model_link.txt" 2> "$work/model_link.err"; } 2> "$work/cpu_model.txt" || model_link=failed
    cat "$work/model_link.err" >&2
fi
if [ $model_ready = 1 ] && [ $model_link = failed ]; then
    echo "blocks: the link model failed on the pulses, so its figures and the AMI pulse are left out; see $work/model_link.err" >&2
    echo "model_link_failed = 1"
elif [ $model_ready = 1 ]; then
    echo "model_link_failed = 0"
    grep -vxF -f "$work/model_codes.txt" "$work/model_link.txt" || true

    # The view kit, as make kit builds it, and nothing else of the project
    # gives the channel: pyibis-ami runs its library on the IBIS sources
    # through its package file, the board route and this bench's receiver.
    # The library's pulse at the kit's FIR for this corner is held against
    # the link model's far-end pulse at that FIR.
    TIMEFORMAT=%U
    { time { bash "$root/views/kit/assemble.sh" "$bin" "$work/kit" \
        && bash "$root/views/ami/tools/kit_flow.sh" pulse "$work/kit" "$corner" "$work/ami_pulse" "${pad_ff}e-15" \
            "$load_ohm" "${tap_pf}e-12" --pulse-msb "$work/pulse_msb_far.txt" --pulse-lsb "$work/pulse_lsb_far.txt"; } \
        > "$work/ami_pulse.txt" 2> "$work/ami_pulse.err"; } 2> "$work/cpu_ami.txt" \
        || fail "the AMI pulse from the view kit failed; see $work/ami_pulse.err"
    cat "$work/ami_pulse.err" >&2
    cat "$work/ami_pulse.txt"
fi

# ==============================================================================
# Driver levels at the codes that tracking held
# ==============================================================================
# Each ramp that does not start at the corner's temperature wrote the codes it
# held on passing it, and the level deck measures the driver there.

ramp_cpu=""
if [ "$part" = blocks ] && [ $model_ready = 1 ] && [ $model_link = ok ]; then
    ramp_levels_min=""
    ramp_levels_max=""
    for direction in cold hot; do
        codes_file=$work/ramp_codes_from_$direction.txt
        [ -f "$codes_file" ] || continue
        folder=$work/ramp_levels_from_$direction
        mkdir -p "$folder"
        cp "$work/blocks.txt" "$folder/blocks.txt"
        read_codes "$codes_file"
        work_kept=$work
        work=$folder
        measure_levels > "$folder/figures.txt"
        work=$work_kept
        for group in mpu mpd lpu lpd; do
            echo "ramp_transistor_from_${direction}_code_$group = ${code[$group]}"
        done
        low=$(figure zout_min_ohm "$folder/levels.txt")
        high=$(figure zout_max_ohm "$folder/levels.txt")
        [ -n "$low" ] && [ -n "$high" ] || fail "the level deck at the codes of the ramp from $direction printed no impedance"
        echo "ramp_transistor_from_${direction}_impedance_min_ohm = $low"
        echo "ramp_transistor_from_${direction}_impedance_max_ohm = $high"
        ramp_levels_min+=" $low"
        ramp_levels_max+=" $high"
        ramp_cpu+=" $folder/cpu_levels.txt $folder/cpu_trim.txt"
        echo "cpu_ramp_levels_from_${direction}_s = $(cat "$folder/cpu_levels.txt" "$folder/cpu_trim.txt" \
            | awk '{ total += $1 } END { printf "%.3f", total }')"
    done
    # A ramp that could not run, as after a failed calibration, leaves the
    # rows at the held codes without figures, which fails them, and the
    # bench goes on so that the calibration's own rows stand.
    if [ -n "$ramp_levels_min" ]; then
        echo "ramp_transistor_impedance_min_ohm = $(printf '%s\n' $ramp_levels_min | sort -g | head -n 1)"
        echo "ramp_transistor_impedance_max_ohm = $(printf '%s\n' $ramp_levels_max | sort -g | tail -n 1)"
    else
        echo "blocks: no ramp wrote the codes it held at $temp C, so the levels at those codes are left out; see $work/model_link.txt" >&2
    fi
    read_codes "$work/codes.txt"
fi

# ==============================================================================
# CPU time
# ==============================================================================

steps="tables$ramp_steps levels lane_ip lane_buffers lane_full linear"
[ $model_ready = 1 ] && steps+=" serializer model"
[ -f "$work/cpu_ami.txt" ] && steps+=" ami"
for step in $steps; do
    echo "cpu_${step}_s = $(cat "$work/cpu_$step.txt")"
done
"$tool" cpu --files "$(for step in $steps; do printf '%s ' "$work/cpu_$step.txt"; done)$ramp_cpu" \
    || fail "cannot add the CPU times"
