* ==============================================================================
* sst_segment.sp
* SST output segment with trimmed pull-up and pull-down networks
* ==============================================================================

.subckt sst_segment a pad pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 vdd vss size=1

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* ------------------------------------------------------------------------------
* Network values
* ------------------------------------------------------------------------------
* size counts twentieths of the LSB group. One size unit is 2887 Ohm for a
* whole network at code 32, transistors included, so that a side of 60 units
* (48.1 Ohm) and the pad inductor's 1.885 Ohm in series make 50 Ohm and the
* codes found keep their range. Between data drain and pad
* the base leg gives 0.408 of the code-32 conductance and each code step
* 0.0185 more. The data device is not trimmed, so the whole network spans
* 0.44 to 1.47 of its code-32 conductance at tt, which ss needs because the
* transistor share grows there.
.param leg_ohm    = {60*(50 - 1.885)/size}
.param base_share = 0.408
.param step_share = 0.0185
.param mid_share  = {base_share + 32*step_share}

* Resistance of one slvt fin in these networks at tt with VDD/2 across
* (data devices at full gate drive, switches in deep triode). The resistors
* leave it out.
.param up_fin_ohm = 6850
.param dn_fin_ohm = 5160
.param up_sw_ohm  = 7630
.param dn_sw_ohm  = 5630

* ------------------------------------------------------------------------------
* Device sizes
* ------------------------------------------------------------------------------
* Data devices: 20 pmos and 15 nmos fins a unit, 17 % of the network at the
* top code, the switches another 21 %. A switch fin costs more pad
* capacitance than a data fin, because an enabled switch shows its whole
* gate to the pad.
.param up_fins = {nint(20*size)}
.param dn_fins = {nint(15*size)}

* Trim switches: 5 pmos and 3.75 nmos fins a unit on leg 5, halved on each
* lower leg down to one fin. Fewer fins widen the impedance spread over the
* levels at ss, more add pad capacitance.
* Each data edge swings the switch channels by about 0.4 V and kicks the
* code lines through the switch gates, up to 0.15 V at tt. The code
* register's buffer, scaled to each line, brings it back within about 15 ps,
* inside the edge, so the lines carry no decoupling capacitors here.
.param up_sw0 = {max(1, nint(5*size/32))}
.param up_sw1 = {max(1, nint(5*size/16))}
.param up_sw2 = {max(1, nint(5*size/8))}
.param up_sw3 = {max(1, nint(5*size/4))}
.param up_sw4 = {max(1, nint(5*size/2))}
.param up_sw5 = {max(1, nint(5*size))}
.param dn_sw0 = {max(1, nint(3.75*size/32))}
.param dn_sw1 = {max(1, nint(3.75*size/16))}
.param dn_sw2 = {max(1, nint(3.75*size/8))}
.param dn_sw3 = {max(1, nint(3.75*size/4))}
.param dn_sw4 = {max(1, nint(3.75*size/2))}
.param dn_sw5 = {max(1, nint(3.75*size))}

* Network resistance from the data drain at code 32, data device taken out.
.param up_unit = {(leg_ohm - up_fin_ohm/up_fins)*mid_share}
.param dn_unit = {(leg_ohm - dn_fin_ohm/dn_fins)*mid_share}

* ------------------------------------------------------------------------------
* Pull-up network
* ------------------------------------------------------------------------------
* up_fins: data pmos
Nup_data up a vdd vdd pmos_slvt l=21n nfin={up_fins}
+ asej={up_fins*ja} adej={up_fins*ja} psej={up_fins*jp+jq} pdej={up_fins*jp+jq}
Rup_base up pad {up_unit/base_share*res_scale}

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
Rup_trim0 up_leg0 pad {(up_unit/step_share/1  - up_sw_ohm/up_sw0)*res_scale}
Rup_trim1 up_leg1 pad {(up_unit/step_share/2  - up_sw_ohm/up_sw1)*res_scale}
Rup_trim2 up_leg2 pad {(up_unit/step_share/4  - up_sw_ohm/up_sw2)*res_scale}
Rup_trim3 up_leg3 pad {(up_unit/step_share/8  - up_sw_ohm/up_sw3)*res_scale}
Rup_trim4 up_leg4 pad {(up_unit/step_share/16 - up_sw_ohm/up_sw4)*res_scale}
Rup_trim5 up_leg5 pad {(up_unit/step_share/32 - up_sw_ohm/up_sw5)*res_scale}

* ------------------------------------------------------------------------------
* Pull-down network
* ------------------------------------------------------------------------------
* dn_fins: data nmos
Ndn_data dn a vss vss nmos_slvt l=21n nfin={dn_fins}
+ asej={dn_fins*ja} adej={dn_fins*ja} psej={dn_fins*jp+jq} pdej={dn_fins*jp+jq}
Rdn_base dn pad {dn_unit/base_share*res_scale}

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
Rdn_trim0 dn_leg0 pad {(dn_unit/step_share/1  - dn_sw_ohm/dn_sw0)*res_scale}
Rdn_trim1 dn_leg1 pad {(dn_unit/step_share/2  - dn_sw_ohm/dn_sw1)*res_scale}
Rdn_trim2 dn_leg2 pad {(dn_unit/step_share/4  - dn_sw_ohm/dn_sw2)*res_scale}
Rdn_trim3 dn_leg3 pad {(dn_unit/step_share/8  - dn_sw_ohm/dn_sw3)*res_scale}
Rdn_trim4 dn_leg4 pad {(dn_unit/step_share/16 - dn_sw_ohm/dn_sw4)*res_scale}
Rdn_trim5 dn_leg5 pad {(dn_unit/step_share/32 - dn_sw_ohm/dn_sw5)*res_scale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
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

.ends sst_segment
