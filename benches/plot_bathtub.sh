#!/usr/bin/env bash
# ==============================================================================
# plot_bathtub.sh
# Generates the model's bathtub from block tables and pulses
# ==============================================================================
# usage: plot_bathtub.sh CASE_DIR CORNER OUT_PNG
set -euo pipefail

fail() { echo "plot_bathtub.sh: $*" >&2; exit 1; }
if [[ $# -ne 3 ]]; then
    echo "usage: plot_bathtub.sh CASE_DIR CORNER OUT_PNG" >&2
    exit 2
fi
benches=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
bin=${LUFREL_BIN:-$benches/../build/bin}
cases=$1
corner=$2
png=$3

[[ -x $bin/lufrel-link ]] || fail "$bin/lufrel-link is missing; run 'make build' first"
command -v gnuplot > /dev/null || fail "gnuplot not found (apt-get install -y gnuplot-nox)"
magick=$(command -v magick || command -v convert) || fail "ImageMagick not found (apt-get install -y imagemagick)"
for file in "blocks_$corner.txt" pulse_msb_far.txt pulse_lsb_far.txt; do
    [[ -s $cases/$file ]] || fail "$cases/$file is missing or empty"
done

# ------------------------------------------------------------------------------
# Bathtub table
# ------------------------------------------------------------------------------
# The pulse files name their corner on their first line, and must come from
# the same corner as the block table.

for group in msb lsb; do
    grep -q "corner $corner:" <(head -n 1 "$cases/pulse_${group}_far.txt") \
        || fail "$cases/pulse_${group}_far.txt is not taken at corner $corner"
done

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
table=$scratch/bathtub.txt

"$bin/lufrel-link" --blocks "$cases/blocks_$corner.txt" --pulse-msb "$cases/pulse_msb_far.txt" \
    --pulse-lsb "$cases/pulse_lsb_far.txt" --bathtub "$table" > "$scratch/link.txt" 2> "$scratch/link.log" || {
    cat "$scratch/link.log" >&2
    fail "lufrel-link failed on $cases"
}
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$scratch/link.txt"
}
ber=$(figure model_ber_log10)
width=$(figure model_bathtub_width_ui)
slicer=$(figure model_bathtub_slicer_mv)
pre=$(figure fir_pre)
post=$(figure fir_post)
[[ -n $ber && -n $width && -n $slicer && -n $pre && -n $post ]] || fail "lufrel-link printed no error rate or bathtub"
assumed=$(sed -n '1s/^# model estimate, //p' "$table")
[[ -n $assumed ]] || fail "the bathtub table states no noise and jitter on its first line"
grep -E '^(model_ber|model_bathtub|fir_)' "$scratch/link.txt"

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

gnuplot <<PLOT
set terminal pngcairo size 800,380 font "Sans,10"
set output "$scratch/bathtub.png"
set multiplot layout 1,2 title "Estimated error rate, link model on the transistor pulses, $corner corner\n$assumed" noenhanced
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
