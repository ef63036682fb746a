#!/usr/bin/env bash
# ==============================================================================
# part_draws.sh
# Threshold draws keyed by place in the part
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bin=${1:?usage: part_draws.sh BIN_DIR WORK_DIR}
work=${2:?usage: part_draws.sh BIN_DIR WORK_DIR}
draws=$root/benches/part_draws.awk
block=$root/tests/cases/draws/block.sp
rm -rf "$work"
mkdir -p "$work/init"

failures=0
miss() { echo "miss: $*" >&2; failures=$((failures + 1)); }

seed_block() {
    awk -v mode=netlist -v sigma=0.015 -v places="block=xpart" -v bare="spare" -v with_functions=1 -f "$draws" "$@"
}

# ------------------------------------------------------------------------------
# Keys against whole-number arithmetic
# ------------------------------------------------------------------------------

prime=67108859
cube() { echo $(( ((($1 * $1 % prime) * $1 % prime) * 48271 + 11) % prime )); }
hash_of() {
    local name=${1,,} h=0 k
    for ((k = 0; k < ${#name}; k++)); do
        h=$(( (h * 131 + $(printf '%d' "'${name:k:1}")) % prime ))
    done
    cube $h
}
key_of() {
    local key=0 part
    IFS=. read -r -a parts <<< "$1"
    for part in "${parts[@]}"; do
        key=$(( (key * 1000003 + $(hash_of "$part")) % prime ))
    done
    echo $key
}

for path in x xpart xpart.xfirst xlane.xside_p.xm0_segment xfrontend.xreplica_a xLane.XSide_N; do
    got=$(awk -v mode=key -v path="$path" -f "$draws")
    [ "$got" = "$(key_of "$path")" ] || miss "key of $path: $got against $(key_of "$path")"
done
[ "$(key_of xpart.xfirst)" != "$(key_of xpart.xsecond)" ] || miss "two places share a key"

# ------------------------------------------------------------------------------
# Seeded netlist
# ------------------------------------------------------------------------------

seed_block "$block" > "$work/block.sp" || miss "the block netlist was not seeded"
grep -q '^\.subckt pair a y vdd vss size=1 key=0$' "$work/block.sp" || miss "pair takes no key of 0"
grep -q "^\.subckt block a y vdd vss key=$(key_of xpart)\$" "$work/block.sp" || miss "block takes not its place's key"
grep -q "^Xfirst a m vdd vss pair key={lufrel_mix(key, $(hash_of xfirst))}\$" "$work/block.sp" \
    || miss "Xfirst passes no key"
grep -q "^+ pair size=2 key={lufrel_mix(key, $(hash_of xsecond))}\$" "$work/block.sp" \
    || miss "Xsecond passes no key at the end of its statement"
grep -q '^Xbuffer m b vdd vss BUF_ASAP7_test$' "$work/block.sp" || miss "the kit cell's call changed"
grep -q "^N1 y a vss vss nmos_lvt l=21n nfin=2 delvtrand={0.015\*lufrel_gauss(lufrel_state, $(hash_of n1))}\$" \
    "$work/block.sp" || miss "N1 of pair draws not from its name"
grep -q "^+ nfin=2 delvtrand={0.015\*lufrel_gauss(lufrel_state, $(hash_of n2))}\$" "$work/block.sp" \
    || miss "N2 of pair draws not at the end of its statement"
[ "$(grep -c delvtrand "$work/block.sp")" = 2 ] || miss "the kit cell or the bare cell draws"
[ "$(grep -c '^\.param lufrel_state=' "$work/block.sp")" = 2 ] || miss "not one state for each keyed subcircuit"

sed 's/^N1 y a vss vss nmos_lvt l=21n nfin=2$/& delvtrand=0.01/' "$block" > "$work/drawn_twice.sp"
seed_block "$work/drawn_twice.sp" > /dev/null 2>&1 && miss "a device with a delvtrand was drawn again"
printf 'R1 a 0 1k\nN1 y a 0 0 nmos_lvt l=21n nfin=2\n' > "$work/no_subcircuit.sp"
seed_block "$work/no_subcircuit.sp" > /dev/null 2>&1 && miss "a netlist with nothing to key passed"
awk -v mode=netlist -f "$draws" "$block" > /dev/null 2>&1 && miss "a netlist was seeded without a sigma"

# ------------------------------------------------------------------------------
# Draws in ngspice
# ------------------------------------------------------------------------------
# The part deck calls the block in its place, the bench deck calls one pair
# at the top with the key of its place in the part. The spread deck has 400
# blocks, 1600 devices.

printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "${PDK_ROOT:-/opt/pdk}" > "$work/init/.spiceinit"
deck() {
    local name=$1 seed=$2 k
    echo "* draw test: $name at seed $seed"
    echo ".include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_TT.pm"
    echo ".param lufrel_seed=$seed"
    echo ".include $work/block.sp"
    echo "Vip vdd 0 0.7"
    case $name in
        part)   echo "Xpart a y vdd 0 block" ;;
        bench)  echo "Xa a y vdd 0 pair key=$(key_of xpart.xfirst)" ;;
        spread) for ((k = 0; k < 400; k++)); do echo "Xp$k a y$k vdd 0 block key=$(key_of "xp$k")"; done ;;
    esac
    echo ".control"
    echo "listing expand > $work/listing_${name}_$seed.txt"
    echo "quit 0"
    echo ".endc"
    echo ".end"
}
listed() {
    awk -v device="$1" '$3 == device { sub(/.*delvtrand= */, ""); print $1 }' "$work/listing_$2.txt"
}
for run in part:1 bench:1 part:2 spread:1; do
    deck "${run%:*}" "${run#*:}" > "$work/${run/:/_}.sp"
    SPICE_USERINIT_DIR="$work/init" ngspice -b "$work/${run/:/_}.sp" > "$work/${run/:/_}.log" 2>&1 \
        || miss "ngspice failed on $run"
    grep -Eqi '^error|unknown parameter|undefined' "$work/${run/:/_}.log" && miss "ngspice reported a fault on $run"
