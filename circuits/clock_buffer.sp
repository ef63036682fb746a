* ==============================================================================
* clock_buffer.sp
* Two-stage buffer for one clock phase
* ==============================================================================

.subckt clock_buffer a y vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* A q rise of the 4:1 mux starts from a clock rise and a q fall from a clock
* fall, so the duty cycle of this buffer moves q rise against q fall. The
* stages were sized on one mux4 behind a kit buffer and 15 fF, where q rise
* and fall agreed within 2.3 ps at ss, tt and ff. Under the whole serializer
* the phases still stay high about 5 ps longer than low at ss, and q rises
* about 6 ps before it falls there.

* first stage
* 16 fins: strong rise of the first stage
Np1   mid   a    vdd   vdd  pmos_lvt l=21n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp+jq} pdej={16*jp+jq}
* 32 fins: sets the output rise against the fall
Nn1   mid   a    vss   vss  nmos_lvt l=21n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp+jq} pdej={32*jp+jq}

* output stage
* 20 fins: weak rise of the output stage
Np2   y     mid  vdd   vdd  pmos_lvt l=21n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp+jq} pdej={20*jp+jq}
* 32 fins: about 17 fF of mux4 and latch clock gates
Nn2   y     mid  vss   vss  nmos_lvt l=21n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp+jq} pdej={32*jp+jq}

* wire load
Cw_mid   mid   vss  {0.15f*wire_scale}

.ends clock_buffer
