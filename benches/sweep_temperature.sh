#!/usr/bin/env bash
# ==============================================================================
# sweep_temperature.sh
# Driver drift over temperature with codes held
# ==============================================================================
set -u -o pipefail

config=${1:-signoff/lufrel.toml}
out=${2:-build/sweep_temperature}
mode=${3:-all}
root=$(pwd)
bin=${LUFREL_BIN:-$root/build/bin}
tool=$bin/lufrel-driver

fail() { echo "sweep_temperature: $*" >&2; exit 1; }
[ -x "$tool" ] || fail "$tool is missing; run 'make build' first"
case $mode in all|table) ;; *) fail "mode '$mode' is neither all nor table" ;; esac
mkdir -p "$out"
out=$(cd "$out" && pwd)

supplies=(0.665 0.735)
cold=0
hot=105

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run is bench blocks at tt in a folder of its own. A held run takes the
# calibration file of the found run at the other temperature, and fails on its
# own when that run wrote none. The mode table reads the runs of an earlier
# sweep again.

TIMEFORMAT="cpu_s = %U user %S system, wall %R"

run_folder() {
    find "$out/$1/spec/blocks" -mindepth 1 -maxdepth 1 -type d 2>/dev/null | head -n 1
}

# signoff sim exits 1 when a row misses as well as when the bench fails, so
# the summary tells the two apart from its log.
blocks_run() {
    local name=$1 temp=$2 vdd=$3 held=${4:-} log=$out/$1.log status
    echo "signoff sim $config blocks --corner tt --at temp=$temp --at vdd=$vdd${held:+ (codes held from $held)}" > "$log"
    { time BLOCKS_HELD_CODES=$held signoff sim "$config" blocks --corner tt --at "temp=$temp" --at "vdd=$vdd" \
        --out "$out/$name" >> "$log" 2>&1; } 2>> "$log"
    status=$?
    echo "exit = $status" >> "$log"
    if grep -q 'the command of bench blocks exited' "$log"; then
        echo "$name: bench failed, see $log" >> "$out/summary.txt"
    else
        echo "$name: bench ran, signoff sim exit $status, $(grep -cE '^row [^,]*, (missed|not measured)' "$log") rows missed or not measured" \
            >> "$out/summary.txt"
    fi
}

if [ "$mode" = all ]; then
    rm -rf "${out:?}"/*
    : > "$out/summary.txt"
    for vdd in "${supplies[@]}"; do
        blocks_run "found_${cold}_$vdd" $cold "$vdd" &
        blocks_run "found_${hot}_$vdd" $hot "$vdd" &
        wait

        cold_codes="$(run_folder "found_${cold}_$vdd")/calibration.txt"
        hot_codes="$(run_folder "found_${hot}_$vdd")/calibration.txt"
        blocks_run "held_${hot}_from_${cold}_$vdd" $hot "$vdd" "$cold_codes" &
        blocks_run "held_${cold}_from_${hot}_$vdd" $cold "$vdd" "$hot_codes" &
        wait
    done
fi
[ -f "$out/summary.txt" ] && cat "$out/summary.txt"

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# Each row holds the codes found at one temperature and measured at the other.
# The drift is the held run less the found run that the codes came from.

figures() {
    local folder
    folder=$(run_folder "$1")
    [ -n "$folder" ] && [ -f "$folder/command.log" ] && echo "$folder/command.log"
}

value() {
    awk -v name="$1" '$1 == name && $2 == "=" { found = $3 } END { print (found == "" ? "-" : found) }' "$2"
}

table=$out/table.txt
format='%-6s  %-8s  %-11s  %-11s  %-16s  %-16s  %-16s  %-6s  %-6s  %-6s  %-15s  %s\n'
codes() {
    echo "$(value code_mpu "$1") $(value code_mpd "$1") $(value code_lpu "$1") $(value code_lpd "$1")"
}
zout() {
    echo "$(value zout_min_ohm "$1") to $(value zout_max_ohm "$1")"
}

failed=0
{
    echo "Driver at tt with codes held across temperature, transistor schematic, bench blocks."
    echo "Codes are mpu mpd lpu lpd. The drift is the held run less the found run at the other temperature."
    echo
    printf "$format" "vdd" "temp (C)" "codes held" "codes found" "zout found" "zout held" "zout found" \
        "ratio" "ratio" "ratio" "zout drift" "ratio"
    printf "$format" "(V)" "from, to" "from" "at to" "at from (Ohm)" "at to (Ohm)" "at to (Ohm)" \
        "from" "held" "found" "min, max (Ohm)" "drift"
    for vdd in "${supplies[@]}"; do
        for direction in "$cold $hot" "$hot $cold"; do
            read -r from to <<< "$direction"
            found_from=$(figures "found_${from}_$vdd")
            found_to=$(figures "found_${to}_$vdd")
            held=$(figures "held_${to}_from_${from}_$vdd")
            drift=$out/drift_${from}_${to}_$vdd.txt
            if [ -z "$found_from" ] || [ -z "$held" ] || [ -z "$found_to" ] \
                || ! grep -q '^codes_source = held' "$held" \
                || ! "$tool" drift --before "$found_from" --after "$held" > "$drift"; then
                printf '%-6s  %-8s  run failed, see %s\n' "$vdd" "$from, $to" "$out/held_${to}_from_${from}_$vdd.log"
                failed=1
                continue
            fi
            printf "$format" "$vdd" "$from, $to" "$(codes "$held")" "$(codes "$found_to")" \
                "$(zout "$found_from")" "$(zout "$held")" "$(zout "$found_to")" \
                "$(value level_ratio "$found_from")" "$(value level_ratio "$held")" "$(value level_ratio "$found_to")" \
                "$(value zout_min_drift_ohm "$drift"), $(value zout_max_drift_ohm "$drift")" \
                "$(value level_ratio_drift "$drift")"
        done
    done

    # stopped runs with the bench's own reason
    stopped=$(grep -l 'the command of bench blocks exited' "$out"/*.log 2> /dev/null)
    if [ -n "$stopped" ]; then
        echo
        echo "Runs that stopped:"
        for log in $stopped; do
            echo "$(basename "$log" .log): $(grep -o -m 1 'blocks: [^;]*' "$log")"
        done
    fi
} > "$table"
cat "$table"
exit $failed
