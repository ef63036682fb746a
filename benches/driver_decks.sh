#!/usr/bin/env bash
# ==============================================================================
# driver_decks.sh
# Leg tables, comparator entries and driver level decks
# ==============================================================================
# Sourced by benches blocks and mismatch, which set root, bin, tool, work,
# header, netlist, parents, vdd, corner, temp, ref_ohm and fail.

load_ohm=50            # each pad to the centre tap, 100 Ohm differential
tap_pf=10
pad_ff=200
code_tie_ohm=1000      # static codes and selects
stream_source_ohm=200  # streams into the kit buffers of the level deck
buffer=BUFx4_ASAP7_75t_R
streams="m_main m_pre m_post l_main l_pre l_post"

# Bench mismatch replaces part_key, which gives a deck's instance of a block
# the key of its place in the part, so that it draws as the part does.
part_key() { :; }

# Bench mismatch sets code_walk to gray, so that the tables' DC sweep walks
# the codes in Gray order and each step turns one bit of each code.
code_walk=${code_walk:-}

# Bench mismatch sets solver to klu, which its level and trim decks then
# take in place of ngspice's default sparse solver. The decks without draws
# keep the sparse solver: KLU stops on a singular matrix in the stepping of a
# cold operating point.
solver=${solver:-}
solver_option() {
    [ -z "$solver" ] || echo ".option $solver"
}

sel_ports=$(for group in m l; do for segment in 0 1 2 3 4 5 6; do printf '%ssel%d_0 %ssel%d_1 ' "$group" "$segment" "$group" "$segment"; done; done)
code_ports=$(for group in m l; do for net in pu pd; do for bit in 0 1 2 3 4 5; do printf '%s%s%d ' "$group" "$net" "$bit"; done; done; done)

simulate() {
    local name=$1
    TIMEFORMAT=%U
    { time ngspice -b "$work/$name.sp" > "$work/$name.log" 2> "$work/$name.err"; } 2> "$work/cpu_$name.txt" \
        || fail "ngspice failed on the $name deck; see $work/$name.log"
    if grep -Eqi '^(error|fatal)|timestep too small|simulation interrupted|aborted|singular matrix|no convergence' \
        "$work/$name.log" "$work/$name.err"; then
        fail "ngspice reported a fault on the $name deck; see $work/$name.log"
    fi
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}

# ==============================================================================
# Conductance tables
# ==============================================================================
# Each leg group of one side is built from its segments with every data
# device on, and its pad held at VDD/2, so VDD/2 lies across every network.
# One DC sweep walks the 64 codes on all groups at once.

group_sizes() {
    case $1 in
        m) echo "2 2 4 4 8 8 12" ;;
        l) echo "1 1 2 2 4 4 6" ;;
    esac
}

