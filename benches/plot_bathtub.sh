#!/usr/bin/env bash
# ==============================================================================
# plot_bathtub.sh
# Generates the model's bathtub from a bench blocks run
# ==============================================================================
# usage: plot_bathtub.sh BLOCKS_RUN OUT_PNG
set -euo pipefail

fail() { echo "plot_bathtub.sh: $*" >&2; exit 1; }
if [[ $# -ne 2 ]]; then
    echo "usage: plot_bathtub.sh BLOCKS_RUN OUT_PNG" >&2
    exit 2
fi
benches=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
bin=${LUFREL_BIN:-$benches/../build/bin}
run=$1
png=$2

[[ -x $bin/lufrel-link ]] || fail "$bin/lufrel-link is missing; run 'make build' first"
command -v gnuplot > /dev/null || fail "gnuplot not found (apt-get install -y gnuplot-nox)"
magick=$(command -v magick || command -v convert) || fail "ImageMagick not found (apt-get install -y imagemagick)"
for file in blocks.txt pulse_msb_far.txt pulse_lsb_far.txt serializer_crossings.txt model_link.txt; do
    [[ -s $run/$file ]] || fail "$run/$file is missing or empty, so $run is no whole bench blocks run"
done
corner=$(awk '$1 == "corner" && $2 == "=" { print $3 }' "$run/blocks.txt")
[[ -n $corner ]] || fail "$run/blocks.txt names no corner"

# ------------------------------------------------------------------------------
# Bathtub table
# ------------------------------------------------------------------------------
# The model runs again on the run's own tables, pulses and serializer
# crossings, and must choose the FIR and give the error rate that the run
# printed.

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
table=$scratch/bathtub.txt

"$bin/lufrel-link" --blocks "$run/blocks.txt" --pulse-msb "$run/pulse_msb_far.txt" \
    --pulse-lsb "$run/pulse_lsb_far.txt" --serializer "$run/serializer_crossings.txt" --bathtub "$table" \
    > "$scratch/link.txt" 2> "$scratch/link.log" || {
    cat "$scratch/link.log" >&2
    fail "lufrel-link failed on $run"
}
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}
ber=$(figure model_ber_log10 "$scratch/link.txt")
width=$(figure model_bathtub_width_ui "$scratch/link.txt")
slicer=$(figure model_bathtub_slicer_mv "$scratch/link.txt")
pre=$(figure fir_pre "$scratch/link.txt")
post=$(figure fir_post "$scratch/link.txt")
[[ -n $ber && -n $width && -n $slicer && -n $pre && -n $post ]] || fail "lufrel-link printed no error rate or bathtub"
for name in model_ber_log10 fir_pre fir_post; do
    [[ $(figure $name "$scratch/link.txt") == $(figure $name "$run/model_link.txt") ]] \
        || fail "$name differs from the one that the run printed"
done
assumed=$(sed -n '1s/^# model estimate, //p' "$table")
[[ -n $assumed ]] || fail "the bathtub table states no noise and jitter on its first line"
grep -E '^(model_ber|model_bathtub|fir_)' "$scratch/link.txt"
title=${assumed/, on the ISI/\\non the ISI}

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

gnuplot <<PLOT
set terminal pngcairo size 800,380 font "Sans,10"
set output "$scratch/bathtub.png"
set multiplot layout 1,2 title "Estimated error rate, link model on the transistor pulses and serializer of bench blocks, $corner corner\n$title" noenhanced
set grid
set yrange [-40:0]
set ylabel "log10 error rate (estimate)"
set key off
set xlabel "Sampling phase from the chosen phase (UI)"
set xrange [-0.5:0.5]
set arrow 1 from -0.5, -12 to 0.5, -12 nohead dt 2 lw 1.2 lc rgb "#b03020"
set label 1 sprintf("%.2f UI at 1e-12", $width) at graph 0.04, graph 0.06
plot "$table" index 0 using 1:2 with lines lw 2 lc rgb "#1f4e9c"
unset arrow 1
unset label 1
set xlabel "Slicer offset from the level midpoints (mV)"
set xrange [-30:30]
set arrow 2 from -30, -12 to 30, -12 nohead dt 2 lw 1.2 lc rgb "#b03020"
set label 2 sprintf("%.1f mV at 1e-12", $slicer) at graph 0.04, graph 0.06
plot "$table" index 1 using 1:2 with lines lw 2 lc rgb "#1f4e9c"
unset multiplot
PLOT
"$magick" "$scratch/bathtub.png" -strip -dither None -colors 32 "PNG8:$png"

[[ -s $png ]] || fail "no $png was written"
echo "plot_bathtub.sh: wrote $png ($assumed)"
