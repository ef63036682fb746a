* ==============================================================================
* driver_side.sp
* One side of the SST driver, MSB and LSB segment groups
* ==============================================================================

.subckt driver_side m_main m_pre m_post l_main l_pre l_post pad msel0_0 msel0_1
+ msel1_0 msel1_1 msel2_0 msel2_1 msel3_0 msel3_1 msel4_0 msel4_1 msel5_0
+ msel5_1 msel6_0 msel6_1 lsel0_0 lsel0_1 lsel1_0 lsel1_1 lsel2_0 lsel2_1
+ lsel3_0 lsel3_1 lsel4_0 lsel4_1 lsel5_0 lsel5_1 lsel6_0 lsel6_1 mpu0 mpu1 mpu2
+ mpu3 mpu4 mpu5 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 lpu0 lpu1 lpu2 lpu3 lpu4 lpu5
+ lpd0 lpd1 lpd2 lpd3 lpd4 lpd5 code_clk vdd vss

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* Segment k takes its stream by sel{k}_0 and sel{k}_1: main (00), pre (10)
* or post (01). 11 is not used. Trim codes are active high, bit 0 first.

* ------------------------------------------------------------------------------
* Code registers
* ------------------------------------------------------------------------------
* Each group's codes are taken on one edge of code_clk, and each line is
* driven by a buffer scaled to its switch gates, so that a step reaches every
* leg of the group at once. The registers give the complement of their codes,
* which the pmos pull-up switches take as it comes. The pull-down codes are
* inverted once ahead of their registers, where the delay does not reach a
* step. load is the switch fins on line 5 of the group.
Xmpu_register mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 code_clk mpu_n0 mpu_n1 mpu_n2 mpu_n3
+ mpu_n4 mpu_n5 vdd vss code_register load=200
Xmpd_register mpd_n0 mpd_n1 mpd_n2 mpd_n3 mpd_n4 mpd_n5 code_clk mpd_en0
+ mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss code_register load=151
Xlpu_register lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 code_clk lpu_n0 lpu_n1 lpu_n2 lpu_n3
+ lpu_n4 lpu_n5 vdd vss code_register load=100
Xlpd_register lpd_n0 lpd_n1 lpd_n2 lpd_n3 lpd_n4 lpd_n5 code_clk lpd_en0
+ lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss code_register load=76

* pull-down code inverters
* 1 fin: one register input each
Nmpd_n0_p mpd_n0 mpd0 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n0_n mpd_n0 mpd0 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n1_p mpd_n1 mpd1 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n1_n mpd_n1 mpd1 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n2_p mpd_n2 mpd2 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n2_n mpd_n2 mpd2 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n3_p mpd_n3 mpd3 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n3_n mpd_n3 mpd3 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n4_p mpd_n4 mpd4 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n4_n mpd_n4 mpd4 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n5_p mpd_n5 mpd5 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nmpd_n5_n mpd_n5 mpd5 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n0_p lpd_n0 lpd0 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n0_n lpd_n0 lpd0 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n1_p lpd_n1 lpd1 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n1_n lpd_n1 lpd1 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n2_p lpd_n2 lpd2 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n2_n lpd_n2 lpd2 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n3_p lpd_n3 lpd3 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n3_n lpd_n3 lpd3 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n4_p lpd_n4 lpd4 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n4_n lpd_n4 lpd4 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n5_p lpd_n5 lpd5 vdd vdd pmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlpd_n5_n lpd_n5 lpd5 vss vss nmos_slvt l=21n nfin=1
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* MSB segments
* ------------------------------------------------------------------------------
* Sizes count twentieths of the LSB group, so the MSB group has twice its
* conductance. Tap select and predriver take the size of their segment, so
* that every segment has the same delay from its stream to its data gates.
Xm0_select m_main m_pre m_post msel0_0 msel0_1 m0_tap vdd vss tap_select size=2
Xm0_predriver m0_tap m0_gate vdd vss predriver size=2
Xm0_segment m0_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=2

Xm1_select m_main m_pre m_post msel1_0 msel1_1 m1_tap vdd vss tap_select size=2
Xm1_predriver m1_tap m1_gate vdd vss predriver size=2
Xm1_segment m1_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=2

Xm2_select m_main m_pre m_post msel2_0 msel2_1 m2_tap vdd vss tap_select size=4
Xm2_predriver m2_tap m2_gate vdd vss predriver size=4
Xm2_segment m2_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=4

Xm3_select m_main m_pre m_post msel3_0 msel3_1 m3_tap vdd vss tap_select size=4
Xm3_predriver m3_tap m3_gate vdd vss predriver size=4
Xm3_segment m3_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=4

Xm4_select m_main m_pre m_post msel4_0 msel4_1 m4_tap vdd vss tap_select size=8
Xm4_predriver m4_tap m4_gate vdd vss predriver size=8
Xm4_segment m4_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=8

Xm5_select m_main m_pre m_post msel5_0 msel5_1 m5_tap vdd vss tap_select size=8
Xm5_predriver m5_tap m5_gate vdd vss predriver size=8
Xm5_segment m5_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=8

