#!/usr/bin/env bash
# ==============================================================================
# serializer.sh
# Serializer testbench for window margins and symbol order
# ==============================================================================
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
cells=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
mkdir -p "$run"

# --cycles N runs a shorter record for the window crossings and skews alone,
# as bench blocks and bench mismatch do, on a pattern of its own (below),
# read from the second clk_half cycle on. Below six cycles the margins are
# cut short by the record's end and mean nothing. Without it the bench also runs the four quarter-rate phases at
# each duty cycle of duty_cases, on a short record.
#
# Bench mismatch runs the two operating points once without draws
# (--operating-points), and each seed's run starts from them (--from DIR).
# The drivers deck holds only the kit buffers and bench sources, which draw
# nothing, so its operating point is taken as it is. The serializer's
# operating point starts from the node voltages without draws, which spares
# the gmin stepping of a cold start (17 of 18 CPU s at tt).
cycles=6           # clk_half cycles simulated
duty_cases=(47 53)
short_record=0
from=""
points_only=0
solver=""
usage="usage: serializer.sh [--cycles N] [--from DIR] [--operating-points] [--solver klu], N at least 4"
while [ $# -gt 0 ]; do
  case $1 in
    --cycles)
      [ $# -ge 2 ] && [[ $2 =~ ^[0-9]+$ ]] && (( $2 >= 4 )) || { echo "$usage" >&2; exit 1; }
      cycles=$2
      duty_cases=()
      short_record=1
      shift 2 ;;
    --from)
      [ $# -ge 2 ] && [ -s "$2/op_serializer.raw" ] && [ -s "$2/op_drivers.raw" ] \
        || { echo "--from takes a folder holding op_serializer.raw and op_drivers.raw" >&2; exit 1; }
      from=$(cd "$2" && pwd)
      shift 2 ;;
    --operating-points)
      points_only=1
      shift ;;
    --solver)
      [ $# -ge 2 ] && [ "$2" = klu ] || { echo "$usage" >&2; exit 1; }
      solver=$2
      shift 2 ;;
    *)
      echo "$usage" >&2; exit 1 ;;
  esac
done

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

start_ps=150       # first ckh rise at the source, every clock edge 30 ps or more from time 0
ck0_after_ps=220   # ck0 rise after ckh rise
early_ps=45        # data launch on even cycles, 40 ps at the pins
late_ps=505        # data launch on odd cycles, 500 ps at the pins
measure_ps=1450    # settling time before anything is measured
max_step_ps=2      # largest time step of the transient
duty_cycles=3      # clk_half cycles of a duty case, enough for its crossings
source_ohm=100
gate_ff=1.39       # sst_segment data gates a size unit, 14 pmos and 11 nmos fins

# Next stage of each 4:1 output: the seven segments of one group on one side,
# at the setting [-3 14 -3]/20 (segments 0 and 2 pre, 1 and 3 post, 4 to 6 main).
msb_sizes=(2 2 4 4 8 8 12)
lsb_sizes=(1 1 2 2 4 4 6)
segment_tap=(pre post pre post main main main)
declare -A select_bits=([pre]="1 0" [post]="0 1" [main]="0 0")
levels=(low high)

# ------------------------------------------------------------------------------
# Measurement tool
# ------------------------------------------------------------------------------

tool=$root/build/bin/window-margin
[ -x "$tool" ] || { echo "$tool is missing; run 'make build' first" >&2; exit 1; }

# A cell that takes a size is given the segment's size.
takes_size() {  # cell
  awk -v cell="$1" '
    inside && substr($1, 1, 1) != "+" { inside = 0 }
    tolower($1) == ".subckt" { inside = (tolower($2) == cell) }
    inside && /size/ { found = 1 }
    END { exit !found }' "$cells"
}
size_tap_select=no
size_predriver=no
if takes_size tap_select; then size_tap_select=yes; fi
if takes_size predriver; then size_predriver=yes; fi
grep -qi '^\.subckt tap_select ' "$cells" || { echo "tap_select is not in $cells" >&2; exit 1; }
grep -qi '^\.subckt predriver ' "$cells" || { echo "predriver is not in $cells" >&2; exit 1; }

