#!/usr/bin/env bash
# ==============================================================================
# plot_eye.sh
# Generates the far-end eye diagram of a lane run
# ==============================================================================
# usage: plot_eye.sh RUN_DIR OUT_PNG [VDD]
set -euo pipefail

fail() { echo "plot_eye.sh: $*" >&2; exit 1; }
if [[ $# -lt 2 || $# -gt 3 ]]; then
    echo "usage: plot_eye.sh RUN_DIR OUT_PNG [VDD]" >&2
    exit 2
fi
benches=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
bin=${LUFREL_BIN:-$benches/../build/bin}
run=$1
png=$2
vdd=${3:-0.7}
ui=83.3333e-12
skip=12

[[ -x $bin/lufrel-measure ]] || fail "$bin/lufrel-measure is missing; run 'make build' first"
command -v gnuplot > /dev/null || fail "gnuplot not found (apt-get install -y gnuplot-nox)"
magick=$(command -v magick || command -v convert) || fail "ImageMagick not found (apt-get install -y imagemagick)"
for file in far.txt symbols.txt data.inc header.spice; do
    [[ -s $run/$file ]] || fail "$run/$file is missing or empty"
done

# ------------------------------------------------------------------------------
# Run values
# ------------------------------------------------------------------------------
# The stimulus deck states the launch of cycle 0 on its first line, and the
# corner header names the corner on its first line.

origin=$(sed -n '1s/^\*.* first launch \([0-9.eE+-]*\) s.*$/\1/p' "$run/data.inc")
[[ -n $origin ]] || fail "$run/data.inc states no first launch on its first line"
corner=$(sed -n '1s/^\*[[:space:]]*//p' "$run/header.spice")
[[ -n $corner ]] || fail "$run/header.spice names no corner on its first line"

# ------------------------------------------------------------------------------
# Eye table
# ------------------------------------------------------------------------------

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
table=$scratch/eye.txt

figures=$("$bin/lufrel-measure" --wave "$run/far.txt" --symbols "$run/symbols.txt" \
    --pos "v(rx_p)" --neg "v(rx_n)" --supply "i(vip)" --vdd "$vdd" --ui "$ui" --skip "$skip" \
    --origin "$origin" --eye-table "$table" 2> "$scratch/measure.log") || {
    cat "$scratch/measure.log" >&2
    fail "lufrel-measure failed on $run"
}

read -r phase low middle high < <(awk 'NR == 1 {
    for (i = 1; i < NF; ++i) {
        if ($i == "sample_phase_ui") phase = $(i + 1)
        if ($i == "threshold_mv") thresholds = $(i + 1) " " $(i + 2) " " $(i + 3)
    }
    gsub(",", "", phase); gsub(",", "", thresholds)
    print phase, thresholds }' "$table")
[[ -n ${high:-} ]] || fail "eye table header holds no sampling phase and thresholds"
height=$(awk '$1 == "eye_height_mv" { print $3 }' <<< "$figures")
width=$(awk '$1 == "eye_width_ui" { print $3 }' <<< "$figures")
[[ -n $height && -n $width ]] || fail "lufrel-measure printed no eye height or width"

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
# Blended antialiased traces give the PNG some 250 kB of shades, so the image
# is reduced to a 32-colour palette afterwards.

gnuplot <<PLOT
set terminal pngcairo size 640,400 font "Sans,10"
set output "$scratch/eye.png"
set title "Far-end eye, transistor lane, $corner corner (schematic)" noenhanced
set xlabel "Phase from launch edge (UI)"
set ylabel "Far-end differential voltage (mV)"
set xrange [-0.5:1.5]
set grid
set key bottom right box opaque
set arrow 1 from $phase, graph 0 to $phase, graph 1 nohead lw 1.5 lc rgb "#202020"
set arrow 2 from -0.5, $low to 1.5, $low nohead dt 2 lw 1.5 lc rgb "#b03020"
set arrow 3 from -0.5, $middle to 1.5, $middle nohead dt 2 lw 1.5 lc rgb "#b03020"
set arrow 4 from -0.5, $high to 1.5, $high nohead dt 2 lw 1.5 lc rgb "#b03020"
set label 1 sprintf("eye %.1f mV by %.2f UI", $height, $width) at graph 0.02, graph 0.95
plot "$table" using 1:2 with lines lw 0.8 lc rgb "#b01f4e9c" notitle, \
     NaN with lines dt 2 lw 1.5 lc rgb "#b03020" title "slicer thresholds", \
     NaN with lines lw 1.5 lc rgb "#202020" title "sampling phase"
PLOT
"$magick" "$scratch/eye.png" -strip -dither None -colors 32 "PNG8:$png"

[[ -s $png ]] || fail "no $png was written"
echo "plot_eye.sh: wrote $png"