Xm6_select m_main m_pre m_post msel6_0 msel6_1 m6_tap vdd vss tap_select size=12
Xm6_predriver m6_tap m6_gate vdd vss predriver size=12
Xm6_segment m6_gate pad mpu_n0 mpu_n1 mpu_n2 mpu_n3 mpu_n4 mpu_n5
+ mpd_en0 mpd_en1 mpd_en2 mpd_en3 mpd_en4 mpd_en5 vdd vss sst_segment size=12

* ------------------------------------------------------------------------------
* LSB segments
* ------------------------------------------------------------------------------
Xl0_select l_main l_pre l_post lsel0_0 lsel0_1 l0_tap vdd vss tap_select size=1
Xl0_predriver l0_tap l0_gate vdd vss predriver size=1
Xl0_segment l0_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=1

Xl1_select l_main l_pre l_post lsel1_0 lsel1_1 l1_tap vdd vss tap_select size=1
Xl1_predriver l1_tap l1_gate vdd vss predriver size=1
Xl1_segment l1_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=1

Xl2_select l_main l_pre l_post lsel2_0 lsel2_1 l2_tap vdd vss tap_select size=2
Xl2_predriver l2_tap l2_gate vdd vss predriver size=2
Xl2_segment l2_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=2

Xl3_select l_main l_pre l_post lsel3_0 lsel3_1 l3_tap vdd vss tap_select size=2
Xl3_predriver l3_tap l3_gate vdd vss predriver size=2
Xl3_segment l3_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=2

Xl4_select l_main l_pre l_post lsel4_0 lsel4_1 l4_tap vdd vss tap_select size=4
Xl4_predriver l4_tap l4_gate vdd vss predriver size=4
Xl4_segment l4_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=4

Xl5_select l_main l_pre l_post lsel5_0 lsel5_1 l5_tap vdd vss tap_select size=4
Xl5_predriver l5_tap l5_gate vdd vss predriver size=4
Xl5_segment l5_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=4

Xl6_select l_main l_pre l_post lsel6_0 lsel6_1 l6_tap vdd vss tap_select size=6
Xl6_predriver l6_tap l6_gate vdd vss predriver size=6
Xl6_segment l6_gate pad lpu_n0 lpu_n1 lpu_n2 lpu_n3 lpu_n4 lpu_n5
+ lpd_en0 lpd_en1 lpd_en2 lpd_en3 lpd_en4 lpd_en5 vdd vss sst_segment size=6

