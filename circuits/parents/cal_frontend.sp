* ==============================================================================
* cal_frontend.sp
* Calibration front end: replicas, ladder, sense switch, comparator
* ==============================================================================

.subckt cal_frontend cal_enable cmp_strobe sense_sel0 sense_sel1 sense_swap
+ cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_trim6
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5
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
Nmpu_n0_p mpu_n0 mpu0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n0_n mpu_n0 mpu0 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n1_p mpu_n1 mpu1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n1_n mpu_n1 mpu1 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n2_p mpu_n2 mpu2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n2_n mpu_n2 mpu2 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n3_p mpu_n3 mpu3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n3_n mpu_n3 mpu3 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n4_p mpu_n4 mpu4 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n4_n mpu_n4 mpu4 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n5_p mpu_n5 mpu5 vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpu_n5_n mpu_n5 mpu5 vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------
* Replica A: pull-up only, against the reference at node A
Xreplica_a ref cal_enable vss mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 vdd vss replica_leg

* Replica B: pull-up and pull-down, same codes
Xreplica_b node_b cal_enable cal_enable mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 vdd vss replica_leg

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
Cw_mpu_n0   mpu_n0   vss {0.15f*wire_scale}
Cw_mpu_n1   mpu_n1   vss {0.15f*wire_scale}
Cw_mpu_n2   mpu_n2   vss {0.15f*wire_scale}
Cw_mpu_n3   mpu_n3   vss {0.15f*wire_scale}
Cw_mpu_n4   mpu_n4   vss {0.15f*wire_scale}
Cw_mpu_n5   mpu_n5   vss {0.15f*wire_scale}
Cw_ref      ref      vss {0.15f*wire_scale}
Cw_node_b   node_b   vss {0.15f*wire_scale}
Cw_half     half     vss {0.15f*wire_scale}
Cw_inp      inp      vss {0.15f*wire_scale}
Cw_inn      inn      vss {0.15f*wire_scale}

.ends cal_frontend
