#!/usr/bin/env bash
# ==============================================================================
# show_lane.sh
# Lane run at one corner with progress and summary
# ==============================================================================
# usage: show_lane.sh CONFIG CORNER
set -uo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: show_lane.sh CONFIG CORNER" >&2
    exit 2
fi
config=$1
corner=$2
name=$(basename "$config" .toml)
runs=build/signoff/$name.sim.lane/spec/lane
pending=$(dirname "$config")/pending
command -v signoff > /dev/null || { echo "show_lane.sh: signoff not found" >&2; exit 2; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
stamp=$scratch/stamp
touch "$stamp"

# ------------------------------------------------------------------------------
# Run, with the bench's progress lines
# ------------------------------------------------------------------------------
# signoff keeps the bench's output in each run's command.log, so the lines
# the bench writes there are copied to stderr as they come.

declare -A shown=()
follow() {
    local log count line
    local -a lines
    for log in "$runs"/*/command.log; do
        [[ -f $log && $log -nt $stamp ]] || continue
        mapfile -t lines < <(grep '^lane: ' "$log")
        count=${shown[$log]:-0}
        for line in "${lines[@]:count}"; do
            echo "$line" >&2
        done
        shown[$log]=${#lines[@]}
    done
}

echo "show_lane.sh: signoff sim $config lane --corner $corner; each run takes about 25 CPU minutes (bench blocks, the link model, then the lane), and the runs go in parallel" >&2
{ signoff sim "$config" lane --corner "$corner"; echo $? > "$scratch/status"; } 2>&1 | tee "$scratch/signoff.out" &
runner=$!

started=$SECONDS
next_note=120
while kill -0 "$runner" 2> /dev/null; do
    follow
    if (( SECONDS - started >= next_note )); then
        echo "lane: still running after $(( (SECONDS - started) / 60 )) min" >&2
        next_note=$(( next_note + 120 ))
    fi
    sleep 5
done
wait "$runner"
follow
status=$(cat "$scratch/status" 2> /dev/null || echo none)

# ------------------------------------------------------------------------------
# Figures each run printed
# ------------------------------------------------------------------------------

figure() { awk -v name="$2" '$1 == name && $2 == "=" && NF == 3 { value = $3 } END { print value }' "$1"; }

problems=()
points=()
for folder in "$runs"/*/; do
    log=${folder}command.log
    [[ -f $log && $log -nt $stamp ]] && points+=("$folder")
done
(( ${#points[@]} > 0 )) || problems+=("no lane run was made")

echo
echo "Lane results from the transistor schematic (signoff sim $config lane --corner $corner):"
echo
printf '%-20s %-13s %-11s %-10s %-14s %-14s %-13s %-8s %-12s %s\n' \
    "run" "bit errors" "eye height" "eye width" "width any gap" "energy" "codes" "FIR" "model error" "CPU"
for folder in "${points[@]}"; do
    log=${folder}command.log
    point=$(basename "$folder")
    errors=$(figure "$log" bit_errors)
    bits=$(figure "$log" bits_checked)
    if [[ -z $errors || -z $bits ]]; then
        printf '%-20s no figures, see %s\n' "$point" "$log"
        problems+=("$point: the lane printed no bit compare, see $log")
        continue
    fi
    codes="$(figure "$log" code_mpu)/$(figure "$log" code_mpd)/$(figure "$log" code_lpu)/$(figure "$log" code_lpd)"
    fir="$(figure "$log" fir_pre)/$(figure "$log" fir_post)"
    awk -v point="$point" -v errors="$errors" -v bits="$bits" \
        -v height="$(figure "$log" eye_height_mv)" -v width="$(figure "$log" eye_width_ui)" \
        -v gap="$(figure "$log" eye_width_gap_ui)" -v energy="$(figure "$log" energy_pj_bit)" \
        -v codes="$codes" -v fir="$fir" -v model="$(figure "$log" model_eye_error_pct)" \
        -v cpu="$(figure "$log" cpu_s)" -v blocks="$(figure "$log" cpu_blocks_s)" 'BEGIN {
        printf "%-20s %-13s %-11s %-10s %-14s %-14s %-13s %-8s %-12s %s\n", point, errors " of " bits,
            sprintf("%.1f mV", height), sprintf("%.2f UI", width), gap == "" ? "-" : sprintf("%.2f UI", gap),
            sprintf("%.3f pJ/bit", energy), codes, fir, model == "" ? "-" : sprintf("%.1f %%", model),
            blocks == "" ? sprintf("%.0f s", cpu) : sprintf("%.0f s + %.0f s blocks", cpu, blocks) }'
    [[ $errors == 0 ]] || problems+=("$point: $errors bit errors in $bits")
done

# ------------------------------------------------------------------------------
# Rows signoff did not find met
# ------------------------------------------------------------------------------
# A row stands open only where signoff/pending lists it, and it counts as not
# built yet only where its reason there says so.

not_built=()
open_rows=()
rows_failed=0
while read -r row verdict; do
    rows_failed=$(( rows_failed + 1 ))
    reason=$(awk -v key="$name:spec:$row" '$1 == key { $1 = ""; sub(/^ +/, ""); print; exit }' "$pending" 2> /dev/null)
    if [[ $verdict == "not measured" && $reason == *"not built yet"* ]]; then
        not_built+=("$row ($reason)")
    elif [[ -n $reason ]]; then
        open_rows+=("$row, $verdict ($reason)")
    else
        problems+=("row $row, $verdict, and $pending does not list it")
    fi
done < <(sed -n 's/^row \([A-Za-z0-9_]*\), \([^:]*\):.*/\1 \2/p' "$scratch/signoff.out" | grep -v ' met on ')

echo
if (( ${#not_built[@]} > 0 )); then
    echo "Rows with no value, because their part is not built yet:"
    printf '  %s\n' "${not_built[@]}"
fi
if (( ${#open_rows[@]} > 0 )); then
    echo "Rows not met, which signoff/pending holds open:"
    printf '  %s\n' "${open_rows[@]}"
fi
if [[ $status != 0 && $status != 1 ]]; then
    problems+=("signoff sim ended with status $status")
elif [[ $status == 1 ]] && (( rows_failed == 0 )); then
    problems+=("signoff sim failed with no row named, see its output above")
fi

if (( ${#problems[@]} > 0 )); then
    echo "The lane failed:"
    printf '  %s\n' "${problems[@]}"
    exit 1
fi
echo "The lane ran at every point with no bit error."
[[ $status == 0 ]] || echo "signoff sim ended with status $status for the rows above alone."
