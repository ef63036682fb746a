#!/usr/bin/env bash
# ==============================================================================
# sweep_mismatch.sh
# Fifty mismatch seeds at tt and their record
# ==============================================================================
set -u -o pipefail

config=${1:-signoff/lufrel.toml}
out=${2:-build/sweep_mismatch}
record=${3:-doc/sweep_mismatch.txt}
root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}

fail() { echo "sweep_mismatch: $*" >&2; exit 1; }
[ -x "$bin/lufrel-mismatch" ] || fail "$bin/lufrel-mismatch is missing; run 'make build' first"
workers=4

# MISMATCH_SEEDS replaces the fifty seeds, for a trial of the sweep.
seeds=${MISMATCH_SEEDS:-$(seq -s ' ' 1 50)}
[[ $seeds =~ ^[0-9\ ]+$ ]] && [ -n "${seeds// /}" ] || fail "MISMATCH_SEEDS '$seeds' is not a list of seeds"
read -r -a seed_list <<< "$seeds"

# Runs of 12 seeds, the last taking a remainder of one or two, so that each
# stays within the bench's time-out on the one core that sign-off gives it.
# The four runs go at once.
batches=()
for ((at = 0; at < ${#seed_list[@]}; at += size)); do
    size=12
    (( ${#seed_list[@]} - at - size <= 2 )) && size=$(( ${#seed_list[@]} - at ))
    batches+=("${seed_list[*]:at:size}")
done
rm -rf "${out:?}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
log=$out/runs.log

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# The record is written once every run has ended.
write_record() {
    local runs=$1 seed batch spans=""
    ran=()
    failed=()
    for batch in "${batches[@]:0:runs}"; do
        for seed in $batch; do
            if [ -s "${folder[$seed]}/seed$seed/figures.txt" ]; then ran+=("$seed"); else failed+=("$seed"); fi
        done
    done
    for batch in "${batches[@]}"; do
        read -r -a span <<< "$batch"
        if [ ${#span[@]} -gt 1 ] && (( span[-1] - span[0] + 1 == ${#span[@]} )); then
            spans+="${spans:+, }${span[0]} to ${span[-1]}"
        else
            spans+="${spans:+, }${batch// /, }"
        fi
    done
    local columns="level_ratio zout_min_ohm zout_max_ohm model_eye_width_ui model_eye_height_mv tap_skew_ps complement_skew_ps crossing_spread_ps cmp_offset_v cmp_trim code_mpu code_mpd code_lpu code_lpd cpu_s"
    {
        echo "Mismatch sweep of ${#seed_list[@]} seeds at tt"
        echo
        echo "The runs were 'make sweep-mismatch', ${#batches[@]} runs of 'signoff sim $config mismatch --corner tt'"
        echo "on seeds $spans, $workers runs at a time, one core each, on commit"
        echo "$(git rev-parse --short HEAD). $runs of the ${#batches[@]} runs are done. The first started $started and the"
        echo "last ended $(date -u '+%Y-%m-%d %H:%M UTC'), $SECONDS s of wall time. Each seed draws one threshold"
        echo "shift of 15 mV sigma for every device of the transistor schematic, which keeps it in every deck of the"
        echo "seed, and the link model gives the eye width on the tt pulses with that seed's serializer windows."
        echo "The runs exited with$statuses, where 1"
        echo "means a missed row or a failed bench. ${#ran[@]} seeds finished and ${#failed[@]} failed${failed:+ (${failed[*]})}."
        for seed in "${failed[@]}"; do
            echo "Seed $seed: $(tail -n 1 "${folder[$seed]}/seed$seed.err" 2>/dev/null | sed "s#$root/##g" || echo 'no record of its end')"
        done
        echo
        echo "The extremes over the seeds that finished are the following."
        echo
        "$bin/lufrel-mismatch" extremes --files "$(for seed in "${ran[@]}"; do printf '%s ' "${folder[$seed]}/seed$seed/figures.txt"; done)" \
            --smallest level_ratio,zout_min_ohm,model_eye_width_ui,model_eye_height_mv \
            --largest zout_max_ohm,tap_skew_ps:tap_skew_max_ps,complement_skew_ps:complement_skew_max_ps,crossing_spread_ps:crossing_spread_max_ps,cpu_s:cpu_seed_max_s \
            || echo "lufrel-mismatch could not take the extremes"
        "$bin/lufrel-mismatch" draws --sigma-mv 15 \
            --listing "$(for seed in "${ran[@]}"; do printf '%s ' "${folder[$seed]}/seed$seed/listing.txt"; done)" \
            || echo "the draws of the seeds that finished do not match a sigma of 15 mV"
        echo
        echo "Each seed's figures follow, one seed a line."
        echo
        {
            echo "seed $columns"
            for seed in "${ran[@]}"; do
                printf '%s' "$seed"
                for name in $columns; do
                    printf ' %s' "$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "${folder[$seed]}/seed$seed/figures.txt")"
                done
                echo
            done
        } | column -t
    } > "$record"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Up to four runs go at once, each on the one core that sign-off gives it.
# signoff sim exits 1 when a row misses as well as when the bench fails. The
# bench runs every seed before it fails on one, so the seeds that ran are read
# from their folders either way.

started=$(date -u '+%Y-%m-%d %H:%M UTC')
SECONDS=0
: > "$log"
declare -A folder
for batch in "${batches[@]}"; do
    first=${batch%% *}
    for seed in $batch; do
        folder[$seed]=$out/seeds$first/spec/mismatch/tt
    done
    while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do
        wait -n || true
    done
    echo "MISMATCH_SEEDS=\"$batch\" signoff sim $config mismatch --corner tt --out $out/seeds$first" >> "$log"
    ( MISMATCH_SEEDS="$batch" signoff sim "$config" mismatch --corner tt --out "$out/seeds$first" \
        > "$out/seeds$first.log" 2>&1; echo $? > "$out/seeds$first.status" ) &
done
wait
statuses=""
for batch in "${batches[@]}"; do
    first=${batch%% *}
    cat "$out/seeds$first.log" >> "$log"
    statuses+=" $(cat "$out/seeds$first.status" 2>/dev/null || echo none)"
done
write_record ${#batches[@]}
cat "$record"
[ ${#ran[@]} -gt 0 ] || fail "no seed finished; see $log"
[ ${#failed[@]} = 0 ] || fail "seeds ${failed[*]} failed"