# The driver side hangs one load inverter on each LSB stream, so that the LSB
# streams carry the load of the MSB streams. Its size comes from the parent.
load_fins=$(awk '$1 == ".param" && $2 == "load_fins" && $3 == "=" { print $4 }' "$root/circuits/parents/driver_side.sp")
[[ $load_fins =~ ^[0-9]+$ ]] || { echo "load_fins is not in circuits/parents/driver_side.sp" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Data pattern
# ------------------------------------------------------------------------------

# PRBS7 (x^7 + x^6 + 1) from a fixed non-zero state, 16 bits a cycle.
lines=(dm0_0 dm1_0 dm2_0 dm3_0 dm0_1 dm1_1 dm2_1 dm3_1 dl0_0 dl1_0 dl2_0 dl3_0 dl0_1 dl1_1 dl2_1 dl3_1)
state=0x5b
declare -A bits
for ((cycle = -1; cycle < cycles; cycle++)); do
  for line in "${lines[@]}"; do
    bit=$(( ((state >> 6) ^ (state >> 5)) & 1 ))
    state=$(( ((state << 1) | bit) & 0x7f ))
    bits[$line,$cycle]=$bit
  done
done

# A short record sends 0101 0101 and 1010 1010 on alternate cycles instead.
# The PRBS7 leaves some output without a rise or a fall in some window until
# nine cycles, and the link model needs every one. Three cycles of this
# pattern give every output both edges, early and late, in every window.
# From the second cycle on the seeded operating point has settled: read from
# 685 ps after the first clk_half rise, a five-cycle record at tt, ss and ff
# gives crossings within 0.07 ps of those read from 1.3 ns after it, so the
# short record starts there and ends after four cycles.
if (( short_record )); then
  measure_ps=835
  for ((cycle = -1; cycle < cycles; cycle++)); do
    for line in "${lines[@]}"; do
      symbol=${line:2:1}
      bits[$line,$cycle]=$(( (symbol + cycle + 2) % 2 ))
    done
  done
fi
for line in "${lines[@]}"; do
  toggles=0
  for ((cycle = 0; cycle < cycles; cycle++)); do
    if [ "${bits[$line,$cycle]}" != "${bits[$line,$((cycle - 1))]}" ]; then toggles=$((toggles + 1)); fi
  done
  (( toggles > 0 )) || { echo "pattern never toggles $line" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

period_ps=$(awk 'BEGIN { printf "%.4f", 1e12 / 1.5e9 }')
ui_ps=$(awk -v p="$period_ps" 'BEGIN { printf "%.4f", p / 8 }')
half_ps=$(awk -v p="$period_ps" 'BEGIN { printf "%.4f", p / 2 }')
outputs=(m_pre m_preb m_main m_mainb m_post m_postb l_pre l_preb l_main l_mainb l_post l_postb)

# Settings of one deck, changed for each duty case
duty=50            # high time of each quarter-rate phase at its source, percent
record=$cycles     # clk_half cycles in the deck
folder=$run        # where the deck writes its waveforms

# A clock's rise stays where it is at every duty cycle, and its fall moves.
# Clocks and data are smooth in time and set no breakpoints, as the lane's
# clocks. After each corner of a PULSE or PWL source ngspice cuts its step to
# a tenth and restarts at first order: on the short record those restarts
# made 60 % of the time points, most of them under 0.1 ps, while between them
# steps of 5 ps moved crossings by up to 0.8 ps against a 0.5 ps run. Smooth
# sources with steps of at most 2 ps keep every crossing of the short record
# within 0.3 ps of that run at tt, in 35 % less CPU. Each tanh edge crosses
# mid-rail where the 10 ps ramp did, with its 10 to 90 % time; a clock high d
# of its period is tanh(k * (sin(w * (t - t0)) - cos(pi * d))), whose two
# edges are equally steep.
clock() {  # name, first rise in ps, period in ps, high time in percent
  awk -v n="$1" -v t="$2" -v p="$3" -v d="$4" -v r="$source_ohm" 'BEGIN {
    pi = 3.14159265358979
    while (t > p) t -= p
    level = cos(pi * d / 100)
    skew = atan2(level, sqrt(1 - level * level))
    steepness = 2 * atanh(0.8) / 8 * p / (2 * pi) / sqrt(1 - level * level)
    printf "Bsrc_%s  src_%s  0  V = {vdd} / 2 * (1 + tanh(%.6g * (sin(%.10g * (time - %.6g)) - %.6g)))\n",
      n, n, steepness, 2 * pi / (p * 1e-12), (t + 5 - skew * p / (2 * pi)) * 1e-12, level
    printf "Rsrc_%s  src_%s  drv_%s  %s\n", n, n, n, r }
    function atanh(x) { return 0.5 * log((1 + x) / (1 - x)) }'
}

data() {  # line
  local line=$1 cycle before after launch
  printf 'Bsrc_%s  src_%s  0  V = {vdd} / 2 * (1 %s' "$line" "$line" "$([ "${bits[$line,-1]}" = 1 ] && echo '+ 1' || echo '- 1')"
  for ((cycle = 0; cycle < record; cycle++)); do
    before=${bits[$line,$((cycle - 1))]}
    after=${bits[$line,$cycle]}
    if [ "$before" = "$after" ]; then continue; fi
    launch=$early_ps
    if (( cycle % 2 )); then launch=$late_ps; fi
    awk -v s="$start_ps" -v p="$period_ps" -v c="$cycle" -v l="$launch" -v a="$after" 'BEGIN {
        printf " %s (1 + tanh((time - %.6g) / %.6g))", (a ? "+" : "-"), (s + c * p + l) * 1e-12, 8e-12 / (2 * atanh(0.8)) }
      function atanh(x) { return 0.5 * log((1 + x) / (1 - x)) }'
  done
  echo ")"
  echo "Rsrc_$line  src_$line  drv_$line  $source_ohm"
}

