* ==============================================================================
* phase_splitter.sp
* True and complement of one quarter-rate clock phase
* ==============================================================================

.subckt phase_splitter a y yb vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* The 4:1 mux opens a window on the rise of y and the fall of yb, both made
* from the rise of a, so the duty cycle of a never reaches the mux output.
* y takes two inverters and yb an always-on transmission gate and one
* inverter of the same delay.

* The 4:1 mux pull-up stack is slower at ss against its pull-down than at tt
* and ff, which moved rising output crossings 2 ps against falling ones.
* The true side is built of rvt devices and the complement side of slvt
* devices, so that y rises later against the fall of yb at ss and earlier at
* ff, and the mux crossings meet within 1 ps at every corner.

* true side
* 12 and 20 fins rvt: mid falls quickly into the second stage
Np1   mid   a    vdd   vdd  pmos_rvt  l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}
Nn1   mid   a    vss   vss  nmos_rvt  l=21n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp+jq} pdej={20*jp+jq}
* 28 fins rvt: y rise into about 9 fF of mux4 and latch clock gates
Np2   y     mid  vdd   vdd  pmos_rvt  l=21n nfin=28 asej={28*ja} adej={28*ja} psej={28*jp+jq} pdej={28*jp+jq}
* 16 fins rvt: y fall only closes windows and latches
Nn2   y     mid  vss   vss  nmos_rvt  l=21n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp+jq} pdej={16*jp+jq}

* complement side
* 5 fins slvt: t follows a with the delay of the first inverter
Ntn   t     vdd  a     vss  nmos_slvt l=21n nfin=5  asej={5*ja}  adej={5*ja}  psej={5*jp+jq}  pdej={5*jp+jq}
Ntp   t     vss  a     vdd  pmos_slvt l=21n nfin=5  asej={5*ja}  adej={5*ja}  psej={5*jp+jq}  pdej={5*jp+jq}
* 10 fins slvt: yb rise only closes windows and resets
Np3   yb    t    vdd   vdd  pmos_slvt l=21n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp+jq} pdej={10*jp+jq}
* 12 fins slvt: yb fall into about 8 fF of mux4 clock gates
Nn3   yb    t    vss   vss  nmos_slvt l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}

* wire load
Cw_mid   mid   vss  {0.15f*wire_scale}
Cw_t     t     vss  {0.15f*wire_scale}

.ends phase_splitter
