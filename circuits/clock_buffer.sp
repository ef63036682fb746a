* ==============================================================================
* clock_buffer.sp
* Two-stage buffer for one clock phase
* ==============================================================================

.subckt clock_buffer a y vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* first stage
* 6 fins: about 0.7 fF at the input and a stage ratio near 3 into the output stage
Np1   mid   a    vdd   vdd  pmos_lvt l=21n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
* 6 fins: same as the pull-up, the kit pull-up is only slightly weaker
Nn1   mid   a    vss   vss  nmos_lvt l=21n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}

* output stage
* 20 fins: about 11 fF of latch and mux4 clock gates with 20-80 % edges of 9 ps at tt and 11 ps at ss
Np2   y     mid  vdd   vdd  pmos_lvt l=21n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp+jq} pdej={20*jp+jq}
* 20 fins: same load as the pull-up
Nn2   y     mid  vss   vss  nmos_lvt l=21n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp+jq} pdej={20*jp+jq}

* wire load
Cw_mid   mid   vss  {0.15f*wire_scale}

.ends clock_buffer
