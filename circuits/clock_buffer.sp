* ==============================================================================
* clock_buffer.sp
* Two-stage buffer for one clock phase
* ==============================================================================

.subckt clock_buffer a y vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* A q rise of the 4:1 mux starts from a clock rise through its nmos stack, and
* a q fall from a clock fall through its pmos stack, so the mux alone moves q
* rise against q fall with the pmos to nmos strength of the corner. This
* buffer moves its duty cycle the other way: the input stage rises through a
* strong pmos and the output stage rises through a weak one, so the phases
* stay high longer at ff than at ss. q rise and fall then agree within about
* 2 ps at ss, tt and ff.

* first stage
* 16 fins: fast rise, the pmos share of the fall path
Np1   mid   a    vdd   vdd  pmos_lvt l=21n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp+jq} pdej={16*jp+jq}
* 32 fins: sets the output rise against the fall at tt
Nn1   mid   a    vss   vss  nmos_lvt l=21n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp+jq} pdej={32*jp+jq}

* output stage
* 20 fins: weak rise, the pmos share of the rise path
Np2   y     mid  vdd   vdd  pmos_lvt l=21n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp+jq} pdej={20*jp+jq}
* 32 fins: about 17 fF of mux4 and latch clock gates
Nn2   y     mid  vss   vss  nmos_lvt l=21n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp+jq} pdej={32*jp+jq}

* wire load
Cw_mid   mid   vss  {0.15f*wire_scale}

.ends clock_buffer