# Tap selects, predrivers and data-gate capacitors of both driver sides, and
# the LSB stream load inverters. Side p takes the true main and the complement
# pre and post streams, side n the rest.
loads() {
  local side plane segment size tap bit0 bit1 main pre post node size_text stream
  echo
  echo "* next stage: tap selects at [-3 14 -3]/20, predrivers, data gates of ${gate_ff} fF a size unit"
  echo "Vselect_high  src_select_high  0  {vdd}"
  echo "Rselect_high  src_select_high  select_high  1k"
  echo "Vselect_low   src_select_low   0  0"
  echo "Rselect_low   src_select_low   select_low   1k"
  for side in p n; do
    for plane in m l; do
      if [ "$side" = p ]; then
        main=${plane}_main pre=${plane}_preb post=${plane}_postb
      else
        main=${plane}_mainb pre=${plane}_pre post=${plane}_post
      fi
      for segment in 0 1 2 3 4 5 6; do
        if [ "$plane" = m ]; then size=${msb_sizes[$segment]}; else size=${lsb_sizes[$segment]}; fi
        tap=${segment_tap[$segment]}
        read -r bit0 bit1 <<< "${select_bits[$tap]}"
        node=${side}_${plane}${segment}
        size_text=""
        if [ "$size_tap_select" = yes ]; then size_text=" size=$size"; fi
        echo "Xselect_$node  $main $pre $post select_${levels[$bit0]} select_${levels[$bit1]}" \
          "tap_$node vdd 0 tap_select$size_text"
        size_text=""
        if [ "$size_predriver" = yes ]; then size_text=" size=$size"; fi
        echo "Xpredriver_$node  tap_$node gate_$node vdd 0 predriver$size_text"
        echo "Cw_tap_$node   tap_$node   0  {0.15f*wire_scale}"
        echo "Cw_gate_$node  gate_$node  0  {0.15f*wire_scale}"
        echo "Cgate_$node    gate_$node  0  $(awk -v g="$gate_ff" -v s="$size" 'BEGIN { printf "%.4gf", g * s }')"
      done
      if [ "$plane" = l ]; then
        for stream in "$main" "$pre" "$post"; do
          node=${side}_$stream
          echo "Nload_${node}_p  load_$node  $stream  vdd  vdd  pmos_slvt l=21n nfin=$load_fins" \
            "asej={$load_fins*1.08e-15} adej={$load_fins*1.08e-15} psej={$load_fins*54e-9+80e-9} pdej={$load_fins*54e-9+80e-9}"
          echo "Nload_${node}_n  load_$node  $stream  0    0    nmos_slvt l=21n nfin=$load_fins" \
            "asej={$load_fins*1.08e-15} adej={$load_fins*1.08e-15} psej={$load_fins*54e-9+80e-9} pdej={$load_fins*54e-9+80e-9}"
          echo "Cw_load_$node  load_$node  0  {0.15f*wire_scale}"
        done
      fi
    done
  done
}

