#!/usr/bin/env bash
# ==============================================================================
# mismatch.sh
# Threshold mismatch over fixed seeds at the typical corner
# ==============================================================================
set -euo pipefail

root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner_header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
corner_netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
ref_scale=${SIGNOFF_REF_SCALE:?SIGNOFF_REF_SCALE is not set}

fail() { echo "mismatch: $*" >&2; exit 1; }
tool=$bin/lufrel-driver
for program in lufrel-driver lufrel-link lufrel-mismatch window-margin; do
    [ -x "$bin/$program" ] || fail "$bin/$program is missing; run 'make build' first"
done
pulses=$root/tests/cases/model/transistor
for file in circuits/parents/serializer.sp circuits/parents/driver_side.sp circuits/parents/cal_frontend.sp \
            "$pulses/pulse_msb_far.txt" "$pulses/pulse_lsb_far.txt"; do
    [ -f "$file" ] || fail "$file is missing"
done
for cell in sst_segment replica_leg strongarm sense_switch ref_ladder tap_select predriver latch_mux2 retime_latch \
            mux4 clock_buffer BUFx4_ASAP7_75t_R; do
    grep -qi "^\.subckt $cell " "$corner_netlist" || fail "cell $cell is not in $corner_netlist"
done
mkdir -p "$run"

# ------------------------------------------------------------------------------
# Bench values
# ------------------------------------------------------------------------------
# The tt far-end pulses of bench blocks are reused, so the eye moves with the
# codes' levels only through the calibration, and with each seed's windows.
# The serializer runs its short record of four clk_half cycles, enough for a
# rising and a falling crossing of every output in every window after its
# first cycle, not for the margins.

