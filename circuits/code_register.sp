* ==============================================================================
* code_register.sp
* One group's six code bits, taken on the fall of clk
* ==============================================================================

.subckt code_register d0 d1 d2 d3 d4 d5 clk q0 q1 q2 q3 q4 q5 vdd vss load=200

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* q is the complement of d, which the pmos pull-up switches take as it comes.
* The logic launches its codes on the rise of clk_word, and the register takes
* them on the fall, so the master holds only while its input is steady.
*
* The master holds by charge while clk is low. With clk held low its node
* settles to d through the leakage of its input gate, so static codes need no
* clock edge, also at the operating point.

* ------------------------------------------------------------------------------
* Output buffer sizes
* ------------------------------------------------------------------------------
* load is the switch fins on line 5, and each lower line carries half of the
* one above, with at least one fin a segment. The output stage scales with
* its line and the first stage with the output stage, each at a fan-out near
* 3, so that every bit of a step switches within about 5 ps of the others.
* The pmos output and the nmos first stage are the larger, because a rising
* line starts later: the slave switch's pmos opens an inverter delay after
* its nmos.
.param line0 = {max(7, load/32)}
.param line1 = {max(7, load/16)}
.param line2 = {max(7, load/8)}
.param line3 = {max(7, load/4)}
.param line4 = {max(7, load/2)}
.param line5 = {max(7, load/1)}
.param out_p0 = {max(1, nint(line0/6))}  out_n0 = {max(1, nint(line0/8))}
.param out_p1 = {max(1, nint(line1/6))}  out_n1 = {max(1, nint(line1/8))}
.param out_p2 = {max(1, nint(line2/6))}  out_n2 = {max(1, nint(line2/8))}
.param out_p3 = {max(1, nint(line3/6))}  out_n3 = {max(1, nint(line3/8))}
.param out_p4 = {max(1, nint(line4/6))}  out_n4 = {max(1, nint(line4/8))}
.param out_p5 = {max(1, nint(line5/6))}  out_n5 = {max(1, nint(line5/8))}
.param mid_p0 = {max(1, nint((out_p0+out_n0)/7))} mid_n0 = {max(1, nint((out_p0+out_n0)/5))}
.param mid_p1 = {max(1, nint((out_p1+out_n1)/7))} mid_n1 = {max(1, nint((out_p1+out_n1)/5))}
.param mid_p2 = {max(1, nint((out_p2+out_n2)/7))} mid_n2 = {max(1, nint((out_p2+out_n2)/5))}
.param mid_p3 = {max(1, nint((out_p3+out_n3)/7))} mid_n3 = {max(1, nint((out_p3+out_n3)/5))}
.param mid_p4 = {max(1, nint((out_p4+out_n4)/7))} mid_n4 = {max(1, nint((out_p4+out_n4)/5))}
.param mid_p5 = {max(1, nint((out_p5+out_n5)/7))} mid_n5 = {max(1, nint((out_p5+out_n5)/5))}

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------
* 8 and 6 fins: about 66 fins of transfer and keeper gates on each phase
Nclkb_p clkb clk vdd vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nclkb_n clkb clk vss vss nmos_slvt l=21n nfin={6}
+ asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
* 8 and 6 fins: same load as clkb
Nclkd_p clkd clkb vdd vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nclkd_n clkd clkb vss vss nmos_slvt l=21n nfin={6}
+ asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}

* ------------------------------------------------------------------------------
* Bit 0
* ------------------------------------------------------------------------------
* master switch, open while clk is high
* 8 fins: their leakage holds m0 within 0.06 V of d0 at ff and 0 C against
* the leakage of the next gate and a 1 GOhm shunt to ground; 2 fins left
* it at 0.32 V there
Nm0_p d0 clkb m0 vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nm0_n d0 clkd m0 vss nmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 3 and 2 fins: drives the slave switch and the first buffer, rising and
* falling steps matched
Nmb0_p mb0 m0 vdd vdd pmos_slvt l=21n nfin={3}
+ asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Nmb0_n mb0 m0 vss vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* slave switch, open while clk is low
* 2 fins: passes the master inverter's output to the first buffer
Ns0_p mb0 clkd s0 vdd pmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns0_n mb0 clkb s0 vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* keeper, on while clk is high
* 1 fin: the slave switch overrides it for one clock inverter delay
Nk0_pd kp0 b0 vdd vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk0_pc s0 clkb kp0 vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk0_nc s0 clkd kn0 vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk0_nd kn0 b0 vss vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* buffers scaled to line 0
Nb0_p b0 s0 vdd vdd pmos_slvt l=21n nfin={mid_p0}
+ asej={mid_p0*ja} adej={mid_p0*ja} psej={mid_p0*jp+jq} pdej={mid_p0*jp+jq}
Nb0_n b0 s0 vss vss nmos_slvt l=21n nfin={mid_n0}
+ asej={mid_n0*ja} adej={mid_n0*ja} psej={mid_n0*jp+jq} pdej={mid_n0*jp+jq}
Nq0_p q0 b0 vdd vdd pmos_slvt l=21n nfin={out_p0}
+ asej={out_p0*ja} adej={out_p0*ja} psej={out_p0*jp+jq} pdej={out_p0*jp+jq}
Nq0_n q0 b0 vss vss nmos_slvt l=21n nfin={out_n0}
+ asej={out_n0*ja} adej={out_n0*ja} psej={out_n0*jp+jq} pdej={out_n0*jp+jq}