# The codes come from one swept source, each bit a floor function of it, so
# that a DC sweep walks the 64 codes and each code starts from the last one's
# solution. An op for each code solved from cold took about 0.6 CPU s a code
# at 25 C, the sweep 0.03 to 0.3 s, with the same conductances within 0.02 %.
#
# In Gray order each step turns one bit, and Newton from the last code's
# solution fails less often: at seed 1 of bench mismatch the sweep took 1,482
# iterations against 2,655 in binary order, in about half the CPU, with the
# same conductances within 6e-6 of their value.
#
# With a temperature apart from the corner's, the tables go into
# blocks_<T>c.txt from a copy of the header at that temperature, and their
# figures carry the suffix _at_<T>c.
measure_tables() {
    local at=${1:-$temp} name=tables out=$work/blocks.txt deck_header=$header suffix=""
    replica=0
    grep -qi '^\.subckt replica_leg ' "$netlist" && replica=1
    networks="g_mpu,g_mpd,g_lpu,g_lpd"
    [ $replica = 1 ] && networks="$networks,g_rep_pu,g_rep_pd"
    if [ "$at" != "$temp" ]; then
        name=tables_${at}c
        out=$work/blocks_${at}c.txt
        suffix=_at_${at}c
        deck_header=$work/header_${at}c.spice
        [ "$(grep -ci '^\.temp ' "$header")" = 1 ] || fail "$header holds no single .temp line to move to $at C"
        sed "s/^\.[tT][eE][mM][pP] .*/.temp $at/" "$header" > "$deck_header"
    fi

    {
        echo "* Lufrel leg groups: conductance against code at $at C"
        echo ".include $deck_header"
        echo ".include $netlist"
        # Gmin stepping from cold met a singular matrix on a replica's gate
        # node or a switch's inner node on 3 of 50 mismatch seeds, so every
        # node gets 1 GOhm to ground, as in the other decks (under 1 nA
        # against milliamps of leg current).
        echo ".option abstol=1e-10 rshunt=1e9"
        # Newton from the last code's solution fails at most codes at 0 C, and
        # then gmin stepping from that solution took 0.3 CPU s a code where
        # source stepping from zero took 1 s.
        [ $replica = 1 ] && echo ".option noopiter"
        echo
        echo "Vip   vdd  0 {vdd}"
        echo "Vhalf half 0 {vdd/2}"
        echo "Vhigh high 0 {vdd}"
        echo "Vlow  low  0 0"
        echo "Vcode code_sweep 0 0"
        echo
        echo "* codes, static through $code_tie_ohm Ohm; the pull-up switches take the inverted code"
        for bit in 0 1 2 3 4 5; do
            value="(floor((v(code_sweep)+0.5)/$(( 1 << bit )))-2*floor((v(code_sweep)+0.5)/$(( 2 << bit ))))"
            if [ "$code_walk" = gray ]; then
                value="abs($value-(floor((v(code_sweep)+0.5)/$(( 2 << bit )))-2*floor((v(code_sweep)+0.5)/$(( 4 << bit )))))"
            fi
            echo "Bpu$bit src_pu$bit 0 V=(1-$value)*$vdd"
            echo "Rpu$bit src_pu$bit pu_en$bit $code_tie_ohm"
            echo "Bpd$bit src_pd$bit 0 V=$value*$vdd"
            echo "Rpd$bit src_pd$bit pd_en$bit $code_tie_ohm"
        done
        enables="pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5"
        for group in m l; do
            for net in pu pd; do
                gate=$([ $net = pu ] && echo low || echo high)
                echo
                echo "* ${group}${net} group, data gates $gate"
                # the sense source carries the network current from its + node
                if [ $net = pu ]; then
                    echo "Vsense_$group$net pad_$group$net half 0"
                else
                    echo "Vsense_$group$net half pad_$group$net 0"
                fi
                k=0
                for size in $(group_sizes $group); do
                    echo "X$group${net}$k $gate pad_$group$net $enables vdd 0 sst_segment size=$size$(part_key "x$group$net$k")"
                    k=$(( k + 1 ))
                done
            done
        done
        if [ $replica = 1 ]; then
            # The replica's pull-up switches are pmos too, so they take the inverted code.
            echo
            echo "* replica, pull-up alone and pull-down alone"
            echo "Vsense_rpu pad_rpu half 0"
            echo "Xrep_pu pad_rpu high low pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 vdd 0 replica_leg$(part_key xrep_pu)"
            echo "Vsense_rpd half pad_rpd 0"
            echo "Xrep_pd pad_rpd low high pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 vdd 0 replica_leg$(part_key xrep_pd)"
        fi
        echo
        echo ".control"
        echo "set num_threads=1"
        echo "dc vcode 0 63 1"
        echo "let row = 0"
        echo "while row < 64"
        if [ "$code_walk" = gray ]; then
            echo "  let walked = floor(v(code_sweep)[row] + 0.5)"
            echo "  let code = 0"
            echo "  let weight = 1"
            echo "  while weight < 64"
            echo "    let code = code + weight*abs(floor(walked/weight) - 3*floor(walked/(2*weight)) + 2*floor(walked/(4*weight)))"
            echo "    let weight = 2*weight"
            echo "  end"
        else
            echo "  let code = v(code_sweep)[row]"
        fi
        # Current into each network, positive when it conducts.
        senses="mpu mpd lpu lpd"
        [ $replica = 1 ] && senses="$senses rpu rpd"
        line='  echo "@@g $&code'
        for sense in $senses; do
            echo "  let i_$sense = i(vsense_$sense)[row]"
            line="$line \$&i_$sense"
        done
        echo "$line\""
        echo "  let row = row + 1"
        echo "end"
        echo ".endc"
        echo ".end"
    } > "$work/$name.sp"
    simulate "$name"
    "$tool" tables --log "$work/$name.log" --networks "$networks" --volts "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
        --corner "$corner" --vdd "$vdd" --temp "$at" --ref-ohm "$ref_ohm" --load-ohm $(( 2 * load_ohm )) \
        --out "$out" > "$work/$name.txt" || fail "cannot build the conductance tables at $at C"
    sed "s/^\([a-z0-9_]*\) =/\1$suffix =/" "$work/$name.txt"
    echo "replica_rows$suffix = $(( replica * 64 ))"
}

# ==============================================================================
# Comparator entries
# ==============================================================================