# MISMATCH_SEEDS replaces the ten fixed seeds, as the sweep of fifty does,
# and MISMATCH_WORKERS the number of seeds that run at once, which is
# otherwise the core count that sign-off gives the bench.
seeds=${MISMATCH_SEEDS:-1 2 3 4 5 6 7 8 9 10}
workers=${MISMATCH_WORKERS:-${OMP_NUM_THREADS:-1}}
[[ $seeds =~ ^[0-9\ ]+$ ]] && [ -n "${seeds// /}" ] || fail "MISMATCH_SEEDS '$seeds' is not a list of seeds"
[[ $workers =~ ^[1-9][0-9]*$ ]] || fail "MISMATCH_WORKERS '$workers' is not a count"
[ $# = 0 ] || fail "mismatch.sh takes no argument; set MISMATCH_SEEDS"
vt_sigma_mv=15
serializer_cycles=4
ref_ohm=$(awk -v s="$ref_scale" 'BEGIN { printf "%.6g", 50 * s }')
# shellcheck source=benches/driver_decks.sh
source "$root/benches/driver_decks.sh"
# The serializer's transient and the drawn level and trim decks take KLU.
# On seeds 1 to 3 it gave the sparse solver's crossings within 0.001 ps and
# impedances within 0.002 Ohm, in about 13 % less CPU for the transient and
# 28 % for a level deck. The tables and the comparator keep the sparse
# solver: KLU saved nothing on the tables and took more gmin stepping and
# more CPU on the comparator.
solver=klu
code_walk=gray

echo "ref_ohm = $ref_ohm"
echo "load_ohm = $(( 2 * load_ohm ))"
echo "pad_cap_bench_ff = $pad_ff"
echo "vt_sigma_set_mv = $vt_sigma_mv"
echo "serializer_cycles = $serializer_cycles"
echo "workers = $workers"

# ==============================================================================
# Threshold draws
# ==============================================================================
# Each device draws its threshold from the key of its place in the part, its
# name and the seed, so that it keeps one value in every deck of a seed. The
# part is the lane and the front end as bench lane calls them (xlane and
# xfrontend). benches/part_draws.awk writes the seeded copy of each netlist,
# in which every call passes its child the key of its place. A deck that
# calls a block under another name gives it the key of its place in the part:
# a parent with one place takes that key as its default (bench serializer's
# xser, the front end bench's xfront), and the decks of driver_decks.sh pass
# it through part_key. The kit buffers are bench parts and draw nothing.

draws=$root/benches/part_draws.awk
[ -f "$draws" ] || fail "$draws is missing"
sigma_v=$(awk -v s=$vt_sigma_mv 'BEGIN { print s / 1000 }')
single_places="lane_top=xlane serializer=xlane.xserializer cal_frontend=xfrontend"

# Places of the blocks that the decks call. The tables deck builds side P's
# leg groups from its segments, each segment twice (data gates low for the
# pull-up, high for the pull-down), and measures replica A's pull-up and
# replica B's pull-down.
declare -A part_of=([xlane]=xlane [xfrontend]=xfrontend [xfront]=xfrontend [xser]=xlane.xserializer
                    [xside_p]=xlane.xside_p [xside_n]=xlane.xside_n
                    [xrep_pu]=xfrontend.xreplica_a [xrep_pd]=xfrontend.xreplica_b)
for group in m l; do
    for segment in 0 1 2 3 4 5 6; do
        part_of[x${group}pu$segment]=xlane.xside_p.x$group${segment}_segment
        part_of[x${group}pd$segment]=xlane.xside_p.x$group${segment}_segment
    done
done
declare -A key_of
for instance in "${!part_of[@]}"; do
    key_of[$instance]=$(awk -v mode=key -v path="${part_of[$instance]}" -f "$draws") \
        && [[ ${key_of[$instance]} =~ ^[0-9]+$ ]] || fail "no key for ${part_of[$instance]}"
done
part_map=$(for instance in "${!part_of[@]}"; do printf '%s=%s ' "$instance" "${part_of[$instance]}"; done)

part_key() {
    local instance=${1,,}
    [ -n "${key_of[$instance]:-}" ] || { echo "mismatch: $instance has no place in the part" >&2; return 1; }
    printf ' key=%s' "${key_of[$instance]}"
}

# Seeded cells, with the draw functions ahead of them and, given a file, the
# expanded listing of every deck that includes them appended to it. Cells
# named in $3 are copied undrawn.
draw_cells() {
    local source=$1 listing=$2 bare=${3:-}
    awk -v mode=netlist -v sigma="$sigma_v" -v places="$single_places" -v bare="$bare" -v with_functions=1 \
        -f "$draws" "$source" || return 1
    if [ -n "$listing" ]; then
        printf '.control\nlisting expand >> %s\n.endc\n' "$listing"
    fi
}

draw_parent() {
    awk -v mode=netlist -v sigma="$sigma_v" -v places="$single_places" -f "$draws" "$1"
}

seed_header() {
    echo ".param lufrel_seed=$1"
    cat "$corner_header"
}

# Devices of expanded listings under their places in the part, each once,
# with the count of devices and of those drawn under two names.
part_listing() {
    awk -v mode=listing -v map="$part_map" -v report="$2" -f "$draws" "$1"
}

# ------------------------------------------------------------------------------
# Draw check
# ------------------------------------------------------------------------------
# The lane deck calls the lane and the front end as bench lane does. The bench
# deck calls the blocks as the decks of this bench do: side P, a segment and
# both replicas as in the tables and level decks, the serializer as bench
# serializer and the front end as its bench. Each device of the bench deck
# must take the lane deck's value at seed 1, and another value at seed 2.

check=$run/draw_check
rm -rf "$check"
mkdir -p "$check/parents"
draw_cells "$corner_netlist" "" > "$check/cells.sp" || fail "cannot seed $corner_netlist"
for parent in "$root"/circuits/parents/*.sp; do
    draw_parent "$parent" > "$check/parents/$(basename "$parent")" || fail "cannot seed $parent"
done
data_ports=$(for plane in m l; do for latch in 0 1 2 3; do printf 'd%s%d_0 d%s%d_1 ' "$plane" "$latch" "$plane" "$latch"; done; done)
stream_ports="m_main m_pre m_post l_main l_pre l_post"
front_ports="0 0 0 0 0 $(for bit in 0 1 2 3 4 5 6; do printf 'cmp_trim%d ' $bit; done)"
front_ports+="$(for net in rpu rpd; do for bit in 0 1 2 3 4 5; do printf '%s%d ' $net $bit; done; done)padp padn ref cmp_q cmp_qb"
segment_ports="$(for net in pu pd; do for bit in 0 1 2 3 4 5; do printf '%s_en%d ' $net $bit; done; done)"
probe=xlane.xside_p.xm4_segment.$(awk 'tolower($1) == ".subckt" { inside = (tolower($2) == "sst_segment") }
    inside && /^[Nn]/ { print tolower($1); exit }' "$check/cells.sp")
check_deck() {
    local deck=$1 seed=$2
    echo "* Lufrel draw check: $deck deck, seed $seed"
    echo ".include $check/header_$seed.spice"
    echo ".include $check/cells.sp"
    for parent in serializer driver_side lane_top cal_frontend; do
        echo ".include $check/parents/$parent.sp"
    done
    echo "Vip vdd 0 {vdd}"
    if [ "$deck" = lane ]; then
        echo "Xlane $data_ports ckh ckhb ck0 ck90 ck180 ck270 $sel_ports $code_ports code_clk padp padn vdd 0 lane_top"
        echo "Xfrontend $front_ports vdd 0 cal_frontend"
    else
        echo "Xside_p $stream_ports pad_p $sel_ports$code_ports code_clk vdd 0 driver_side$(part_key xside_p)"
        echo "Xmpu4 gate pad_mpu $segment_ports vdd 0 sst_segment size=8$(part_key xmpu4)"
        echo "Xrep_pu pad_rpu high low $segment_ports vdd 0 replica_leg$(part_key xrep_pu)"
        echo "Xrep_pd pad_rpd low high $segment_ports vdd 0 replica_leg$(part_key xrep_pd)"
        echo "Xser $data_ports ckh ckhb ck0 ck90 ck180 ck270 m_pre m_preb m_main m_mainb m_post m_postb l_pre l_preb l_main l_mainb l_post l_postb vdd 0 serializer"
        echo "Xfront $front_ports vdd 0 cal_frontend"
    fi
    echo ".control"
    echo "set num_threads=1"
    echo "listing expand > $check/listing_${deck}_$seed.txt"
    # the value the device model holds, against the listing
    [ "$deck" = lane ] && echo "print @n.$probe[delvtrand]"
    # With no analysis ngspice ends in an error, so the deck quits.
    echo "quit 0"
    echo ".endc"
    echo ".end"
}
TIMEFORMAT=%U
for run_name in lane_1 bench_1 lane_2; do
    seed_header "${run_name#*_}" > "$check/header_${run_name#*_}.spice"
    check_deck "${run_name%_*}" "${run_name#*_}" > "$check/$run_name.sp"
    { time ngspice -b "$check/$run_name.sp" > "$check/$run_name.log" 2>&1; } 2> "$check/cpu_$run_name.txt" \
        || fail "ngspice failed on the draw check; see $check/$run_name.log"
    if grep -Eqi '^(error|fatal)|unable to find definition|unknown parameter' "$check/$run_name.log"; then
        fail "ngspice reported a fault on the draw check; see $check/$run_name.log"
    fi
    part_listing "$check/listing_$run_name.txt" "$check/count_$run_name.txt" > "$check/part_$run_name.txt" \
        || fail "the draws of the $run_name check deck do not hold one value a device"
done
held=$(awk -v name="@n.$probe[delvtrand]" '$1 == name && $2 == "=" { print $3 }' "$check/lane_1.log")
listed=$(awk -v name="n.$probe" '$3 == name { print $5 }' "$check/part_lane_1.txt")
awk -v a="$held" -v b="$listed" 'BEGIN { exit !(a != "" && b != "" && b != 0 && (a - b) ^ 2 <= 1e-18 * b ^ 2) }' \
    || fail "device $probe holds delvtrand '$held' against '$listed' listed"
# the bench deck's devices, in one order, from each run
for run_name in lane_1 bench_1 lane_2; do
    awk 'FNR == 1 { file++ } file == 1 { wanted[$3] = 1; next } $3 in wanted' \
        "$check/part_bench_1.txt" "$check/part_$run_name.txt" | sort -k3,3 > "$check/compared_$run_name.txt"
done
"$bin/lufrel-mismatch" repeat --first "$check/compared_lane_1.txt" --second "$check/compared_bench_1.txt" \
    --other "$check/compared_lane_2.txt" || fail "the draw check failed; see $check"
grep -q '^draw_shared_devices = [1-9]' "$check/count_bench_1.txt" \
    || fail "no device of the bench check deck is called under two names; see $check"

# ==============================================================================
# Work shared by the seeds
# ==============================================================================
# The serializer's two operating points without draws run once, and each
# seed's serializer run starts from them. The driver decks' operating points
# without draws depend on the codes alone, and run once for each set of codes
# that a seed finds (in driver_points).

shared=$run/shared
rm -rf "$shared"
mkdir -p "$shared/driver_points"
TIMEFORMAT=%U
{ time (SIGNOFF_DIR="$shared/serializer" SIGNOFF_HEADER="$corner_header" SIGNOFF_NETLIST="$corner_netlist" \
    bash "$root/benches/serializer.sh" --cycles $serializer_cycles --operating-points \
    > "$shared/serializer.txt" 2> "$shared/serializer.err"); } 2> "$shared/cpu_serializer_points.txt" \
    || fail "the serializer's operating points without draws failed; see $shared/serializer.err"

# ==============================================================================
# Seeds
# ==============================================================================
# Each seed runs in a folder of its own, up to $workers at once, each worker
# one ngspice run at a time. A seed that fails leaves its reason in its
# folder and fails the bench once the others have ended.

run_seed() {
    local seed=$1
    work=$run/seed$seed
    parents=$work/parents
    header=$work/header.spice
    netlist=$work/cells.sp
    listing=$work/listing.txt
    rm -rf "$work"
    mkdir -p "$parents"
    seed_header "$seed" > "$header"
    draw_cells "$corner_netlist" "$work/listing_decks.txt" > "$netlist" || fail "cannot seed $corner_netlist"
    for parent in "$root"/circuits/parents/*.sp; do
        draw_parent "$parent" > "$parents/$(basename "$parent")" || fail "cannot seed $parent"
    done

    # Bench serializer reads the serializer from the tree it runs in, so it
    # runs in a copy of the project tree whose parents are the seeded ones.
    # It calls the tap selects and predrivers of its load under names of its
    # own, which have no place in the part, so they draw nothing there.
    mkdir -p "$work/tree/circuits"
    for entry in "$root"/* "$root"/circuits/*; do
        case ${entry#"$root"/} in
            circuits|circuits/parents) ;;
            *) ln -s "$entry" "$work/tree/${entry#"$root"/}" ;;
        esac
    done
    ln -s "$parents" "$work/tree/circuits/parents"
    draw_cells "$corner_netlist" "$work/listing_decks.txt" "tap_select predriver" > "$work/cells_serializer.sp" \
        || fail "cannot seed $corner_netlist"

    # leg groups, replicas and comparator
    measure_tables > "$work/tables_figures.txt"
    measure_comparator > "$work/comparator_figures.txt"

    # serializer windows, a short run
    TIMEFORMAT=%U
    { time (cd "$work/tree" && SIGNOFF_DIR="$work/serializer" SIGNOFF_HEADER="$header" \
        SIGNOFF_NETLIST="$work/cells_serializer.sp" bash "$root/benches/serializer.sh" --cycles $serializer_cycles \
        --from "$shared/serializer" --solver $solver > "$work/serializer.txt" 2> "$work/serializer.err"); } 2> "$work/cpu_serializer.txt" \
        || fail "the serializer run of seed $seed failed; see $work/serializer.err"
    grep -E '^(crossing_|stream_skew|complement_skew|tap_skew|edge_2080)' \
        "$work/serializer.txt" > "$work/windows.txt" || fail "the serializer run of seed $seed printed no crossing"

    # codes through the logic, and the eye with this seed's windows
    { time "$bin/lufrel-link" --blocks "$work/blocks.txt" --pulse-msb "$pulses/pulse_msb_far.txt" --modes none \
        --pulse-lsb "$pulses/pulse_lsb_far.txt" --serializer "$work/windows.txt" \
        --calibration "$work/calibration.txt" > "$work/model.txt" 2> "$work/model.err"; } 2> "$work/cpu_model.txt" \
        || fail "the link model failed on seed $seed; see $work/model.err"

    # levels, impedance and trim state at the codes found, each state from
    # its operating point without draws
    read_codes "$work/calibration.txt"
    nominal_netlist=$corner_netlist nominal_parents=$root/circuits/parents nominal_header=$corner_header \
        nominal_points=$shared/driver_points measure_levels "0 1 2 3" > "$work/levels_figures.txt"

    # one value a device in every deck, the spread of the draws, and the
    # seed's figures
    part_listing "$work/listing_decks.txt" "$work/draw_count.txt" > "$listing" \
        || fail "the decks of seed $seed do not give each device one value"
    grep -q '^draw_shared_devices = [1-9]' "$work/draw_count.txt" \
        || fail "no device of seed $seed is drawn in two decks"
    "$bin/lufrel-mismatch" draws --listing "$listing" --sigma-mv $vt_sigma_mv > "$work/draws.txt" \
        || fail "the draws of seed $seed do not match the sigma set"
    [ -s "$work/frontend_table/summary.txt" ] || fail "the comparator run of seed $seed left no summary"
    awk -F'cpu_s = ' 'NF == 2 { print $2 }' "$work/frontend_table/summary.txt" > "$work/cpu_comparator.txt"
    "$tool" cpu --files "$(for step in $steps; do printf '%s ' "$work/cpu_$step.txt"; done)" > "$work/cpu.txt" \
        || fail "cannot add the CPU times of seed $seed"
    {
        grep -E '^(cmp_offset_v|cmp_trim_step_v|cmp_polarity) = ' "$work/comparator_figures.txt"
        grep -E '^(code_|cmp_trim|cal_done|cal_error|cause|model_residual|model_null_code|model_pull_up_code|model_pull_down_code|model_ratio_code|model_window_shift|fir_|model_eye)' \
            "$work/model.txt"
        grep -E '^(zout_|level[0-9]_v|level_ratio|swing_vppd|trim_diff_v)' "$work/levels_figures.txt"
        grep -E '^(crossing_spread|crossing_both|stream_skew|complement_skew|tap_skew|edge_2080)' "$work/windows.txt"
        cat "$work/draws.txt" "$work/draw_count.txt"
        for step in $steps; do
            echo "cpu_${step}_s = $(cat "$work/cpu_$step.txt")"
        done
        cat "$work/cpu.txt"
    } > "$work/figures.txt"
}

steps="tables comparator serializer model undrawn levels trim"
for seed in $seeds; do
    while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do
        wait -n || true
    done
    mkdir -p "$run/seed$seed"
    ( run_seed "$seed" ) > "$run/seed$seed.out" 2> "$run/seed$seed.err" &
    pid[$seed]=$!
done
failed=""
for seed in $seeds; do
    wait "${pid[$seed]}" || failed+=" $seed"
done
for seed in $failed; do
    echo "mismatch: seed $seed failed: $(tail -n 1 "$run/seed$seed.err")" >&2
done
[ -z "$failed" ] || fail "seeds$failed failed"

seed_files=""
listings=""
for seed in $seeds; do
    sed "s/^/seed${seed}_/" "$run/seed$seed/figures.txt"
    seed_files+="$run/seed$seed/figures.txt "
    listings+="$run/seed$seed/listing.txt "
done

# ==============================================================================
# Over the seeds
# ==============================================================================

"$bin/lufrel-mismatch" extremes --files "$seed_files" \
    --smallest level_ratio,zout_min_ohm,model_eye_width_ui,model_eye_height_mv,vt_sigma_drawn_mv:vt_sigma_seed_min_mv \
    --largest zout_max_ohm,tap_skew_ps:tap_skew_max_ps,complement_skew_ps:complement_skew_max_ps,crossing_spread_ps:crossing_spread_max_ps,cpu_s:cpu_seed_max_s \
    || fail "cannot take the extremes over the seeds"
"$bin/lufrel-mismatch" draws --listing "$listings" --sigma-mv $vt_sigma_mv \
    || fail "the draws of all seeds together do not match the sigma set"

# CPU time of the whole bench
"$tool" cpu --files "$(for seed in $seeds; do for step in $steps; do printf '%s ' "$run/seed$seed/cpu_$step.txt"; done; done
    printf '%s ' "$check"/cpu_*.txt "$shared"/cpu_*.txt)" || fail "cannot add the CPU times"