* ------------------------------------------------------------------------------
* Bit 1
* ------------------------------------------------------------------------------
* master switch, open while clk is high
* 8 fins: their leakage holds m1 within 0.06 V of d1 at ff and 0 C against
* the leakage of the next gate and a 1 GOhm shunt to ground; 2 fins left
* it at 0.32 V there
Nm1_p d1 clkb m1 vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nm1_n d1 clkd m1 vss nmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 3 and 2 fins: drives the slave switch and the first buffer, rising and
* falling steps matched
Nmb1_p mb1 m1 vdd vdd pmos_slvt l=21n nfin={3}
+ asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Nmb1_n mb1 m1 vss vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* slave switch, open while clk is low
* 2 fins: passes the master inverter's output to the first buffer
Ns1_p mb1 clkd s1 vdd pmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns1_n mb1 clkb s1 vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* keeper, on while clk is high
* 1 fin: the slave switch overrides it for one clock inverter delay
Nk1_pd kp1 b1 vdd vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk1_pc s1 clkb kp1 vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk1_nc s1 clkd kn1 vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk1_nd kn1 b1 vss vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* buffers scaled to line 1
Nb1_p b1 s1 vdd vdd pmos_slvt l=21n nfin={mid_p1}
+ asej={mid_p1*ja} adej={mid_p1*ja} psej={mid_p1*jp+jq} pdej={mid_p1*jp+jq}
Nb1_n b1 s1 vss vss nmos_slvt l=21n nfin={mid_n1}
+ asej={mid_n1*ja} adej={mid_n1*ja} psej={mid_n1*jp+jq} pdej={mid_n1*jp+jq}
Nq1_p q1 b1 vdd vdd pmos_slvt l=21n nfin={out_p1}
+ asej={out_p1*ja} adej={out_p1*ja} psej={out_p1*jp+jq} pdej={out_p1*jp+jq}
Nq1_n q1 b1 vss vss nmos_slvt l=21n nfin={out_n1}
+ asej={out_n1*ja} adej={out_n1*ja} psej={out_n1*jp+jq} pdej={out_n1*jp+jq}

* ------------------------------------------------------------------------------
* Bit 2
* ------------------------------------------------------------------------------
* master switch, open while clk is high
* 8 fins: their leakage holds m2 within 0.06 V of d2 at ff and 0 C against
* the leakage of the next gate and a 1 GOhm shunt to ground; 2 fins left
* it at 0.32 V there
Nm2_p d2 clkb m2 vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nm2_n d2 clkd m2 vss nmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 3 and 2 fins: drives the slave switch and the first buffer, rising and
* falling steps matched
Nmb2_p mb2 m2 vdd vdd pmos_slvt l=21n nfin={3}
+ asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Nmb2_n mb2 m2 vss vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* slave switch, open while clk is low
* 2 fins: passes the master inverter's output to the first buffer
Ns2_p mb2 clkd s2 vdd pmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns2_n mb2 clkb s2 vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* keeper, on while clk is high
* 1 fin: the slave switch overrides it for one clock inverter delay
Nk2_pd kp2 b2 vdd vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk2_pc s2 clkb kp2 vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk2_nc s2 clkd kn2 vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk2_nd kn2 b2 vss vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* buffers scaled to line 2
Nb2_p b2 s2 vdd vdd pmos_slvt l=21n nfin={mid_p2}
+ asej={mid_p2*ja} adej={mid_p2*ja} psej={mid_p2*jp+jq} pdej={mid_p2*jp+jq}
Nb2_n b2 s2 vss vss nmos_slvt l=21n nfin={mid_n2}
+ asej={mid_n2*ja} adej={mid_n2*ja} psej={mid_n2*jp+jq} pdej={mid_n2*jp+jq}
Nq2_p q2 b2 vdd vdd pmos_slvt l=21n nfin={out_p2}
+ asej={out_p2*ja} adej={out_p2*ja} psej={out_p2*jp+jq} pdej={out_p2*jp+jq}
Nq2_n q2 b2 vss vss nmos_slvt l=21n nfin={out_n2}
+ asej={out_n2*ja} adej={out_n2*ja} psej={out_n2*jp+jq} pdej={out_n2*jp+jq}

