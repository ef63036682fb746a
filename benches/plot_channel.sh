#!/usr/bin/env bash
# ==============================================================================
# plot_channel.sh
# Generates doc/plots/channel_loss.png and doc/plots/channel_pulse.png
# ==============================================================================
# usage: plot_channel.sh SCRATCH_DIR
# Runs channel_check.sh into SCRATCH_DIR, then plots its loss and pulse tables.
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: plot_channel.sh SCRATCH_DIR" >&2
    exit 2
fi
benches=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
plots=$benches/../doc/plots
scratch=$1
command -v gnuplot > /dev/null || { echo "plot_channel.sh: gnuplot not found" >&2; exit 2; }

figures=$(bash "$benches/channel_check.sh" "$scratch")
echo "$figures"
loss=$(awk '$1 == "loss_db_6ghz" { print $3 }' <<< "$figures")
if [[ -z $loss ]]; then
    echo "plot_channel.sh: no loss at 6 GHz from channel_check.sh" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Insertion loss
# ------------------------------------------------------------------------------

gnuplot <<PLOT
set terminal pngcairo size 640,400 font "Sans,10"
set output "$plots/channel_loss.png"
set title "Channel differential insertion loss, 100 Ohm ports (model)"
set xlabel "Frequency (GHz)"
set ylabel "Insertion loss (dB)"
set xrange [0:20]
set yrange [0:*]
set grid
set key top left
set label 1 sprintf("%.2f dB at 6 GHz", $loss) at 6, $loss point pt 7 ps 1.2 offset 1.2,-1
plot "$scratch/loss_table.txt" using 1:2 with lines lw 2 lc rgb "#1f4e9c" title "-20 log|S21|"
PLOT

# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

gnuplot <<PLOT
set terminal pngcairo size 640,400 font "Sans,10"
set output "$plots/channel_pulse.png"
set title "Channel response to one 83.33 ps UI, 1 V differential source (model)"
set xlabel "Time (ps)"
set ylabel "Far-end differential voltage (mV)"
set xrange [0:2000]
set grid
set key top right
plot "$scratch/pulse_table.txt" using 1:2 with lines lw 3 lc rgb "#9fb7df" title "transient", \
     "" using 1:3 with lines lw 1 lc rgb "#b03020" title "inverse FFT of S21"
PLOT