# Comparator entries from the front end. Equal outputs leave the table with a
# polarity of 0 and no offset, so the codes then come from the tables alone.
measure_comparator() {
    if SIGNOFF_DIR="$work" SIGNOFF_HEADER="$header" SIGNOFF_NETLIST="$netlist" bash "$root/benches/frontend.sh" \
        --table "$work/blocks.txt" --parents "$parents" > "$work/comparator.txt" 2> "$work/comparator.err"; then
        cat "$work/comparator.txt"
    elif grep -q '^cmp_polarity = 0' "$work/blocks.txt"; then
        echo "cmp_polarity = 0"
    else
        fail "the comparator entries could not be measured; see $work/comparator.err"
    fi
}

# Codes of a calibration file into the array code.
read_codes() {
    read -r code_mpu code_mpd code_lpu code_lpd <<< "$("$tool" show-codes --codes "$1")" \
        || fail "cannot read the codes"
    declare -gA code=([mpu]=$code_mpu [mpd]=$code_mpd [lpu]=$code_lpu [lpd]=$code_lpd)
}

# Static codes and tap selects, each a DC level through its tie resistance.
# Segments 0 and 2 take the pre-cursor, 1 and 3 the post-cursor, 4 to 6 the main.
statics() {
    local mode=$1 group net bit segment level
    local -a bits
    echo "* static codes and selects ($mode)"
    for group in m l; do
        for net in pu pd; do
            for bit in 0 1 2 3 4 5; do
                level=$(( (${code[$group$net]} >> bit) & 1 ))
                echo "V$group$net$bit src_$group$net$bit 0 $([ $level = 1 ] && echo "{vdd}" || echo 0)"
                echo "R$group$net$bit src_$group$net$bit $group$net$bit $code_tie_ohm"
            done
        done
        for segment in 0 1 2 3 4 5 6; do
            case $mode:$segment in
                ffe:0|ffe:2) bits=(1 0) ;;
                ffe:1|ffe:3) bits=(0 1) ;;
                *)           bits=(0 0) ;;
            esac
            for bit in 0 1; do
                echo "V${group}sel${segment}_$bit src_${group}sel${segment}_$bit 0 $([ "${bits[$bit]}" = 1 ] && echo "{vdd}" || echo 0)"
                echo "R${group}sel${segment}_$bit src_${group}sel${segment}_$bit ${group}sel${segment}_$bit $code_tie_ohm"
            done
        done
    done
    # code registers' clock held low, which passes the codes at DC
    echo "Rcode_clk 0 code_clk $code_tie_ohm"
}

# ==============================================================================
# Driver levels, impedance and return loss at the codes
# ==============================================================================
# Both sides take their six streams through kit buffers. At each level an AC
# sweep feeds 1 A into pad P and draws it from pad N, and its operating point,
# kept as a plot of its own, gives the pad voltages. The sweep's 1 MHz point
# gives each side's impedance, and the band from 0.1 to 6 GHz the differential
# return loss with the pad inductors and pads. Each driver node's voltage over
# the current into it gives the driver's own impedance, and from it the
# driver's capacitance. The sweep takes 40 points a decade, because the pi
# section of driver, inductor and pad ripples the return loss within the band.
# The load reaches each pad through a 1 H choke, which holds the DC level and
# leaves the driver and pads alone in the sweep.
#
# Side N at level k is side P's netlist at level 3 - k, so levels 0 and 1 take
# each side through all four of its states. Levels 2 and 3 are their mirror,
# which halves the cold operating points (about 6 CPU s each). Sides with
# mismatch are no mirror of each other, so the levels to run are given.

# Logic value of one stream of one side at a level. Pre and post streams come
# inverted and side N takes the complement.
stream_bit() {
    local side=$1 stream=$2 level=$3 bit
    case $stream in m_*) bit=$(( level >> 1 )) ;; *) bit=$(( level & 1 )) ;; esac
    case $stream in *_pre|*_post) bit=$(( 1 - bit )) ;; esac
    [ "$side" = n ] && bit=$(( 1 - bit ))
    echo $bit
}

