#!/bin/bash
# ==============================================================================
# package_netlists.sh
# Package file against the project's netlists and ngspice
# ==============================================================================
# usage: package_netlists.sh KIT_TOOL SCRATCH, from the project's root
# The element values must be those of the netlists, and the four-port file
# must match an ngspice ac run of the same subcircuits at five frequencies.

set -u -o pipefail

tool=$1
scratch=$2
elements=views/ibis/package.txt
fail() { echo "package_netlists: $*" >&2; exit 1; }
mkdir -p "$scratch" || fail "cannot make $scratch"

# ------------------------------------------------------------------------------
# Values against the netlists
# ------------------------------------------------------------------------------

value_of() {
    awk -v name="$1" '$1 == name { print $2; found = 1 } END { exit !found }' "$elements" \
        || fail "$elements has no $1"
}

# SPICE number with a scale suffix, as a plain number
spice_number() {
    awk -v text="$1" 'BEGIN {
        if (!match(text, /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?/)) exit 1
        number = substr(text, 1, RLENGTH); suffix = tolower(substr(text, RLENGTH + 1))
        scale["f"] = 1e-15; scale["p"] = 1e-12; scale["n"] = 1e-9; scale["u"] = 1e-6; scale["m"] = 1e-3; scale[""] = 1
        if (!(suffix in scale)) exit 1
        printf "%.12g\n", number * scale[suffix] }'
}

netlist_param() {
    local file=$1 name=$2 text
    text=$(awk -v name="$name" '$1 == ".param" && $2 == name && $3 == "=" { print $4; found = 1 } END { exit !found }' \
        "$file") || fail "$file has no .param $name"
    spice_number "$text" || fail "$file: .param $name = $text is not a number"
}

same() {
    awk -v a="$1" -v b="$2" 'BEGIN { exit !(a + 0 == b + 0 || (a - b) ^ 2 < 1e-24 * (a ^ 2 + b ^ 2)) }' \
        || fail "$3: $elements has $1, the netlist $2"
}

same "$(value_of inductor_h)"             "$(netlist_param circuits/pad_inductor.sp inductance)" "inductor"
same "$(value_of route_z0_ohm)"           "$(netlist_param benches/channel.sp pkg_z0)"           "route impedance"
same "$(value_of route_tpd_s_per_mm)"     "$(netlist_param benches/channel.sp pkg_tpd)"          "route delay"
same "$(value_of route_rdc_ohm_per_mm)"   "$(netlist_param benches/channel.sp pkg_rdc)"          "route resistance"
same "$(value_of route_rskin_ohm_per_mm)" "$(netlist_param benches/channel.sp pkg_rskin)"        "route skin loss"
same "$(value_of route_tand)"             "$(netlist_param benches/channel.sp pkg_tand)"         "route loss tangent"
same "$(value_of route_cell_mm)"          "$(netlist_param benches/channel.sp sec)"              "route cell length"
same "$(value_of route_cells)"            "$(grep -c '^Xpkg[0-9]' benches/channel.sp)"           "route cells"
pad_ff=$(awk -F= '$1 == "PAD_CAP_FF" { print $2 }' benches/driver.sh)
[ -n "$pad_ff" ] || fail "benches/driver.sh has no PAD_CAP_FF"
same "$(value_of pad_f)" "${pad_ff}e-15" "pad and ESD"

# ------------------------------------------------------------------------------
# Four-port file against ngspice
# ------------------------------------------------------------------------------

"$tool" package --elements "$elements" --out "$scratch/package.s4p" > "$scratch/tool.txt" \
    || fail "lufrel-kit package failed"

cells=""
for ((k = 1; k <= $(value_of route_cells); k++)); do
    cells+="Xcell$k n$((k - 1)) n$k 0 rlgc_cell z0=$(value_of route_z0_ohm) tpd=$(value_of route_tpd_s_per_mm)"
    cells+=" len=$(value_of route_cell_mm) rdc=$(value_of route_rdc_ohm_per_mm)"
    cells+=" rskin=$(value_of route_rskin_ohm_per_mm) tand=$(value_of route_tand)"$'\n'
done
cat > "$scratch/pin.sp" << DECK
* one pin, driver node to package pin, between 50 Ohm ports
.param res_scale = 1 cap_scale = 1
.include $PWD/circuits/pad_inductor.sp
.include $PWD/benches/channel.sp
Vsource source 0 dc 0 ac 1
Rsource source node 50
Xinductor node n0 pad_inductor
Cpad n0 0 $(value_of pad_f)
${cells}Rload n$(value_of route_cells) 0 50
.control
set num_threads=1
ac lin 5 1e9 21e9
let s21 = 2 * v(n$(value_of route_cells))
let s11 = 2 * v(node) - 1
wrdata $scratch/pin.txt real(s11) imag(s11) real(s21) imag(s21)
.endc
.end
DECK
[ "$(value_of reference_ohm)" = 50 ] || fail "the deck's ports are 50 Ohm and $elements asks another"
ngspice -b "$scratch/pin.sp" > "$scratch/ngspice.log" 2>&1 || fail "ngspice failed, see $scratch/ngspice.log"
[ "$(wc -l < "$scratch/pin.txt")" -eq 5 ] || fail "ngspice wrote no five frequencies, see $scratch/ngspice.log"

# wrdata repeats the frequency before each column
awk 'NR == FNR { hz[NR] = $1 + 0; want[NR, 1] = $2; want[NR, 2] = $4; want[NR, 3] = $6; want[NR, 4] = $8; n = NR; next }
     /^[!#]/ { next }
     NF == 9 { row = 0; at = 0; for (k = 1; k <= n; k++) if ($1 + 0 == hz[k]) at = k
               if (at) { got[at, 1] = $2; got[at, 2] = $3 }; next }
     NF == 8 && at { row++; if (row == 2) { got[at, 3] = $1; got[at, 4] = $2; seen++ } }
     END {
         if (seen != n) { printf "the file holds %d of the %d frequencies\n", seen, n; exit 1 }
         for (k = 1; k <= n; k++) for (j = 1; j <= 4; j++) {
             d = got[k, j] - want[k, j]; if (d < 0) d = -d
             if (d > 1e-5) { printf "at %g Hz part %d: file %s, ngspice %s\n", hz[k], j, got[k, j], want[k, j]; bad++ }
         }
         exit bad > 0 }' "$scratch/pin.txt" "$scratch/package.s4p" > "$scratch/compare.txt" \
    || fail "four-port file against ngspice: $(cat "$scratch/compare.txt")"
echo "package_netlists: values as the netlists, S11 and S21 as ngspice at 1 to 21 GHz"
