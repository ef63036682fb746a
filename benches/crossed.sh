#!/usr/bin/env bash
# ==============================================================================
# crossed.sh
# Shortest benches at the crossed corners
# ==============================================================================
set -u -o pipefail

config=${1:-signoff/lufrel.toml}
out=${2:-build/crossed}
shift $(( $# < 2 ? $# : 2 ))
only=("$@")

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Each crossing is a locked corner with settings that the specification's
# ranges allow but no locked corner combines. The passive crossings reverse
# both res_scale and cap_scale against the process.

declare -A corner=([ss_cold]=ss [ff_hot_low]=ff [ss_fast_passives]=ss [ff_slow_passives]=ff)
declare -A settings=(
    [ss_cold]="temp=0"
    [ff_hot_low]="temp=105 vdd=0.665"
    [ss_fast_passives]="res_scale=0.8 cap_scale=0.9"
    [ff_slow_passives]="res_scale=1.2 cap_scale=1.1"
)
crossings=(ss_cold ff_hot_low ss_fast_passives ff_slow_passives)

# The frontend bench runs last, because its ff operating points still fail.
benches=(serializer driver blocks frontend)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

mkdir -p "$out"
[ ${#only[@]} -gt 0 ] || : > "$out/summary.txt"
failed=0
TIMEFORMAT="cpu_s = %U user %S system, wall %R"

for bench in "${benches[@]}"; do
    for crossing in "${crossings[@]}"; do
        name=${bench}_$crossing
        if [ ${#only[@]} -gt 0 ] && [[ " ${only[*]} " != *" $name "* ]]; then
            continue
        fi

        args=(sim "$config" "$bench" --corner "${corner[$crossing]}" --out "$out/$name")
        for setting in ${settings[$crossing]}; do
            args+=(--at "$setting")
        done

        log=$out/$name.log
        echo "signoff ${args[*]}" > "$log"
        { time signoff "${args[@]}" >> "$log" 2>&1; } 2>> "$log"
        status=$?
        echo "exit = $status" >> "$log"

        # Header check
        header=$(find "$out/$name/spec/$bench" -name header.spice 2>/dev/null | head -n 1)
        if [ -n "$header" ]; then
            echo "header = $header" >> "$log"
            grep -E '^\* |^\.include|^\.temp|^\.param' "$header" >> "$log"
            grep -rh -m 1 'Doing analysis at TEMP' "$out/$name/spec/$bench" | head -n 1 >> "$log"
        else
            echo "header = none" >> "$log"
            status=1
        fi

        echo "$name: exit $status" | tee -a "$out/summary.txt"
        [ $status = 0 ] || failed=1
    done
done

exit $failed
