* ==============================================================================
* retime_latch.sp
* C2MOS retiming latch, transparent while ck is high
* ==============================================================================

.subckt retime_latch d ck ckb q vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* Node x is dynamic while the latch is opaque. That lasts 2 UI (167 ps), far
* shorter than the leakage time constant of x at ss and 105 C.

* clocked inverter
* 2 fins: clock-to-q near 24 ps at tt, 35 ps at ss, with the output inverter
Npd   pmid  d    vdd   vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: matches the data device so the stack stays balanced
Npc   x     ckb  pmid  vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: balanced with the pull-up
Nnc   x     ck   nmid  vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the clock device
Nnd   nmid  d    vss   vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* output inverter
* 2 fins: drives one mux4 branch (13 fins) and the next latch, about 1.2 fF
Npo   q     x    vdd   vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same load as the pull-up
Nno   q     x    vss   vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* wire load
Cw_pmid  pmid  vss  {0.15f*wire_scale}
Cw_nmid  nmid  vss  {0.15f*wire_scale}
Cw_x     x     vss  {0.15f*wire_scale}

.ends retime_latch
