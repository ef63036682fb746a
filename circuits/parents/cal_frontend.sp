* ==============================================================================
* cal_frontend.sp
* Calibration front end: replicas, ladder, sense switch, comparator
* ==============================================================================

.subckt cal_frontend cal_enable cmp_strobe sense_sel0 sense_sel1 sense_swap
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ rpu0 rpu1 rpu2 rpu3 rpu4 rpu5 rpd0 rpd1 rpd2 rpd3 rpd4 rpd5
+ pad_p pad_n ref cmp_q cmp_qb vdd vss

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* Node A is the ref pin, where the bench reference resistor to vss meets
* replica A's pull-up. Node B holds replica B's pull-up and pull-down and
* never the reference.

* ------------------------------------------------------------------------------
* Strobe gate
* ------------------------------------------------------------------------------
* The comparator clock stays low while cal_enable is low, so the comparator
* draws nothing in mission mode.
* 2 fins each: drives the comparator's 1 fin clock input
Nstb_pa strobe_n cmp_strobe vdd      vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nstb_pb strobe_n cal_enable vdd      vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nstb_na strobe_n cmp_strobe strobe_m vss nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nstb_nb strobe_m cal_enable vss      vss nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nstr_p  strobe   strobe_n   vdd      vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nstr_n  strobe   strobe_n   vss      vss nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* ------------------------------------------------------------------------------
* Pull-up code inverters
* ------------------------------------------------------------------------------
* The replica pull-up switches are pmos and take the inverted code.
* 1 fin each: static, two switch gates each
Nrpu_n0_p rpu_n0 rpu0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n0_n rpu_n0 rpu0 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n1_p rpu_n1 rpu1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n1_n rpu_n1 rpu1 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n2_p rpu_n2 rpu2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n2_n rpu_n2 rpu2 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n3_p rpu_n3 rpu3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n3_n rpu_n3 rpu3 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n4_p rpu_n4 rpu4 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n4_n rpu_n4 rpu4 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n5_p rpu_n5 rpu5 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrpu_n5_n rpu_n5 rpu5 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------
* The replicas take code lines of their own, apart from the driver's, so
* that no trial code of a search reaches the pads.

* Replica A: pull-up only, against the reference at node A
Xreplica_a ref cal_enable vss rpu_n0 rpu_n1 rpu_n2 rpu_n3 rpu_n4 rpu_n5
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 vdd vss replica_leg

* Replica B: pull-up and pull-down, same codes
Xreplica_b node_b cal_enable cal_enable rpu_n0 rpu_n1 rpu_n2 rpu_n3 rpu_n4 rpu_n5
+ rpd0 rpd1 rpd2 rpd3 rpd4 rpd5 vdd vss replica_leg

* ------------------------------------------------------------------------------
* Reference, sensing and comparator
* ------------------------------------------------------------------------------
Xladder half cal_enable vdd vss ref_ladder

Xsense ref node_b half pad_p pad_n sense_sel0 sense_sel1 sense_swap inp inn vdd vss sense_switch

Xcmp inp inn strobe cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ cmp_q cmp_qb vdd vss strongarm

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_strobe_n strobe_n vss {0.15f*wire_scale}
Cw_strobe_m strobe_m vss {0.15f*wire_scale}
Cw_strobe   strobe   vss {0.15f*wire_scale}
Cw_rpu_n0   rpu_n0   vss {0.15f*wire_scale}
Cw_rpu_n1   rpu_n1   vss {0.15f*wire_scale}
Cw_rpu_n2   rpu_n2   vss {0.15f*wire_scale}
Cw_rpu_n3   rpu_n3   vss {0.15f*wire_scale}
Cw_rpu_n4   rpu_n4   vss {0.15f*wire_scale}
Cw_rpu_n5   rpu_n5   vss {0.15f*wire_scale}
Cw_ref      ref      vss {0.15f*wire_scale}
Cw_node_b   node_b   vss {0.15f*wire_scale}
Cw_half     half     vss {0.15f*wire_scale}
Cw_inp      inp      vss {0.15f*wire_scale}
Cw_inn      inn      vss {0.15f*wire_scale}

.ends cal_frontend
