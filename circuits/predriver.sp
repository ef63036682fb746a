* ==============================================================================
* predriver.sp
* Two-stage tapered predriver for one SST segment
* ==============================================================================

.subckt predriver a y vdd vss size=1

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* The output stage scales with the segment, so its delay into the data gates
* (25 fins a size unit) is the same for every size. The input stage is sized
* so that its own delay plus that of the tap select driving it is also the
* same for every size: each segment settles at the delay of the size 12
* segment at its best input size, and smaller segments take the larger of
* the two input sizes that give that delay.
.param in_fins = {24*(1 + sqrt(1 - size/13))}

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* in_fins: 47 fins at size 1 down to 31 at size 12, split 4 to 3 so that
* rising and falling gates match within 1 ps at tt and ss
.param in_p = {nint(0.57*in_fins)}
.param in_n = {nint(0.43*in_fins)}
Nin_p mid a vdd vdd pmos_slvt l=21n nfin={in_p}
+ asej={in_p*ja} adej={in_p*ja} psej={in_p*jp+jq} pdej={in_p*jp+jq}
Nin_n mid a vss vss nmos_slvt l=21n nfin={in_n}
+ asej={in_n*ja} adej={in_n*ja} psej={in_n*jp+jq} pdej={in_n*jp+jq}

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* 5 fins a size unit: fanout 5 into the data gates
.param out_p = {nint(3*size)}
.param out_n = {nint(2*size)}
Nout_p y mid vdd vdd pmos_slvt l=21n nfin={out_p}
+ asej={out_p*ja} adej={out_p*ja} psej={out_p*jp+jq} pdej={out_p*jp+jq}
Nout_n y mid vss vss nmos_slvt l=21n nfin={out_n}
+ asej={out_n*ja} adej={out_n*ja} psej={out_n*jp+jq} pdej={out_n*jp+jq}

Cw_mid mid vss {0.15f*wire_scale}

.ends predriver