# A deck of both sides. With "undrawn" it takes the netlists without draws
# that bench mismatch gives in nominal_netlist and nominal_parents, and with a
# nodeset file it starts from those node voltages.
driver_netlist() {
    local title=$1 kind=${2:-} nodeset=${3:-} cells=$netlist sides=$parents/driver_side.sp key
    if [ "$kind" = undrawn ]; then
        cells=$nominal_netlist
        sides=$nominal_parents/driver_side.sp
    fi
    echo "* Lufrel driver sides: $title"
    echo ".include $header"
    echo ".include $cells"
    echo ".include $sides"
    echo ".option abstol=1e-10 rshunt=1e9"
    [ "$kind" = undrawn ] || solver_option
    if [ -n "$nodeset" ]; then
        # From node voltages this close, Newton's first pass solves at once.
        echo ".option gminsteps=0"
        echo ".include $nodeset"
    else
        # Gmin stepping takes about 30 CPU s a cold operating point here, source
        # stepping about 4 s.
        echo ".option noopiter gminsteps=0"
    fi
    echo
    echo "Vip    vdd       0 {vdd}"
    echo "Vbench vdd_bench 0 {vdd}"
    for side in p n; do
        echo
        echo "* side $side"
        key=""
        [ "$kind" = undrawn ] || key=$(part_key "xside_$side")
        printf "Xside_%s %s_m_main %s_m_pre %s_m_post %s_l_main %s_l_pre %s_l_post drv_%s %s%scode_clk vdd 0 driver_side%s\n" \
            $side $side $side $side $side $side $side $side "$sel_ports" "$code_ports" "$key"
        for stream in $streams; do
            echo "Vsrc_${side}_$stream src_${side}_$stream 0 0"
            echo "Rsrc_${side}_$stream src_${side}_$stream buf_${side}_$stream $stream_source_ohm"
            echo "Xbuf_${side}_$stream 0 vdd_bench buf_${side}_$stream ${side}_$stream $buffer"
        done
    done
    echo
    statics main
    echo
    echo "* series pad inductors, each behind an ammeter at its driver node"
    echo "Vnode_p  node_p drv_p  0"
    echo "Vnode_n  node_n drv_n  0"
    echo "Xinductor_p node_p pad_p pad_inductor"
    echo "Xinductor_n node_n pad_n pad_inductor"
    echo
    echo "* pads, load through the choke and sweep sources"
    echo "Cpad_p   pad_p  0      ${pad_ff}f"
    echo "Cpad_n   pad_n  0      ${pad_ff}f"
    echo "Lload_p  pad_p  load_p 1"
    echo "Lload_n  pad_n  load_n 1"
    echo "Rload_p  load_p ctap   $load_ohm"
    echo "Rload_n  load_n ctap   $load_ohm"
    echo "Cctap    ctap   0      ${tap_pf}p"
    echo "Isweep_p 0      pad_p  dc 0 ac 1"
    echo "Isweep_n pad_n  0      dc 0 ac 1"
    echo
}

# Streams and selects of a state: a level, or the ratio-trim state, which is
# level 1 with MSB segments 0 and 4 on the pre stream.
state_sources() {
    local state=$1 level=$1 side stream
    [ "$state" = trim ] && level=1
    for side in p n; do
        for stream in $streams; do
            echo "alter vsrc_${side}_$stream dc = $(awk -v b="$(stream_bit $side $stream $level)" -v v="$vdd" 'BEGIN { print b * v }')"
        done
    done
    if [ "$state" = trim ]; then
        echo "alter vmsel0_0 dc = $vdd"
        echo "alter vmsel4_0 dc = $vdd"
    fi
}

# AC sweep of a level, its operating point kept as a plot of its own
level_sweep() {
    local level=$1
    echo "ac dec 40 1e6 6e9"
    echo "let zp_re = real(v(pad_p))"
    echo "let zp_im = imag(v(pad_p))"
    echo "let zn_re = -real(v(pad_n))"
    echo "let zn_im = -imag(v(pad_n))"
    echo "wrdata $work/ac_level$level.txt zp_re zp_im zn_re zn_im"
    echo "let zp_re = real(v(drv_p) / i(vnode_p))"
    echo "let zp_im = imag(v(drv_p) / i(vnode_p))"
    echo "let zn_re = real(v(drv_n) / i(vnode_n))"
    echo "let zn_im = imag(v(drv_n) / i(vnode_n))"
    echo "wrdata $work/ac_node_level$level.txt zp_re zp_im zn_re zn_im"
    echo "setplot previous"
    echo "echo \"@@plain $level \$&v(pad_p) \$&v(pad_n) \$&v(ctap)\""
}

measure_levels() {
    local levels=${1:-0 1}
    if [ -n "${nominal_netlist:-}" ]; then
        seeded_levels "$levels"
    else
        cold_levels "$levels"
    fi
    grep '^@@trim ' "$work/trim.log" >> "$work/levels.log" || fail "the ratio-trim deck printed no pad levels; see $work/trim.log"
    "$tool" driver --log "$work/levels.log" --ac "$work/ac_level" --blocks "$work/blocks.txt" \
        --reference-ohm $(( 2 * load_ohm )) --pad-ff $pad_ff --node-ac "$work/ac_node_level" > "$work/levels.txt" || fail "cannot measure the driver levels; see $work/levels.log"
    cat "$work/levels.txt"
}