* ------------------------------------------------------------------------------
* Bit 3
* ------------------------------------------------------------------------------
* master switch, open while clk is high
* 8 fins: their leakage holds m3 within 0.06 V of d3 at ff and 0 C against
* the leakage of the next gate and a 1 GOhm shunt to ground; 2 fins left
* it at 0.32 V there
Nm3_p d3 clkb m3 vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nm3_n d3 clkd m3 vss nmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 3 and 2 fins: drives the slave switch and the first buffer, rising and
* falling steps matched
Nmb3_p mb3 m3 vdd vdd pmos_slvt l=21n nfin={3}
+ asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Nmb3_n mb3 m3 vss vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* slave switch, open while clk is low
* 2 fins: passes the master inverter's output to the first buffer
Ns3_p mb3 clkd s3 vdd pmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns3_n mb3 clkb s3 vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* keeper, on while clk is high
* 1 fin: the slave switch overrides it for one clock inverter delay
Nk3_pd kp3 b3 vdd vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk3_pc s3 clkb kp3 vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk3_nc s3 clkd kn3 vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk3_nd kn3 b3 vss vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* buffers scaled to line 3
Nb3_p b3 s3 vdd vdd pmos_slvt l=21n nfin={mid_p3}
+ asej={mid_p3*ja} adej={mid_p3*ja} psej={mid_p3*jp+jq} pdej={mid_p3*jp+jq}
Nb3_n b3 s3 vss vss nmos_slvt l=21n nfin={mid_n3}
+ asej={mid_n3*ja} adej={mid_n3*ja} psej={mid_n3*jp+jq} pdej={mid_n3*jp+jq}
Nq3_p q3 b3 vdd vdd pmos_slvt l=21n nfin={out_p3}
+ asej={out_p3*ja} adej={out_p3*ja} psej={out_p3*jp+jq} pdej={out_p3*jp+jq}
Nq3_n q3 b3 vss vss nmos_slvt l=21n nfin={out_n3}
+ asej={out_n3*ja} adej={out_n3*ja} psej={out_n3*jp+jq} pdej={out_n3*jp+jq}

* ------------------------------------------------------------------------------
* Bit 4
* ------------------------------------------------------------------------------
* master switch, open while clk is high
* 8 fins: their leakage holds m4 within 0.06 V of d4 at ff and 0 C against
* the leakage of the next gate and a 1 GOhm shunt to ground; 2 fins left
* it at 0.32 V there
Nm4_p d4 clkb m4 vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nm4_n d4 clkd m4 vss nmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 3 and 2 fins: drives the slave switch and the first buffer, rising and
* falling steps matched
Nmb4_p mb4 m4 vdd vdd pmos_slvt l=21n nfin={3}
+ asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Nmb4_n mb4 m4 vss vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* slave switch, open while clk is low
* 2 fins: passes the master inverter's output to the first buffer
Ns4_p mb4 clkd s4 vdd pmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns4_n mb4 clkb s4 vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* keeper, on while clk is high
* 1 fin: the slave switch overrides it for one clock inverter delay
Nk4_pd kp4 b4 vdd vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk4_pc s4 clkb kp4 vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk4_nc s4 clkd kn4 vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk4_nd kn4 b4 vss vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* buffers scaled to line 4
Nb4_p b4 s4 vdd vdd pmos_slvt l=21n nfin={mid_p4}
+ asej={mid_p4*ja} adej={mid_p4*ja} psej={mid_p4*jp+jq} pdej={mid_p4*jp+jq}
Nb4_n b4 s4 vss vss nmos_slvt l=21n nfin={mid_n4}
+ asej={mid_n4*ja} adej={mid_n4*ja} psej={mid_n4*jp+jq} pdej={mid_n4*jp+jq}
Nq4_p q4 b4 vdd vdd pmos_slvt l=21n nfin={out_p4}
+ asej={out_p4*ja} adej={out_p4*ja} psej={out_p4*jp+jq} pdej={out_p4*jp+jq}
Nq4_n q4 b4 vss vss nmos_slvt l=21n nfin={out_n4}
+ asej={out_n4*ja} adej={out_n4*ja} psej={out_n4*jp+jq} pdej={out_n4*jp+jq}