# deck MODE: full (the testbench), serializer (drivers shorted) or drivers (no serializer)
deck() {
  local mode=$1 name
  echo "* Serializer testbench ($mode)"
  echo ".include \"$header\""
  echo ".include \"$cells\""
  echo ".include \"$root/circuits/parents/serializer.sp\""
  echo
  echo "* supplies, the bench drivers have their own"
  echo "Vip     vdd     0  {vdd}"
  echo "Vbench  vbench  0  {vdd}"
  echo
  echo "* clocks and data, $source_ohm Ohm then a kit buffer, quarter-rate phases high $duty %"
  clock ckh  "$start_ps" "$period_ps" 50
  clock ckhb "$(awk -v s="$start_ps" -v h="$half_ps" 'BEGIN { print s + h }')" "$period_ps" 50
  for phase in 0 1 2 3; do
    clock "clk$((phase * 90))" "$(awk -v s="$start_ps" -v a="$ck0_after_ps" -v u="$ui_ps" -v k="$phase" \
      'BEGIN { print s + a + k * u }')" "$half_ps" "$duty"
  done
  for line in "${lines[@]}"; do data "$line"; done
  for name in ckh ckhb clk0 clk90 clk180 clk270 "${lines[@]}"; do
    if [ "$mode" = serializer ]; then
      echo "Rdrv_$name  drv_$name  $name  1"
    else
      echo "Xdrv_$name  0 vbench drv_$name $name BUFx4_ASAP7_75t_R"
    fi
  done

  if [ "$mode" != drivers ]; then
    echo
    echo "* serializer"
    echo "Xser dm0_0 dm0_1 dm1_0 dm1_1 dm2_0 dm2_1 dm3_0 dm3_1 dl0_0 dl0_1 dl1_0 dl1_1 dl2_0 dl2_1 dl3_0 dl3_1"
    echo "+ ckh ckhb clk0 clk90 clk180 clk270"
    echo "+ ${outputs[*]}"
    echo "+ vdd 0 serializer"
    for name in "${outputs[@]}"; do echo "Cw_$name  $name  0  {0.15f*wire_scale}"; done
    loads
  fi

  echo
  echo "* Held latch nodes and some kit buffer nodes have no DC path, so every"
  echo "* node gets 1 GOhm to ground, under 1 mV of droop on a held node."
  echo ".options rshunt=1e9 abstol=1e-10"
  # KLU stops on a singular matrix in the gmin stepping of a cold operating
  # point, so only the transient takes it.
  [ -z "$solver" ] || [ "$mode" != full ] || echo ".options $solver"
  if [ "$mode" = serializer ] && [ -n "$from" ]; then
    echo ".include \"$run/start_serializer.sp\""
  fi
  if [ "$mode" != full ]; then
    echo ".control"
    echo "op"
    echo "set filetype=ascii"
    echo "write $run/op_$mode.raw"
    echo ".endc"
    echo ".end"
    return
  fi

  echo ".include \"$run/nodeset.sp\""
  echo ".tran ${max_step_ps}p $(awk -v s="$start_ps" -v p="$period_ps" -v n="$record" 'BEGIN { printf "%.1f", s + n * p + 150 }')p"
  echo ".control"
  echo "set wr_vecnames"
  echo "set wr_singlescale"
  echo "run"
  local vectors="ckh ck0 ck90 ck180 ck270 ck0_source ${lines[*]}" plane tap input phase
  for phase in 0 90 180 270; do echo "let ck$phase = v(xser.ck${phase}_buf)"; done
  echo "let ck0_source = v(src_clk0)"
  for plane in m l; do
    for tap in pre main post; do
      for input in 0 1 2 3; do
        echo "let ${plane}_${tap}_d$input = v(xser.${plane}_${tap}_d$input)"
        vectors+=" ${plane}_${tap}_d$input"
      done
      vectors+=" ${plane}_$tap ${plane}_${tap}b"
    done
  done
  echo "wrdata $folder/waves.txt $vectors"
  echo ".endc"
  echo ".end"
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

simulate() {  # deck path without .sp
  TIMEFORMAT='%U %S'
  { time ngspice -b "$1.sp" > "$1.log" 2>&1; } 2> "$1.cpu" \
    || { echo "ngspice failed on $1.sp, see $1.log" >&2; exit 1; }
  if grep -qiE 'error|timestep too small|singular matrix' "$1.log"; then
    echo "ngspice reported a failure on $1.sp, see $1.log" >&2
    exit 1
  fi
}

# The full deck does not find its operating point from zero, because Newton
# steps through the kit buffers overflow the device model. The serializer with
# shorted drivers and the drivers alone both solve at once, and their node
# voltages seed the full operating point.
cd "$run"
if [ -n "$from" ]; then
  awk -f "$root/benches/op_nodeset.awk" "$from/op_serializer.raw" > "$run/start_serializer.sp" \
    || { echo "operating point in $from/op_serializer.raw unreadable" >&2; exit 1; }
fi
for mode in serializer drivers full; do deck "$mode" > "$run/$mode.sp"; done
simulate "$run/serializer"
if [ -n "$from" ]; then
  cp "$from/op_drivers.raw" "$run/op_drivers.raw"
else
  simulate "$run/drivers"
fi
if (( points_only )); then
  cat "$run"/*.cpu | awk '{ total += $1 + $2 } END { printf "cpu_s = %.1f\n", total }'
  exit 0
fi
for mode in serializer drivers; do
  awk -f "$root/benches/op_nodeset.awk" "$run/op_$mode.raw" || { echo "operating point of $mode unreadable" >&2; exit 1; }
done | awk -F= '!seen[$1]++' > "$run/nodeset.sp"
simulate "$run/full"
[ -s "$run/waves.txt" ] || { echo "ngspice wrote no waveforms" >&2; exit 1; }

# The duty cases start from the same operating point, which holds only while
# every clock source starts at the level that it has at 50 %.
sources_at_zero() {
  awk '$1 ~ /^Bsrc_/ {
    if (match($0, /tanh\([^ ]+ \* \(sin\([^ ]+ \* \(time - [^)]+\)\) - [^)]+\)\)/)) {
      split(substr($0, RSTART, RLENGTH), word, /[ ()*]+/)
      print $1, (sin(word[4] * (0 - word[7])) > word[9] ? "high" : "low")
    } else print $1, $11 }' "$1"
}
for case in "${duty_cases[@]}"; do
  duty=$case record=$duty_cycles folder=$run/duty$case
  mkdir -p "$folder"
  deck full > "$folder/full.sp"
  [ "$(sources_at_zero "$folder/full.sp")" = "$(sources_at_zero "$run/full.sp")" ] \
    || { echo "a clock source starts at another level at $case % duty" >&2; exit 1; }
  simulate "$folder/full"
  [ -s "$folder/waves.txt" ] || { echo "ngspice wrote no waveforms at $case % duty" >&2; exit 1; }
done
cpu_files=("$run"/serializer.cpu "$run"/full.cpu)
[ -n "$from" ] || cpu_files+=("$run"/drivers.cpu)
duty_cpu_files=()
for case in "${duty_cases[@]}"; do duty_cpu_files+=("$run/duty$case/full.cpu"); done
cpu_s=$(cat "${cpu_files[@]}" "${duty_cpu_files[@]}" | awk '{ total += $1 + $2 } END { printf "%.1f", total }')

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

"$tool" --start "${measure_ps}e-12" "$run/waves.txt" > "$run/figures.txt" 2> "$run/tool.log" \
  || { echo "window-margin could not measure, see $run/tool.log" >&2; exit 1; }
cat "$run/figures.txt"
echo "load_gate_ff_per_size = $gate_ff"
echo "load_segments_per_output = 7"
echo "load_lsb_inverter_fins = $load_fins"
echo "load_tap_select_sized = $([ "$size_tap_select" = yes ] && echo 1 || echo 0)"
echo "load_predriver_sized = $([ "$size_predriver" = yes ] && echo 1 || echo 0)"

# Duty cases on the short record
for case in "${duty_cases[@]}"; do
  folder=$run/duty$case
  "$tool" --start "${measure_ps}e-12" "$folder/waves.txt" > "$folder/figures.txt" 2> "$folder/tool.log" \
    || { echo "window-margin could not measure the $case % case, see $folder/tool.log" >&2; exit 1; }
  for name in crossing_spread crossing_both_edges tap_skew order_errors; do
    unit=_ps
    if [ "$name" = order_errors ]; then unit=""; fi
    value=$(awk -v name="$name$unit" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' \
      "$folder/figures.txt") || { echo "$name$unit is missing from the $case % case" >&2; exit 1; }
    echo "${name}_duty$case$unit = $value"
  done
done
if [ ${#duty_cases[@]} -gt 0 ]; then
  echo "duty_cpu_s = $(cat "${duty_cpu_files[@]}" | awk '{ total += $1 + $2 } END { printf "%.1f", total }')"
fi
echo "cpu_s = $cpu_s"
