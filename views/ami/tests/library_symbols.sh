#!/bin/bash
# ==============================================================================
# library_symbols.sh
# Runtime versions and exports of the AMI library
# ==============================================================================
# usage: library_symbols.sh LIBRARY [NEWER_FIXTURE SCRATCH]
# With a fixture, the check must first refuse it, a missing file and a file
# that is not a library, each for its own reason.

set -u -o pipefail

# Newest version of each runtime on a host with glibc 2.28 and GCC 8
declare -A newest=([GLIBC]=2.28 [GLIBCXX]=3.4.25 [CXXABI]=1.3.11 [GCC]=7.0.0)
exports_wanted="AMI_Close AMI_GetWave AMI_Init"

# ------------------------------------------------------------------------------
# Check of one library
# ------------------------------------------------------------------------------

check() {
    local library=$1 failures=0 references symbols
    [ -f "$library" ] || { echo "$library: no such file"; return 1; }
    references=$(objdump -p "$library" 2>&1) || { echo "$library: objdump cannot read it"; return 1; }
    symbols=$(objdump -T "$library" 2>&1) || { echo "$library: objdump cannot read its symbols"; return 1; }
    grep -q '^Version References:' <<< "$references" \
        || { echo "$library: no version references, so its needs cannot be read"; return 1; }

    # required versions
    local versions
    versions=$(awk '/^Version References:/ { on = 1; next }
                    on && /^  required from/ { next }
                    on && /^    0x/ { print $4; next }
                    on && NF == 0 { exit }' <<< "$references")
    [ -n "$versions" ] || { echo "$library: the version references list nothing"; return 1; }
    local version name number
    for version in $versions; do
        name=${version%%_*}
        number=${version#*_}
        if [ -z "${newest[$name]:-}" ] || ! [[ $number =~ ^[0-9]+(\.[0-9]+)*$ ]]; then
            echo "$library: needs $version, a version of no known runtime"
            failures=$((failures + 1))
        elif [ "$(printf '%s\n%s\n' "$number" "${newest[$name]}" | sort -V | tail -n 1)" != "${newest[$name]}" ]; then
            echo "$library: needs $version, newer than ${name}_${newest[$name]}"
            failures=$((failures + 1))
        fi
    done

    # exported symbols
    local exports
    exports=$(awk '$0 ~ /^[0-9a-f]+ / && $0 !~ /\*UND\*/ && ($3 == "DF" || $3 == "DO" || $2 == "DF" || $2 == "DO") { print $NF }' \
        <<< "$symbols" | sort | tr '\n' ' ')
    if [ "${exports% }" != "$exports_wanted" ]; then
        echo "$library: exports '${exports% }', not just '$exports_wanted'"
        failures=$((failures + 1))
    fi

    echo "$library: needs $(tr '\n' ' ' <<< "$versions" | xargs -n 1 | sort -u -V | tr '\n' ' ')"
    [ $failures -eq 0 ]
}

# ------------------------------------------------------------------------------
# Refusals first, then the library
# ------------------------------------------------------------------------------

expect_refusal() {
    local library=$1 phrase=$2 said
    if said=$(check "$library"); then
        echo "library_symbols: $library passed, and it must fail ($phrase)" >&2
        exit 1
    fi
    grep -q -- "$phrase" <<< "$said" \
        || { echo "library_symbols: $library failed without '$phrase': $said" >&2; exit 1; }
}

[ $# -eq 1 ] || [ $# -eq 3 ] || { echo "usage: library_symbols.sh LIBRARY [NEWER_FIXTURE SCRATCH]" >&2; exit 2; }
if [ $# -eq 3 ]; then
    mkdir -p "$3"
    printf 'not a library\n' > "$3/text.so"
    expect_refusal "$2" "needs GLIBC_2.38, newer than GLIBC_2.28"
    expect_refusal "$2" "exports 'AMI_Init extra_symbol'"
    expect_refusal "$3/missing.so" "no such file"
    expect_refusal "$3/text.so" "objdump cannot read it"
fi
check "$1"