* ------------------------------------------------------------------------------
* Bit 5
* ------------------------------------------------------------------------------
* master switch, open while clk is high
* 8 fins: their leakage holds m5 within 0.06 V of d5 at ff and 0 C against
* the leakage of the next gate and a 1 GOhm shunt to ground; 2 fins left
* it at 0.32 V there
Nm5_p d5 clkb m5 vdd pmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nm5_n d5 clkd m5 vss nmos_slvt l=21n nfin={8}
+ asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 3 and 2 fins: drives the slave switch and the first buffer, rising and
* falling steps matched
Nmb5_p mb5 m5 vdd vdd pmos_slvt l=21n nfin={3}
+ asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
Nmb5_n mb5 m5 vss vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* slave switch, open while clk is low
* 2 fins: passes the master inverter's output to the first buffer
Ns5_p mb5 clkd s5 vdd pmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ns5_n mb5 clkb s5 vss nmos_slvt l=21n nfin={2}
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* keeper, on while clk is high
* 1 fin: the slave switch overrides it for one clock inverter delay
Nk5_pd kp5 b5 vdd vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk5_pc s5 clkb kp5 vdd pmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk5_nc s5 clkd kn5 vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nk5_nd kn5 b5 vss vss nmos_slvt l=21n nfin={1}
+ asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* buffers scaled to line 5
Nb5_p b5 s5 vdd vdd pmos_slvt l=21n nfin={mid_p5}
+ asej={mid_p5*ja} adej={mid_p5*ja} psej={mid_p5*jp+jq} pdej={mid_p5*jp+jq}
Nb5_n b5 s5 vss vss nmos_slvt l=21n nfin={mid_n5}
+ asej={mid_n5*ja} adej={mid_n5*ja} psej={mid_n5*jp+jq} pdej={mid_n5*jp+jq}
Nq5_p q5 b5 vdd vdd pmos_slvt l=21n nfin={out_p5}
+ asej={out_p5*ja} adej={out_p5*ja} psej={out_p5*jp+jq} pdej={out_p5*jp+jq}
Nq5_n q5 b5 vss vss nmos_slvt l=21n nfin={out_n5}
+ asej={out_n5*ja} adej={out_n5*ja} psej={out_n5*jp+jq} pdej={out_n5*jp+jq}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_clkb  clkb  vss {0.15f*wire_scale}
Cw_clkd  clkd  vss {0.15f*wire_scale}
Cw_m0    m0    vss {0.15f*wire_scale}
Cw_mb0   mb0   vss {0.15f*wire_scale}
Cw_s0    s0    vss {0.15f*wire_scale}
Cw_b0    b0    vss {0.15f*wire_scale}
Cw_kp0   kp0   vss {0.15f*wire_scale}
Cw_kn0   kn0   vss {0.15f*wire_scale}
Cw_q0    q0    vss {0.15f*wire_scale}
Cw_m1    m1    vss {0.15f*wire_scale}
Cw_mb1   mb1   vss {0.15f*wire_scale}
Cw_s1    s1    vss {0.15f*wire_scale}
Cw_b1    b1    vss {0.15f*wire_scale}
Cw_kp1   kp1   vss {0.15f*wire_scale}
Cw_kn1   kn1   vss {0.15f*wire_scale}
Cw_q1    q1    vss {0.15f*wire_scale}
Cw_m2    m2    vss {0.15f*wire_scale}
Cw_mb2   mb2   vss {0.15f*wire_scale}
Cw_s2    s2    vss {0.15f*wire_scale}
Cw_b2    b2    vss {0.15f*wire_scale}
Cw_kp2   kp2   vss {0.15f*wire_scale}
Cw_kn2   kn2   vss {0.15f*wire_scale}
Cw_q2    q2    vss {0.15f*wire_scale}
Cw_m3    m3    vss {0.15f*wire_scale}
Cw_mb3   mb3   vss {0.15f*wire_scale}
Cw_s3    s3    vss {0.15f*wire_scale}
Cw_b3    b3    vss {0.15f*wire_scale}
Cw_kp3   kp3   vss {0.15f*wire_scale}
Cw_kn3   kn3   vss {0.15f*wire_scale}
Cw_q3    q3    vss {0.15f*wire_scale}
Cw_m4    m4    vss {0.15f*wire_scale}
Cw_mb4   mb4   vss {0.15f*wire_scale}
Cw_s4    s4    vss {0.15f*wire_scale}
Cw_b4    b4    vss {0.15f*wire_scale}
Cw_kp4   kp4   vss {0.15f*wire_scale}
Cw_kn4   kn4   vss {0.15f*wire_scale}
Cw_q4    q4    vss {0.15f*wire_scale}
Cw_m5    m5    vss {0.15f*wire_scale}
Cw_mb5   mb5   vss {0.15f*wire_scale}
Cw_s5    s5    vss {0.15f*wire_scale}
Cw_b5    b5    vss {0.15f*wire_scale}
Cw_kp5   kp5   vss {0.15f*wire_scale}
Cw_kn5   kn5   vss {0.15f*wire_scale}
Cw_q5    q5    vss {0.15f*wire_scale}

.ends code_register