# Every level from a cold start in one deck. A separate op would repeat the
# sweep's cold start, 6 to 17 CPU s. The ratio-trim state runs as a deck of
# its own: after the sweeps its operating point stalled at ff, where it solves
# from a cold start.
cold_levels() {
    local levels=$1 level
    {
        driver_netlist "levels, impedance and return loss"
        echo ".option keepopinfo"
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_vecnames"
        echo "set wr_singlescale"
        echo "save pad_p pad_n ctap drv_p drv_n i(vnode_p) i(vnode_n)"
        for level in $levels; do
            state_sources "$level"
            level_sweep "$level"
        done
        echo ".endc"
        echo ".end"
    } > "$work/levels.sp"
    {
        driver_netlist "ratio-trim state"
        echo ".control"
        echo "set num_threads=1"
        state_sources trim
        echo "op"
        echo "echo \"@@trim \$&v(pad_p) \$&v(pad_n)\""
        echo ".endc"
        echo ".end"
    } > "$work/trim.sp"
    simulate levels
    simulate trim
}

# With threshold draws the cold start fails on some seeds: source stepping
# stops and the transient operating point gives nan, where gmin stepping
# takes about 50 CPU s. So the deck without draws finds each state's
# operating point from a cold start, and each state's drawn deck starts from
# it.
#
# The deck without draws depends on the codes alone, so with a folder in
# nominal_points it runs once for each set of codes and levels, in a folder
# of its own there, and the seeds that find the same codes take its points.
# A lock keeps seeds that run at once from writing the same folder.
seeded_levels() {
    local levels=$1 state points=$work lock
    if [ -n "${nominal_points:-}" ]; then
        points=$nominal_points/codes_${code[mpu]}_${code[mpd]}_${code[lpu]}_${code[lpd]}_levels_${levels// /_}
        mkdir -p "$points" || fail "cannot create $points"
        exec {lock}> "$points.lock"
        flock "$lock" || fail "cannot lock $points"
    fi
    if [ ! -s "$points/points_done.txt" ]; then
        (
            work=$points
            header=${nominal_header:-$header}
            {
                driver_netlist "operating points without draws" undrawn
                echo ".control"
                echo "set num_threads=1"
                echo "set filetype=ascii"
                for state in $levels trim; do
                    state_sources "$state"
                    echo "op"
                    echo "write $work/op_$state.raw"
                done
                echo ".endc"
                echo ".end"
            } > "$work/undrawn.sp"
            simulate undrawn
            echo "$levels trim" > "$work/points_done.txt"
        ) || exit 1
        [ "$points" = "$work" ] || cp "$points/cpu_undrawn.txt" "$work/cpu_undrawn.txt"
    else
        echo 0 > "$work/cpu_undrawn.txt"
    fi
    [ -z "${lock:-}" ] || exec {lock}>&-

    : > "$work/levels.log"
    for state in $levels trim; do
        awk -f "$root/benches/op_nodeset.awk" "$points/op_$state.raw" > "$work/nodeset_$state.sp" \
            || fail "the operating point of state $state is unreadable; see $points/undrawn.log"
        {
            driver_netlist "state $state from its undrawn operating point" drawn "$work/nodeset_$state.sp"
            [ "$state" = trim ] || echo ".option keepopinfo"
            echo ".control"
            echo "set num_threads=1"
            echo "set wr_vecnames"
            echo "set wr_singlescale"
            state_sources "$state"
            if [ "$state" = trim ]; then
                echo "op"
                echo "echo \"@@trim \$&v(pad_p) \$&v(pad_n)\""
            else
                echo "save pad_p pad_n ctap drv_p drv_n i(vnode_p) i(vnode_n)"
                level_sweep "$state"
            fi
            echo ".endc"
            echo ".end"
        } > "$work/$([ "$state" = trim ] && echo trim || echo "level$state").sp"
        if [ "$state" != trim ]; then
            simulate "level$state"
            grep '^@@plain ' "$work/level$state.log" >> "$work/levels.log" \
                || fail "the level $state deck printed no pad levels; see $work/level$state.log"
        fi
    done
    simulate trim
    awk '{ total += $1 } END { if (NR) printf "%.3f\n", total; else exit 1 }' \
        $(for state in $levels; do printf '%s ' "$work/cpu_level$state.txt"; done) > "$work/cpu_levels.txt" \
        || fail "cannot add the CPU times of the level decks"
}
