* ==============================================================================
* ref_ladder.sp
* Switched VDD/2 reference with decoupling
* ==============================================================================

.subckt ref_ladder half on vdd vss

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* 1 fin each: drives one static switch gate
Non_p onb on vdd vdd pmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Non_n onb on vss vss nmos_lvt l=21n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* A switch at each end turns the ladder off with no current. Each switch
* drops about 8 mV, and the tap moves by half their difference.
* 6 fins: header, 1.5 times the footer because a pmos fin conducts less
Nhead top onb vdd vdd pmos_slvt l=21n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
* 4 fins: footer, about 1.2 kOhm
Nfoot bot on  vss vss nmos_slvt l=21n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
* 50 kOhm each: 7 uA, and 12.5 ns of time constant with the decoupling
Rtop top  half {50k*res_scale}
Rbot half bot  {50k*res_scale}

* 0.5 pF split between the rails, so the tap holds VDD/2 through a supply
* step and one strobe's kickback of about 0.1 fC moves it well under 1 mV
Cdec_top half vdd {0.25p*cap_scale}
Cdec_bot half vss {0.25p*cap_scale}

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_onb  onb  vss {0.15f*wire_scale}
Cw_top  top  vss {0.15f*wire_scale}
Cw_bot  bot  vss {0.15f*wire_scale}

.ends ref_ladder