done
for device in n1 n2; do
    in_part=$(listed "n.xpart.xfirst.$device" part_1)
    in_bench=$(listed "n.xa.$device" bench_1)
    next_seed=$(listed "n.xpart.xfirst.$device" part_2)
    [[ $in_part =~ ^-?[0-9.]+e[-+][0-9]+$ ]] || miss "$device has no draw in the part deck"
    [ "$in_part" = "$in_bench" ] || miss "$device draws $in_part in the part deck and $in_bench in the bench deck"
    [ "$in_part" != "$next_seed" ] || miss "$device draws $in_part at seeds 1 and 2"
done
[ "$(listed n.xpart.xfirst.n1 part_1)" != "$(listed n.xpart.xsecond.n1 part_1)" ] || miss "two pairs share a draw"

"$bin/lufrel-mismatch" draws --listing "$work/listing_spread_1.txt" --sigma-mv 15 > "$work/spread.txt" \
    || miss "1600 draws do not have a sigma of 15 mV"
grep -q '^devices = 1600$' "$work/spread.txt" || miss "the spread deck does not list 1600 draws"
"$bin/lufrel-mismatch" draws --listing "$work/listing_spread_1.txt" --sigma-mv 7.5 > /dev/null 2>&1 \
    && miss "1600 draws of 15 mV pass as 7.5 mV"
"$bin/lufrel-mismatch" draws --listing "$work/listing_spread_1.txt" --sigma-mv 30 > /dev/null 2>&1 \
    && miss "1600 draws of 15 mV pass as 30 mV"

# ------------------------------------------------------------------------------
# Listings under their places in the part
# ------------------------------------------------------------------------------

map="xa=xpart.xfirst xpart=xpart"
part_listing() { awk -v mode=listing -v map="$map" -v report="$work/count.txt" -f "$draws" "$1"; }
line() { printf '   %d : n.%s y a 0 0 nmos_lvt l=21n nfin=2 delvtrand=   %s   \n' "$1" "$2" "$3"; }
{
    line 10 xpart.xfirst.n1 -1.5e-02
    line 11 xpart.xsecond.n1 2.0e-03
    line 12 xa.n1 -1.5e-02
    line 13 xpart.xfirst.n1 -1.5e-02
    echo "   14 : vip vdd 0 0.7"
} > "$work/agree.txt"
if part_listing "$work/agree.txt" > "$work/agree_part.txt"; then
    [ "$(grep -c delvtrand "$work/agree_part.txt")" = 2 ] || miss "an agreeing listing does not give two devices"
    grep -q '^draw_devices = 2$' "$work/count.txt" || miss "an agreeing listing does not count two devices"
    grep -q '^draw_shared_devices = 1$' "$work/count.txt" || miss "an agreeing listing does not count one shared device"
    grep -q ' n\.xpart\.xfirst\.n1 delvtrand= -1.5e-02$' "$work/agree_part.txt" || miss "xa.n1 is not renamed to its place"
else
    miss "an agreeing listing failed"
fi
{ line 10 xpart.xfirst.n1 -1.5e-02; line 12 xa.n1 -1.4e-02; } > "$work/disagree.txt"
part_listing "$work/disagree.txt" > /dev/null 2>&1 && miss "two values of one device passed"
{ line 10 xpart.xfirst.n1 -1.5e-02; line 12 xb.n1 -1.4e-02; } > "$work/unplaced.txt"
part_listing "$work/unplaced.txt" > /dev/null 2>&1 && miss "an instance with no place passed"
{ line 10 xpart.xfirst.n1 '{agauss(0,0.015,1)}'; } > "$work/garbled.txt"
part_listing "$work/garbled.txt" > /dev/null 2>&1 && miss "a garbled delvtrand passed"
echo "   14 : vip vdd 0 0.7" > "$work/empty.txt"
part_listing "$work/empty.txt" > /dev/null 2>&1 && miss "a listing with no draw passed"

[ $failures = 0 ] || { echo "part_draws: $failures misses" >&2; exit 1; }
echo "part_draws: all checks passed"
