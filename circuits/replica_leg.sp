* ==============================================================================
* replica_leg.sp
* Merged replica of one driver side for calibration
* ==============================================================================

.subckt replica_leg node pu_on pd_on pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 vdd vss

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* ------------------------------------------------------------------------------
* Network values
* ------------------------------------------------------------------------------
* The equations and fin resistances are those of sst_segment at size 60,
* the 14 segments of one side (MSB 2 2 4 4 8 8 12, LSB 1 1 2 2 4 4 6) merged,
* so that conductance against code tracks one side over every corner. A
* change to the segment's shares, fin resistances or sizes must be made
* here too.
.param size       = 60
.param leg_ohm    = {60*(50 - 1.885)/size}
.param base_share = 0.408
.param step_share = 0.0185
.param mid_share  = {base_share + 32*step_share}
.param up_fin_ohm = 6850
.param dn_fin_ohm = 5160
.param up_sw_ohm  = 7630
.param dn_sw_ohm  = 5630

* ------------------------------------------------------------------------------
* Device sizes
* ------------------------------------------------------------------------------
* Data devices: the side's 1200 pmos and 900 nmos fins in one device each.
.param up_fins = {nint(20*size)}
.param dn_fins = {nint(15*size)}

* Trim switches: each segment rounds its small legs up to one fin, so every
* leg here takes the sum of the side's own switch fins. The resistors then
* see the same switch share as the driver at each leg.
.func up_seg(s, k) {max(1, nint(5*s*pwr(2, k)/32))}
.func dn_seg(s, k) {max(1, nint(3.75*s*pwr(2, k)/32))}
.func up_msb(k) {2*up_seg(2, k) + 2*up_seg(4, k) + 2*up_seg(8, k) + up_seg(12, k)}
.func up_lsb(k) {2*up_seg(1, k) + 2*up_seg(2, k) + 2*up_seg(4, k) + up_seg(6, k)}
.func dn_msb(k) {2*dn_seg(2, k) + 2*dn_seg(4, k) + 2*dn_seg(8, k) + dn_seg(12, k)}
.func dn_lsb(k) {2*dn_seg(1, k) + 2*dn_seg(2, k) + 2*dn_seg(4, k) + dn_seg(6, k)}
.func up_side(k) {up_msb(k) + up_lsb(k)}
.func dn_side(k) {dn_msb(k) + dn_lsb(k)}
.param up_sw0 = {up_side(0)}
.param up_sw1 = {up_side(1)}
.param up_sw2 = {up_side(2)}
.param up_sw3 = {up_side(3)}
.param up_sw4 = {up_side(4)}
.param up_sw5 = {up_side(5)}
.param dn_sw0 = {dn_side(0)}
.param dn_sw1 = {dn_side(1)}
.param dn_sw2 = {dn_side(2)}
.param dn_sw3 = {dn_side(3)}
.param dn_sw4 = {dn_side(4)}
.param dn_sw5 = {dn_side(5)}

* Network resistance from the data drain at code 32, data device taken out.
.param up_unit = {(leg_ohm - up_fin_ohm/up_fins)*mid_share}
.param dn_unit = {(leg_ohm - dn_fin_ohm/dn_fins)*mid_share}

* ------------------------------------------------------------------------------
* Pull-up enable
* ------------------------------------------------------------------------------
* 2 fins: static, turns the 1200-fin gate within a few ns and holds it
* against the gate leakage
Non_p up_gate pu_on vdd vdd pmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Non_n up_gate pu_on vss vss nmos_slvt l=21n nfin=2
+ asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* ------------------------------------------------------------------------------
* Pull-up network
* ------------------------------------------------------------------------------
* up_fins: data pmos, on while pu_on is high
Nup_data up up_gate vdd vdd pmos_slvt l=21n nfin={up_fins}
+ asej={up_fins*ja} adej={up_fins*ja} psej={up_fins*jp+jq} pdej={up_fins*jp+jq}
Rup_base up legs {up_unit/base_share*res_scale}

* up_swK: trim switches, enabled by a low gate
Nup_sw0 up pu_en0 up_leg0 vdd pmos_slvt l=21n nfin={up_sw0}
+ asej={up_sw0*ja} adej={up_sw0*ja} psej={up_sw0*jp+jq} pdej={up_sw0*jp+jq}
Nup_sw1 up pu_en1 up_leg1 vdd pmos_slvt l=21n nfin={up_sw1}
+ asej={up_sw1*ja} adej={up_sw1*ja} psej={up_sw1*jp+jq} pdej={up_sw1*jp+jq}
Nup_sw2 up pu_en2 up_leg2 vdd pmos_slvt l=21n nfin={up_sw2}
+ asej={up_sw2*ja} adej={up_sw2*ja} psej={up_sw2*jp+jq} pdej={up_sw2*jp+jq}
Nup_sw3 up pu_en3 up_leg3 vdd pmos_slvt l=21n nfin={up_sw3}
+ asej={up_sw3*ja} adej={up_sw3*ja} psej={up_sw3*jp+jq} pdej={up_sw3*jp+jq}
Nup_sw4 up pu_en4 up_leg4 vdd pmos_slvt l=21n nfin={up_sw4}
+ asej={up_sw4*ja} adej={up_sw4*ja} psej={up_sw4*jp+jq} pdej={up_sw4*jp+jq}
Nup_sw5 up pu_en5 up_leg5 vdd pmos_slvt l=21n nfin={up_sw5}
+ asej={up_sw5*ja} adej={up_sw5*ja} psej={up_sw5*jp+jq} pdej={up_sw5*jp+jq}

