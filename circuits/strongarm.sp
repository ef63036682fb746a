* ==============================================================================
* strongarm.sp
* StrongARM comparator with offset trim and output latch
* ==============================================================================

.subckt strongarm inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* 1 fin each: the strobe input is one small gate for the logic's driver
Nck1_p ckb clk vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nck1_n ckb clk vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* 4 and 3 fins: drive the tail and four precharge gates, fan-out about 3
Nck2_p ck  ckb vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Nck2_n ck  ckb vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}

* ------------------------------------------------------------------------------
* Comparator core
* ------------------------------------------------------------------------------
* 4 fins: tail current about that of the input pair at 0.33 V common mode
Ntail   tail ck   vss  vss nmos_lvt  l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
* 6 fins: slvt, so 0.33 V of common mode at ss still leaves overdrive, and
* six times the trim device, which sets the trim range
Nin_p   x    inp  tail vss nmos_slvt l=21n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
Nin_n   y    inn  tail vss nmos_slvt l=21n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
* 2 fins: latch pair, small beside the input pair to keep its offset share low
Nlat_nx on   op   x    vss nmos_lvt  l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlat_ny op   on   y    vss nmos_lvt  l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlat_px on   op   vdd  vdd pmos_lvt  l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlat_py op   on   vdd  vdd pmos_lvt  l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* precharge
* 1 fin each: 5 ns of low strobe leaves ample time
Npre_x  x    ck   vdd  vdd pmos_lvt  l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npre_y  y    ck   vdd  vdd pmos_lvt  l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npre_on on   ck   vdd  vdd pmos_lvt  l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Npre_op op   ck   vdd  vdd pmos_lvt  l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* The trim is a second input pair on the same tail, its gates driven in
* opposite directions about VDD/2 by two resistor ladders of the code. A
* voltage trim keeps the step proportional to the input pair's own gain over
* the corners, where a capacitor trim would follow the discharge time instead.
* 1 fin lvt each, 2*VDD/128 of gate swing a code. The higher threshold keeps
* the pair nearly off about VDD/2, so the step is smallest near mid-code
* (about 0.8 mV, so the search leaves under 1 mV of offset) and grows
* to 2 mV at the ends, for about +-95 mV in all.
Ntrim_x x    dac_x tail vss nmos_lvt  l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Ntrim_y y    dac_y tail vss nmos_lvt  l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* code buffers, complement then true
* 4 and 3 fins: equal pull-up and pull-down resistance, about 1.6 kOhm, so the
* ladders balance at code 64 (1 fin each gave 3 mV between them)
Ntb0_p tb0 trim0 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb0_n tb0 trim0 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt0_p tt0 tb0   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt0_n tt0 tb0   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntb1_p tb1 trim1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb1_n tb1 trim1 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt1_p tt1 tb1   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt1_n tt1 tb1   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntb2_p tb2 trim2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb2_n tb2 trim2 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt2_p tt2 tb2   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt2_n tt2 tb2   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntb3_p tb3 trim3 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb3_n tb3 trim3 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt3_p tt3 tb3   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt3_n tt3 tb3   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntb4_p tb4 trim4 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb4_n tb4 trim4 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt4_p tt4 tb4   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt4_n tt4 tb4   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntb5_p tb5 trim5 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb5_n tb5 trim5 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt5_p tt5 tb5   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt5_n tt5 tb5   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntb6_p tb6 trim6 vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntb6_n tb6 trim6 vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Ntt6_p tt6 tb6   vdd vdd pmos_lvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Ntt6_n tt6 tb6   vss vss nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}

* R-2R ladders
* The x ladder takes the true code and ends in 2R to vss, the y ladder takes
* the complement and ends in 2R to vdd, so dac_x - dac_y is (2*code - 128)
* steps of VDD/128 and code 64 balances exactly. R is 250 kOhm, so the code
* buffers (about 1.6 kOhm) add little to each 2R branch.
.param r2r = {250k*res_scale}
Rx_end  xl0 vss   {2*r2r}
Rx_b0   xl0 tt0   {2*r2r}
Rx_s0   xl0 xl1   {r2r}
Rx_b1   xl1 tt1   {2*r2r}
Rx_s1   xl1 xl2   {r2r}
Rx_b2   xl2 tt2   {2*r2r}
Rx_s2   xl2 xl3   {r2r}
Rx_b3   xl3 tt3   {2*r2r}
Rx_s3   xl3 xl4   {r2r}
Rx_b4   xl4 tt4   {2*r2r}
Rx_s4   xl4 xl5   {r2r}
Rx_b5   xl5 tt5   {2*r2r}
Rx_s5   xl5 dac_x {r2r}
Rx_b6   dac_x tt6 {2*r2r}
Ry_end  yl0 vdd   {2*r2r}
Ry_b0   yl0 tb0   {2*r2r}
Ry_s0   yl0 yl1   {r2r}
Ry_b1   yl1 tb1   {2*r2r}
Ry_s1   yl1 yl2   {r2r}
Ry_b2   yl2 tb2   {2*r2r}
Ry_s2   yl2 yl3   {r2r}
Ry_b3   yl3 tb3   {2*r2r}
Ry_s3   yl3 yl4   {r2r}
Ry_b4   yl4 tb4   {2*r2r}
Ry_s4   yl4 yl5   {r2r}
Ry_b5   yl5 tb5   {2*r2r}
Ry_s5   yl5 dac_y {r2r}
Ry_b6   dac_y tb6 {2*r2r}

