* ==============================================================================
* sense_switch.sp
* Comparator input select and swap
* ==============================================================================

.subckt sense_switch node_a node_b half pad_p pad_n sel0 sel1 swap inp inn vdd vss

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* The first node is half, node_a, node_b or pad_p for sel 0 to 3, and the
* second node is half, or pad_n for sel 3. swap exchanges the two on the way
* to inp and inn. Every gate is static during a decision.

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
* 1 fin each: static, every gate here drives at most two switch gates
Nsel0b_p sel0b sel0  vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nsel0b_n sel0b sel0  vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nsel1b_p sel1b sel1  vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nsel1b_n sel1b sel1  vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nswapb_p swapb swap  vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nswapb_n swapb swap  vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nswapt_p swapt swapb vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nswapt_n swapt swapb vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* one-hot selects from NOR gates, pick k high for sel = k
Npk0_a pk0m  sel0  vdd  vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk0_b pk0   sel1  pk0m vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk0_a pk0   sel0  vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk0_b pk0   sel1  vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk1_a pk1m  sel0b vdd  vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk1_b pk1   sel1  pk1m vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk1_a pk1   sel0b vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk1_b pk1   sel1  vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk2_a pk2m  sel0  vdd  vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk2_b pk2   sel1b pk2m vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk2_a pk2   sel0  vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk2_b pk2   sel1b vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk3_a pk3m  sel0b vdd  vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk3_b pk3   sel1b pk3m vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk3_a pk3   sel0b vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nnk3_b pk3   sel1b vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* stack clamps
* 1 fin each: pull the stack node low while the upper input turns its pmos
* off. Held by leakage alone there, the node made the operating point fail
* at ss and 0 C. The pick is then low, so the clamp draws no current.
Nclamp0 pk0m sel0  vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nclamp1 pk1m sel0b vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nclamp2 pk2m sel0  vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nclamp3 pk3m sel0b vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* complements of the picks
Npk0b_p pk0b pk0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk0b_n pk0b pk0 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk1b_p pk1b pk1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk1b_n pk1b pk1 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk2b_p pk2b pk2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk2b_n pk2b pk2 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk3b_p pk3b pk3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npk3b_n pk3b pk3 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* First node
* ------------------------------------------------------------------------------
* 2 fins each: a few kOhm into about 2 fF of comparator input settles in
* picoseconds, far inside the 200 ns step
Nf0_n    first  pk0   half   vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nf0_p    first  pk0b  half   vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nf1_n    first  pk1   node_a vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nf1_p    first  pk1b  node_a vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nf2_n    first  pk2   node_b vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nf2_p    first  pk2b  node_b vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 1 fin each: the pads carry mission data, so their switches add the least
* junction and gate capacitance
Nf3_n    first  pk3   pad_p  vss nmos_slvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nf3_p    first  pk3b  pad_p  vdd pmos_slvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* Second node
* ------------------------------------------------------------------------------
* 2 fins: half for sel 0 to 2
Ns0_n    second pk3b  half   vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns0_p    second pk3   half   vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 1 fin: same as the pad_p switch
Ns3_n    second pk3   pad_n  vss nmos_slvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Ns3_p    second pk3b  pad_n  vdd pmos_slvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* dummies
* 2 fins each, always off: with Ns0 and Ns3 their drains give the second node
* the switch junctions and overlaps of the first, so the kickback moves both
* alike and the swap does not move the offset. Their sources sit on half, as
* those of Nf0 and Ns0 do, so they carry no current while half is selected.
* With drain and source both on the second node, the operating point found
* the matrix singular at their inner nodes at ss and 0 C.
Nsd0_n   second vss   half   vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsd1_n   second vss   half   vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsd0_p   second vdd   half   vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsd1_p   second vdd   half   vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* ------------------------------------------------------------------------------
* Swap
* ------------------------------------------------------------------------------
* 2 fins each: all four alike, so both polarities see the same path
Nsw_fp_n inp    swapb first  vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_fp_p inp    swapt first  vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_sn_n inn    swapb second vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_sn_p inn    swapt second vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_sp_n inp    swapt second vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_sp_p inp    swapb second vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_fn_n inn    swapt first  vss nmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nsw_fn_p inn    swapb first  vdd pmos_slvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_sel0b  sel0b  vss {0.15f*wire_scale}
Cw_sel1b  sel1b  vss {0.15f*wire_scale}
Cw_swapb  swapb  vss {0.15f*wire_scale}
Cw_swapt  swapt  vss {0.15f*wire_scale}
Cw_pk0m   pk0m   vss {0.15f*wire_scale}
Cw_pk1m   pk1m   vss {0.15f*wire_scale}
Cw_pk2m   pk2m   vss {0.15f*wire_scale}
Cw_pk3m   pk3m   vss {0.15f*wire_scale}
Cw_pk0    pk0    vss {0.15f*wire_scale}
Cw_pk1    pk1    vss {0.15f*wire_scale}
Cw_pk2    pk2    vss {0.15f*wire_scale}
Cw_pk3    pk3    vss {0.15f*wire_scale}
Cw_pk0b   pk0b   vss {0.15f*wire_scale}
Cw_pk1b   pk1b   vss {0.15f*wire_scale}
Cw_pk2b   pk2b   vss {0.15f*wire_scale}
Cw_pk3b   pk3b   vss {0.15f*wire_scale}
Cw_first  first  vss {0.15f*wire_scale}
Cw_second second vss {0.15f*wire_scale}

.ends sense_switch