* trim legs, switch resistance taken out
Rup_trim0 up_leg0 legs {(up_unit/step_share/1  - up_sw_ohm/up_sw0)*res_scale}
Rup_trim1 up_leg1 legs {(up_unit/step_share/2  - up_sw_ohm/up_sw1)*res_scale}
Rup_trim2 up_leg2 legs {(up_unit/step_share/4  - up_sw_ohm/up_sw2)*res_scale}
Rup_trim3 up_leg3 legs {(up_unit/step_share/8  - up_sw_ohm/up_sw3)*res_scale}
Rup_trim4 up_leg4 legs {(up_unit/step_share/16 - up_sw_ohm/up_sw4)*res_scale}
Rup_trim5 up_leg5 legs {(up_unit/step_share/32 - up_sw_ohm/up_sw5)*res_scale}

* ------------------------------------------------------------------------------
* Pull-down network
* ------------------------------------------------------------------------------
* dn_fins: data nmos, on while pd_on is high
Ndn_data dn pd_on vss vss nmos_slvt l=21n nfin={dn_fins}
+ asej={dn_fins*ja} adej={dn_fins*ja} psej={dn_fins*jp+jq} pdej={dn_fins*jp+jq}
Rdn_base dn legs {dn_unit/base_share*res_scale}

* dn_swK: trim switches, enabled by a high gate
Ndn_sw0 dn pd_en0 dn_leg0 vss nmos_slvt l=21n nfin={dn_sw0}
+ asej={dn_sw0*ja} adej={dn_sw0*ja} psej={dn_sw0*jp+jq} pdej={dn_sw0*jp+jq}
Ndn_sw1 dn pd_en1 dn_leg1 vss nmos_slvt l=21n nfin={dn_sw1}
+ asej={dn_sw1*ja} adej={dn_sw1*ja} psej={dn_sw1*jp+jq} pdej={dn_sw1*jp+jq}
Ndn_sw2 dn pd_en2 dn_leg2 vss nmos_slvt l=21n nfin={dn_sw2}
+ asej={dn_sw2*ja} adej={dn_sw2*ja} psej={dn_sw2*jp+jq} pdej={dn_sw2*jp+jq}
Ndn_sw3 dn pd_en3 dn_leg3 vss nmos_slvt l=21n nfin={dn_sw3}
+ asej={dn_sw3*ja} adej={dn_sw3*ja} psej={dn_sw3*jp+jq} pdej={dn_sw3*jp+jq}
Ndn_sw4 dn pd_en4 dn_leg4 vss nmos_slvt l=21n nfin={dn_sw4}
+ asej={dn_sw4*ja} adej={dn_sw4*ja} psej={dn_sw4*jp+jq} pdej={dn_sw4*jp+jq}
Ndn_sw5 dn pd_en5 dn_leg5 vss nmos_slvt l=21n nfin={dn_sw5}
+ asej={dn_sw5*ja} adej={dn_sw5*ja} psej={dn_sw5*jp+jq} pdej={dn_sw5*jp+jq}

* trim legs, switch resistance taken out
Rdn_trim0 dn_leg0 legs {(dn_unit/step_share/1  - dn_sw_ohm/dn_sw0)*res_scale}
Rdn_trim1 dn_leg1 legs {(dn_unit/step_share/2  - dn_sw_ohm/dn_sw1)*res_scale}
Rdn_trim2 dn_leg2 legs {(dn_unit/step_share/4  - dn_sw_ohm/dn_sw2)*res_scale}
Rdn_trim3 dn_leg3 legs {(dn_unit/step_share/8  - dn_sw_ohm/dn_sw3)*res_scale}
Rdn_trim4 dn_leg4 legs {(dn_unit/step_share/16 - dn_sw_ohm/dn_sw4)*res_scale}
Rdn_trim5 dn_leg5 legs {(dn_unit/step_share/32 - dn_sw_ohm/dn_sw5)*res_scale}

* ------------------------------------------------------------------------------
* Pad inductor resistance
* ------------------------------------------------------------------------------
* The driver reaches its pad through the series pad inductor, whose
* resistance adds to the calibrated network. This resistor is that of
* pad_inductor at 0.5 nH and a Q of 10 at 6 GHz, scaled as it is, so the
* search sets network and inductor together to the reference.
.param inductor_ohm = {2*3.14159265*6e9*0.5n/10}
Rinductor legs node {inductor_ohm*res_scale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_legs    legs    vss {0.15f*wire_scale}
Cw_up_gate up_gate vss {0.15f*wire_scale}
Cw_up      up      vss {0.15f*wire_scale}
Cw_up_leg0 up_leg0 vss {0.15f*wire_scale}
Cw_up_leg1 up_leg1 vss {0.15f*wire_scale}
Cw_up_leg2 up_leg2 vss {0.15f*wire_scale}
Cw_up_leg3 up_leg3 vss {0.15f*wire_scale}
Cw_up_leg4 up_leg4 vss {0.15f*wire_scale}
Cw_up_leg5 up_leg5 vss {0.15f*wire_scale}
Cw_dn      dn      vss {0.15f*wire_scale}
Cw_dn_leg0 dn_leg0 vss {0.15f*wire_scale}
Cw_dn_leg1 dn_leg1 vss {0.15f*wire_scale}
Cw_dn_leg2 dn_leg2 vss {0.15f*wire_scale}
Cw_dn_leg3 dn_leg3 vss {0.15f*wire_scale}
Cw_dn_leg4 dn_leg4 vss {0.15f*wire_scale}
Cw_dn_leg5 dn_leg5 vss {0.15f*wire_scale}

.ends replica_leg