* 10 fF: holds the trim gates against kickback and settles in 2.5 ns
Cdac_x  dac_x vss {10f*cap_scale}
Cdac_y  dac_y vss {10f*cap_scale}

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* on and op see only these inverters, which are in the same state at every
* strobe rise. A latch gate on them directly loads the two sides unequally
* by the last decision, and gave over 2 mV of hysteresis.
* 1 fin each: equal small loads on on and op
Nset_p set   on  vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nset_n set   on  vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrst_p reset op  vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nrst_n reset op  vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* NOR set-reset latch, holding while set and reset are both low
* 2 fins on the pmos stacks, 1 on the nmos: balanced rise and fall
Nlq_pa  lqm  reset vdd  vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlq_pb  lq   lqb   lqm  vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlq_na  lq   reset vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlq_nb  lq   lqb   vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlqb_pa lqbm set   vdd  vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlqb_pb lqb  lq    lqbm vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nlqb_na lqb  set   vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nlqb_nb lqb  lq    vss  vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* output inverters
* 2 fins: drive the synchroniser input and its wire
Nq_p   q   lqb vdd vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nq_n   q   lqb vss vss nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nqb_p  qb  lq  vdd vdd pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Nqb_n  qb  lq  vss vss nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_ckb   ckb   vss {0.15f*wire_scale}
Cw_ck    ck    vss {0.15f*wire_scale}
Cw_tail  tail  vss {0.15f*wire_scale}
Cw_x     x     vss {0.15f*wire_scale}
Cw_y     y     vss {0.15f*wire_scale}
Cw_on    on    vss {0.15f*wire_scale}
Cw_op    op    vss {0.15f*wire_scale}
Cw_dac_x dac_x vss {0.15f*wire_scale}
Cw_dac_y dac_y vss {0.15f*wire_scale}
Cw_tb0   tb0   vss {0.15f*wire_scale}
Cw_tt0   tt0   vss {0.15f*wire_scale}
Cw_tb1   tb1   vss {0.15f*wire_scale}
Cw_tt1   tt1   vss {0.15f*wire_scale}
Cw_tb2   tb2   vss {0.15f*wire_scale}
Cw_tt2   tt2   vss {0.15f*wire_scale}
Cw_tb3   tb3   vss {0.15f*wire_scale}
Cw_tt3   tt3   vss {0.15f*wire_scale}
Cw_tb4   tb4   vss {0.15f*wire_scale}
Cw_tt4   tt4   vss {0.15f*wire_scale}
Cw_tb5   tb5   vss {0.15f*wire_scale}
Cw_tt5   tt5   vss {0.15f*wire_scale}
Cw_tb6   tb6   vss {0.15f*wire_scale}
Cw_tt6   tt6   vss {0.15f*wire_scale}
Cw_xl0   xl0   vss {0.15f*wire_scale}
Cw_xl1   xl1   vss {0.15f*wire_scale}
Cw_xl2   xl2   vss {0.15f*wire_scale}
Cw_xl3   xl3   vss {0.15f*wire_scale}
Cw_xl4   xl4   vss {0.15f*wire_scale}
Cw_xl5   xl5   vss {0.15f*wire_scale}
Cw_yl0   yl0   vss {0.15f*wire_scale}
Cw_yl1   yl1   vss {0.15f*wire_scale}
Cw_yl2   yl2   vss {0.15f*wire_scale}
Cw_yl3   yl3   vss {0.15f*wire_scale}
Cw_yl4   yl4   vss {0.15f*wire_scale}
Cw_yl5   yl5   vss {0.15f*wire_scale}
Cw_set   set   vss {0.15f*wire_scale}
Cw_reset reset vss {0.15f*wire_scale}
Cw_lq    lq    vss {0.15f*wire_scale}
Cw_lqb   lqb   vss {0.15f*wire_scale}
Cw_lqm   lqm   vss {0.15f*wire_scale}
Cw_lqbm  lqbm  vss {0.15f*wire_scale}

.ends strongarm
