#!/usr/bin/env bash
# ==============================================================================
# sweep_wires.sh
# Benches at single and doubled wire loads
# ==============================================================================
set -u -o pipefail

fail() { echo "sweep_wires: $*" >&2; exit 2; }

config=signoff/lufrel.toml
out=build/sweep_wires
collect_only=0
jobs=2
sources=()
benches=()

while [ $# -gt 0 ]; do
    case $1 in
        --config)       config=$2; shift 2 ;;
        --out)          out=$2; shift 2 ;;
        --runs-from)    sources+=("$2"); shift 2 ;;
        --collect-only) collect_only=1; shift ;;
        --jobs)         jobs=$2; shift 2 ;;
        -*)             fail "unknown option $1" ;;
        *)              benches+=("$1"); shift ;;
    esac
done
[ ${#benches[@]} -gt 0 ] || [ ${#sources[@]} -gt 0 ] || fail "no bench named and no --runs-from folder"
[ -f "$config" ] || fail "$config is missing"
[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "--jobs takes a count, not '$jobs'"

corners=(tt ss ff)
wires=(1 2)
order=(lane serializer driver blocks frontend)

# ------------------------------------------------------------------------------
# Figures of each bench
# ------------------------------------------------------------------------------
# Source labels: transistors, model, both (model against transistors), and
# codes (the logic on the model, over the transistor tables).

figures="
lane        eye_height_mv          transistors
lane        eye_width_ui           transistors
lane        bit_errors             transistors
lane        bits_checked           transistors
lane        energy_pj_bit          transistors
lane        model_eye_height_mv    model
lane        model_eye_width_ui     model
lane        model_eye_error_pct    both
serializer  margin_before_ui       transistors
serializer  margin_after_ui        transistors
serializer  edge_2080_ps           transistors
serializer  crossing_spread_ps     transistors
serializer  tap_skew_ps            transistors
serializer  order_errors           transistors
driver      segment_skew_ps        transistors
blocks      code_mpu               codes
blocks      code_mpd               codes
blocks      code_lpu               codes
blocks      code_lpd               codes
blocks      cmp_trim               codes
blocks      zout_p_level0_ohm      transistors
blocks      zout_n_level0_ohm      transistors
blocks      zout_p_level1_ohm      transistors
blocks      zout_n_level1_ohm      transistors
blocks      zout_min_ohm           transistors
blocks      zout_max_ohm           transistors
blocks      swing_vppd             transistors
blocks      level_ratio            transistors
blocks      tap_error              transistors
blocks      return_loss_level0_db  transistors
blocks      return_loss_level1_db  transistors
blocks      return_loss_db         transistors
blocks      pad_cap_ff             transistors
frontend    ladder_error_mv        transistors
frontend    trim_code              transistors
frontend    residual_offset_mv     transistors
frontend    wrong_decisions        transistors
frontend    ladder_kickback_mv     transistors
frontend    node_a_code            transistors
frontend    node_a_within_one      transistors
frontend    node_b_code            transistors
frontend    node_b_within_one      transistors
"

# Calibration codes run from 0 to 63, and the trim code from 0 to 127.
declare -A code_top=([code_mpu]=63 [code_mpd]=63 [code_lpu]=63 [code_lpd]=63 [cmp_trim]=127)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run's print goes to OUT/BENCH_CORNER_WIRE.log, with its exit status on
# the last line. The longest benches start first.

run_one() {
    local bench=$1 corner=$2 wire=$3
    local name=${bench}_${corner}_$wire
    local args=(sim "$config" "$bench" --corner "$corner" --at "wire_scale=$wire" --out "$out/$name")
    echo "signoff ${args[*]}" > "$out/$name.log"
    signoff "${args[@]}" >> "$out/$name.log" 2>&1
    echo "exit = $?" >> "$out/$name.log"
}

mkdir -p "$out"
if [ $collect_only = 0 ]; then
    for bench in "${benches[@]}"; do
        grep -q "^name *= *\"$bench\"" "$config" || fail "bench $bench is not in $config"
    done
    queue=()
    for bench in blocks lane serializer driver frontend; do
        [[ " ${benches[*]} " == *" $bench "* ]] || continue
        for corner in "${corners[@]}"; do
            for wire in "${wires[@]}"; do queue+=("$bench $corner $wire"); done
        done
    done
    running=0
    for item in "${queue[@]}"; do
        if [ $running -ge "$jobs" ]; then
            wait -n
            running=$(( running - 1 ))
        fi
        echo "sweep_wires: start ${item// /_}" >&2
        run_one $item &
        running=$(( running + 1 ))
    done
    wait
fi

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
# A run of this target sits in OUT/BENCH_CORNER_WIRE. A folder given with
# --runs-from is searched for spec/BENCH/CORNER_wire_scale_W.0, and holds no
# signoff print.

declare -A folder print status missed

find_run() {
    local bench=$1 corner=$2 wire=$3 run
    local leaf=${corner}_wire_scale_$wire.0
    local key=$bench,$corner,$wire
    if [ -d "$out/${bench}_${corner}_$wire/spec/$bench/$leaf" ]; then
        folder[$key]=$out/${bench}_${corner}_$wire/spec/$bench/$leaf
        print[$key]=$out/${bench}_${corner}_$wire.log
        return
    fi
    [ -f "$out/${bench}_${corner}_$wire.log" ] && print[$key]=$out/${bench}_${corner}_$wire.log
    for source in "${sources[@]}"; do
        run=$source/spec/$bench/$leaf
        if [ -f "$run/command.log" ]; then
            folder[$key]=$run
            return
        fi
    done
}

value_of() {
    local key=$1 figure=$2
    local log=${folder[$key]:-}/command.log
    [ -n "${folder[$key]:-}" ] && [ -f "$log" ] || { echo "no run"; return; }
    grep -E "^$figure = " "$log" | tail -n 1 | sed 's/^[^=]*= *//'
}

# A run finished when its header holds the wire load asked for, its print
# (where there is one) reports no bench that stopped, and its log holds every
# figure of the table. A row whose figure the bench does not print is listed
# with the missed rows, since its bench ran to the end.

check_run() {
    local bench=$1 corner=$2 wire=$3
    local key=$bench,$corner,$wire
    local run=${folder[$key]:-} log=${print[$key]:-}
    missed[$key]=
    if [ -z "$run" ]; then
        if [ -n "$log" ]; then
            status[$key]="did not finish, no run folder ($(tail -n 1 "$log"))"
        else
            status[$key]="no run"
        fi
        return
    fi
    if ! grep -qx "\.param wire_scale=$wire\.0" "$run/header.spice" 2>/dev/null; then
        status[$key]="did not finish, header without wire_scale=$wire.0"
        return
    fi
    if [ -n "$log" ] && ! tail -n 1 "$log" | grep -q '^exit = '; then
        status[$key]="did not finish, no exit status in its print"
        return
    fi
    if [ -n "$log" ]; then
        local stop
        stop=$(grep -E '^row [^,]*, not measured' "$log" | grep -v "no line '" | head -n 1 | cut -c 1-200)
        if [ -n "$stop" ]; then
            status[$key]="did not finish: $stop"
            return
        fi
        missed[$key]=$(grep -E '^row [^,]*, (missed|not measured)' "$log" \
            | sed -e 's/^row \([^,]*\), missed[^:]*: \([^ ]*\).*/\1 \2/' -e 's/^row \([^,]*\), not measured.*/\1 not printed/' \
            | paste -sd ',' - | sed 's/,/, /g')
    fi
    local figure absent=
    for figure in $(echo "$figures" | awk -v b="$bench" '$1 == b { print $2 }'); do
        [ -n "$(value_of "$key" "$figure")" ] || absent="$absent $figure"
    done
    if [ -n "$absent" ]; then
        status[$key]="did not finish, figures missing:$absent"
        return
    fi
    if [ -n "$log" ]; then
        status[$key]="finished, signoff $(tail -n 1 "$log")"
    else
        status[$key]="finished, no print with the folder given"
    fi
}

present=()
for bench in "${order[@]}"; do
    wanted=0
    [[ " ${benches[*]} " == *" $bench "* ]] && wanted=1
    for corner in "${corners[@]}"; do
        for wire in "${wires[@]}"; do
            find_run "$bench" "$corner" "$wire"
            [ -n "${folder[$bench,$corner,$wire]:-}" ] && wanted=1
        done
    done
    [ $wanted = 1 ] && present+=("$bench")
done

unfinished=0
for bench in "${present[@]}"; do
    for corner in "${corners[@]}"; do
        for wire in "${wires[@]}"; do
            check_run "$bench" "$corner" "$wire"
            [[ ${status[$bench,$corner,$wire]} == finished* ]] || unfinished=1
        done
    done
done

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# One line a figure, the corners side by side at wire_scale 1 and 2. A cell
# reads "unfinished" when its run did not finish and "none" when the figure is
# absent from a finished run. Codes carry their distance to the bottom and
# top of their range.

cell() {
    local bench=$1 corner=$2 wire=$3 figure=$4
    local key=$bench,$corner,$wire value
    [[ ${status[$key]} == finished* ]] || { echo unfinished; return; }
    value=$(value_of "$key" "$figure")
    [ -n "$value" ] || { echo none; return; }
    if [ -n "${code_top[$figure]:-}" ] && [[ $value =~ ^[0-9]+$ ]]; then
        value="$value($value/$(( ${code_top[$figure]} - value )))"
    fi
    echo "$value"
}

summary=$out/summary.txt
{
    echo "Wire-load sweep, wire_scale 1 and 2 at tt, ss and ff (config $config)"
    echo "Sources: transistors, model, both (model against transistors), codes (logic on the model over transistor tables)"
    echo
    printf '%-11s %-22s %-12s' bench figure source
    for corner in "${corners[@]}"; do
        for wire in "${wires[@]}"; do printf ' %14s' "${corner}_w$wire"; done
    done
    echo
    for bench in "${present[@]}"; do
        echo "$figures" | awk -v b="$bench" '$1 == b { print $2, $3 }' | while read -r figure source; do
            printf '%-11s %-22s %-12s' "$bench" "$figure" "$source"
            for corner in "${corners[@]}"; do
                for wire in "${wires[@]}"; do printf ' %14s' "$(cell "$bench" "$corner" "$wire" "$figure")"; done
            done
            echo
        done
    done
    echo
    echo "Runs"
    for bench in "${present[@]}"; do
        for corner in "${corners[@]}"; do
            for wire in "${wires[@]}"; do
                key=$bench,$corner,$wire
                printf '%-22s %s\n' "${bench}_${corner}_$wire" "${status[$key]}"
                [ -n "${folder[$key]:-}" ] && printf '%-22s folder %s\n' "" "${folder[$key]}"
                [ -n "${missed[$key]:-}" ] && printf '%-22s rows missed: %s\n' "" "${missed[$key]}"
            done
        done
    done
} > "$summary"

cat "$summary"
exit $unfinished