* ------------------------------------------------------------------------------
* LSB stream loads
* ------------------------------------------------------------------------------
* The LSB selects add up to half the size of the MSB selects, so each LSB
* stream would carry about 2 fF less than its MSB stream and switch earlier at
* the 4:1 mux. A load inverter on each LSB stream makes up the difference.
* Without them the far-end eye at tt closed from 24.5 mV to 19.4 mV. Gates
* tied as capacitors at the rails left a singular matrix at ff.
* 16 fins: LSB stream load within 0.3 fF of the MSB one at tt, selected or not
.param load_fins = 16
Nload_l_main_p l_main_load l_main vdd vdd pmos_slvt l=21n nfin={load_fins}
+ asej={load_fins*ja} adej={load_fins*ja} psej={load_fins*jp+jq} pdej={load_fins*jp+jq}
Nload_l_main_n l_main_load l_main vss vss nmos_slvt l=21n nfin={load_fins}
+ asej={load_fins*ja} adej={load_fins*ja} psej={load_fins*jp+jq} pdej={load_fins*jp+jq}
Nload_l_pre_p l_pre_load l_pre vdd vdd pmos_slvt l=21n nfin={load_fins}
+ asej={load_fins*ja} adej={load_fins*ja} psej={load_fins*jp+jq} pdej={load_fins*jp+jq}
Nload_l_pre_n l_pre_load l_pre vss vss nmos_slvt l=21n nfin={load_fins}
+ asej={load_fins*ja} adej={load_fins*ja} psej={load_fins*jp+jq} pdej={load_fins*jp+jq}
Nload_l_post_p l_post_load l_post vdd vdd pmos_slvt l=21n nfin={load_fins}
+ asej={load_fins*ja} adej={load_fins*ja} psej={load_fins*jp+jq} pdej={load_fins*jp+jq}
Nload_l_post_n l_post_load l_post vss vss nmos_slvt l=21n nfin={load_fins}
+ asej={load_fins*ja} adej={load_fins*ja} psej={load_fins*jp+jq} pdej={load_fins*jp+jq}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The pad net joins the 196 resistor ends of the 14 segments (7 pull-up and
* 7 pull-down legs each), and each end reaches it by a wire of its own.
Cw_pad      pad      vss {196*0.15f*wire_scale}
Cw_mpu_n0   mpu_n0   vss {0.15f*wire_scale}
Cw_mpu_n1   mpu_n1   vss {0.15f*wire_scale}
Cw_mpu_n2   mpu_n2   vss {0.15f*wire_scale}
Cw_mpu_n3   mpu_n3   vss {0.15f*wire_scale}
Cw_mpu_n4   mpu_n4   vss {0.15f*wire_scale}
Cw_mpu_n5   mpu_n5   vss {0.15f*wire_scale}
Cw_lpu_n0   lpu_n0   vss {0.15f*wire_scale}
Cw_lpu_n1   lpu_n1   vss {0.15f*wire_scale}
Cw_lpu_n2   lpu_n2   vss {0.15f*wire_scale}
Cw_lpu_n3   lpu_n3   vss {0.15f*wire_scale}
Cw_lpu_n4   lpu_n4   vss {0.15f*wire_scale}
Cw_lpu_n5   lpu_n5   vss {0.15f*wire_scale}
Cw_mpd_n0   mpd_n0   vss {0.15f*wire_scale}
Cw_mpd_n1   mpd_n1   vss {0.15f*wire_scale}
Cw_mpd_n2   mpd_n2   vss {0.15f*wire_scale}
Cw_mpd_n3   mpd_n3   vss {0.15f*wire_scale}
Cw_mpd_n4   mpd_n4   vss {0.15f*wire_scale}
Cw_mpd_n5   mpd_n5   vss {0.15f*wire_scale}
Cw_mpd_en0  mpd_en0  vss {0.15f*wire_scale}
Cw_mpd_en1  mpd_en1  vss {0.15f*wire_scale}
Cw_mpd_en2  mpd_en2  vss {0.15f*wire_scale}
Cw_mpd_en3  mpd_en3  vss {0.15f*wire_scale}
Cw_mpd_en4  mpd_en4  vss {0.15f*wire_scale}
Cw_mpd_en5  mpd_en5  vss {0.15f*wire_scale}
Cw_lpd_n0   lpd_n0   vss {0.15f*wire_scale}
Cw_lpd_n1   lpd_n1   vss {0.15f*wire_scale}
Cw_lpd_n2   lpd_n2   vss {0.15f*wire_scale}
Cw_lpd_n3   lpd_n3   vss {0.15f*wire_scale}
Cw_lpd_n4   lpd_n4   vss {0.15f*wire_scale}
Cw_lpd_n5   lpd_n5   vss {0.15f*wire_scale}
Cw_lpd_en0  lpd_en0  vss {0.15f*wire_scale}
Cw_lpd_en1  lpd_en1  vss {0.15f*wire_scale}
Cw_lpd_en2  lpd_en2  vss {0.15f*wire_scale}
Cw_lpd_en3  lpd_en3  vss {0.15f*wire_scale}
Cw_lpd_en4  lpd_en4  vss {0.15f*wire_scale}
Cw_lpd_en5  lpd_en5  vss {0.15f*wire_scale}
Cw_m0_tap   m0_tap   vss {0.15f*wire_scale}
Cw_m0_gate  m0_gate  vss {0.15f*wire_scale}
Cw_m1_tap   m1_tap   vss {0.15f*wire_scale}
Cw_m1_gate  m1_gate  vss {0.15f*wire_scale}
Cw_m2_tap   m2_tap   vss {0.15f*wire_scale}
Cw_m2_gate  m2_gate  vss {0.15f*wire_scale}
Cw_m3_tap   m3_tap   vss {0.15f*wire_scale}
Cw_m3_gate  m3_gate  vss {0.15f*wire_scale}
Cw_m4_tap   m4_tap   vss {0.15f*wire_scale}
Cw_m4_gate  m4_gate  vss {0.15f*wire_scale}
Cw_m5_tap   m5_tap   vss {0.15f*wire_scale}
Cw_m5_gate  m5_gate  vss {0.15f*wire_scale}
Cw_m6_tap   m6_tap   vss {0.15f*wire_scale}
Cw_m6_gate  m6_gate  vss {0.15f*wire_scale}
Cw_l0_tap   l0_tap   vss {0.15f*wire_scale}
Cw_l0_gate  l0_gate  vss {0.15f*wire_scale}
Cw_l1_tap   l1_tap   vss {0.15f*wire_scale}
Cw_l1_gate  l1_gate  vss {0.15f*wire_scale}
Cw_l2_tap   l2_tap   vss {0.15f*wire_scale}
Cw_l2_gate  l2_gate  vss {0.15f*wire_scale}
Cw_l3_tap   l3_tap   vss {0.15f*wire_scale}
Cw_l3_gate  l3_gate  vss {0.15f*wire_scale}
Cw_l4_tap   l4_tap   vss {0.15f*wire_scale}
Cw_l4_gate  l4_gate  vss {0.15f*wire_scale}
Cw_l5_tap   l5_tap   vss {0.15f*wire_scale}
Cw_l5_gate  l5_gate  vss {0.15f*wire_scale}
Cw_l6_tap   l6_tap   vss {0.15f*wire_scale}
Cw_l6_gate  l6_gate  vss {0.15f*wire_scale}
Cw_l_main_load l_main_load vss {0.15f*wire_scale}
Cw_l_pre_load  l_pre_load  vss {0.15f*wire_scale}
Cw_l_post_load l_post_load vss {0.15f*wire_scale}

.ends driver_side
