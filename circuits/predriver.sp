* ==============================================================================
* predriver.sp
* Two-stage tapered predriver for one SST segment
* ==============================================================================

.subckt predriver a y vdd vss size=1

.param ja=1.08e-15 jp=54e-9 jq=80e-9

* size counts twentieths of the LSB group, as in the segment driven. Both
* stages grow with size at a fixed fan-out, plus an offset for the fixed wire
* load, which weighs most on the small segments. The input stage entries were
* set on the driver bench together with the tap select's, so that the chain of
* every size has the same delay from its stream to its data gates within
* about 2 ps at every corner.

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* about 1.8 pmos and 1.4 nmos fins a size unit: fan-out near 2.5 into the
* output stage, rising and falling chain delays matched
.param in_p  = {size == 1 ? 3 : size == 2 ? 5 : size == 4 ? 9 : size == 6 ? 11
+ : size == 8 ? 15 : size == 12 ? 22 : nint(1.75*size + 1)}
.param in_n  = {size == 1 ? 3 : size == 2 ? 4 : size == 4 ? 7 : size == 6 ? 9
+ : size == 8 ? 12 : size == 12 ? 17 : nint(1.35*size + 1)}
Nin_p mid a vdd vdd pmos_slvt l=21n nfin={in_p}
+ asej={in_p*ja} adej={in_p*ja} psej={in_p*jp+jq} pdej={in_p*jp+jq}
Nin_n mid a vss vss nmos_slvt l=21n nfin={in_n}
+ asej={in_n*ja} adej={in_n*ja} psej={in_n*jp+jq} pdej={in_n*jp+jq}

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* 4.5 pmos and 3.6 nmos fins a size unit: fan-out near 4 into the data gates
* (35 fins a size unit), rising and falling gate edges matched
.param out_p = {nint(4.5*size + 0.7)}
.param out_n = {nint(3.6*size + 0.4)}
Nout_p y mid vdd vdd pmos_slvt l=21n nfin={out_p}
+ asej={out_p*ja} adej={out_p*ja} psej={out_p*jp+jq} pdej={out_p*jp+jq}
Nout_n y mid vss vss nmos_slvt l=21n nfin={out_n}
+ asej={out_n*ja} adej={out_n*ja} psej={out_n*jp+jq} pdej={out_n*jp+jq}

Cw_mid mid vss {0.15f*wire_scale}

.ends predriver
