* ==============================================================================
* clock_buffer.sp
* Two-stage buffer for one clock phase
* ==============================================================================

.subckt clock_buffer a y vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* The buffer serves ckh and ckhb, which clock the 2:1 latch muxes on both
* edges. It was sized when it also drove the quarter-rate phases into the 4:1
* muxes, which now go through phase splitters, so it is stronger than its
* present load needs.

* first stage
* 16 fins: strong rise of the first stage
Np1   mid   a    vdd   vdd  pmos_lvt l=21n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp+jq} pdej={16*jp+jq}
* 32 fins: sets the output rise against the fall
Nn1   mid   a    vss   vss  nmos_lvt l=21n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp+jq} pdej={32*jp+jq}

* output stage
* 20 fins: weak rise of the output stage
Np2   y     mid  vdd   vdd  pmos_lvt l=21n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp+jq} pdej={20*jp+jq}
* 32 fins: sized for 17 fF of mux4 and latch clock gates
Nn2   y     mid  vss   vss  nmos_lvt l=21n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp+jq} pdej={32*jp+jq}

* wire load
Cw_mid   mid   vss  {0.15f*wire_scale}

.ends clock_buffer
