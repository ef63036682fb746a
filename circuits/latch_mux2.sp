* ==============================================================================
* latch_mux2.sp
* Half-rate 2:1 latch multiplexer, both inputs taken at ck rise
* ==============================================================================

.subckt latch_mux2 d0 d1 ck ckb q vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* Both inputs are captured on the same ck rise. d0 goes out while ck is high
* and d1, held by a master-slave pair, while ck is low. A plain latch mux would
* take d1 at the fall, after the inputs have already moved to the next word.

* d0 latch, transparent while ck is low
* 2 fins: small load on the input line, 0.24 fF
Npa1  pa    d0   vdd   vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the data device
Npa2  a     ck   pa    vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: balanced with the pull-up
Nna2  a     ckb  na    vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the clock device
Nna1  na    d0   vss   vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* d1 master, transparent while ck is low
* 2 fins: same input load as d0
Npb1  pb    d1   vdd   vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the data device
Npb2  b     ck   pb    vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: balanced with the pull-up
Nnb2  b     ckb  nb    vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the clock device
Nnb1  nb    d1   vss   vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* d1 slave, transparent while ck is high
* 2 fins: drives only the polarity inverter
Npc1  pc    b    vdd   vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the data device
Npc2  c     ckb  pc    vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: balanced with the pull-up
Nnc2  c     ck   nc    vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same stack as the clock device
Nnc1  nc    b    vss   vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* polarity inverter
* 2 fins: drives the low-phase mux gates, 0.24 fF
Npi   cn    c    vdd   vdd  pmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same load as the pull-up
Nni   cn    c    vss   vss  nmos_lvt l=21n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* output mux, d0 side while ck is high
* 3 fins: drives one retiming latch and its wire
Npm1  pm0   a    vdd   vdd  pmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: same stack as the data device
Npm2  q     ckb  pm0   vdd  pmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: balanced with the pull-up
Nnm2  q     ck   nm0   vss  nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: same stack as the clock device
Nnm1  nm0   a    vss   vss  nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}

* output mux, d1 side while ck is low
* 3 fins: same drive as the d0 side, so both halves have equal delay
Npm3  pm1   cn   vdd   vdd  pmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: same stack as the data device
Npm4  q     ck   pm1   vdd  pmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: balanced with the pull-up
Nnm4  q     ckb  nm1   vss  nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: same stack as the clock device
Nnm3  nm1   cn   vss   vss  nmos_lvt l=21n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}

* wire load
Cw_pa    pa    vss  {0.15f*wire_scale}
Cw_na    na    vss  {0.15f*wire_scale}
Cw_a     a     vss  {0.15f*wire_scale}
Cw_pb    pb    vss  {0.15f*wire_scale}
Cw_nb    nb    vss  {0.15f*wire_scale}
Cw_b     b     vss  {0.15f*wire_scale}
Cw_pc    pc    vss  {0.15f*wire_scale}
Cw_nc    nc    vss  {0.15f*wire_scale}
Cw_c     c     vss  {0.15f*wire_scale}
Cw_cn    cn    vss  {0.15f*wire_scale}
Cw_pm0   pm0   vss  {0.15f*wire_scale}
Cw_nm0   nm0   vss  {0.15f*wire_scale}
Cw_pm1   pm1   vss  {0.15f*wire_scale}
Cw_nm1   nm1   vss  {0.15f*wire_scale}

.ends latch_mux2
