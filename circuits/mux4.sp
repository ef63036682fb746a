* ==============================================================================
* mux4.sp
* Quarter-rate 4:1 multiplexer with true and complement outputs
* ==============================================================================

.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q qb vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* Branch j drives x while ck(90j) is high and ck(90(j+1)) is low. The pull-down
* sees ck(90(j+1)) through its complement phase, so every branch is a plain
* three-device stack on each side. Clock devices sit next to x and the data
* device next to the rail, so a data change outside the window never reaches x.

* branch 0
* 8 fins: the three-high pull-up keeps the duty cycle of q within 4 ps at tt
Np0d  p0d    d0     vdd    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np0b  p0c    ck180  p0d    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np0a  x      ck90   p0c    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 5 fins: pull-down paired with the 8-fin pull-up
Nn0a  x      ck0    n0c    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn0b  n0c    ck270  n0d    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn0d  n0d    d0     vss    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}

* branch 1
* 8 fins: the three-high pull-up keeps the duty cycle of q within 4 ps at tt
Np1d  p1d    d1     vdd    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np1b  p1c    ck270  p1d    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np1a  x      ck180  p1c    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 5 fins: pull-down paired with the 8-fin pull-up
Nn1a  x      ck90   n1c    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn1b  n1c    ck0    n1d    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn1d  n1d    d1     vss    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}

* branch 2
* 8 fins: the three-high pull-up keeps the duty cycle of q within 4 ps at tt
Np2d  p2d    d2     vdd    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np2b  p2c    ck0    p2d    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np2a  x      ck270  p2c    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 5 fins: pull-down paired with the 8-fin pull-up
Nn2a  x      ck180  n2c    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn2b  n2c    ck90   n2d    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn2d  n2d    d2     vss    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}

* branch 3
* 8 fins: the three-high pull-up keeps the duty cycle of q within 4 ps at tt
Np3d  p3d    d3     vdd    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np3b  p3c    ck90   p3d    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 8 fins: same stack as the data device
Np3a  x      ck0    p3c    vdd  pmos_lvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 5 fins: pull-down paired with the 8-fin pull-up
Nn3a  x      ck270  n3c    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn3b  n3c    ck180  n3d    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
* 5 fins: same stack as the clock device
Nn3d  n3d    d3     vss    vss  nmos_lvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}

* output split
* One inverter restores the slow edge of x before the split. The q side then
* takes a second inverter and the qb side an always-on transmission gate of
* the same delay, so q and qb switch together at every corner.
* 3 fins: sharp edge on w from the four-branch node x
Npw   w      x      vdd    vdd  pmos_lvt l=21n nfin=3  asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 3 fins: same load as the pull-up
Nnw   w      x      vss    vss  nmos_lvt l=21n nfin=3  asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 2 fins: delay matched to the transmission gate
Npu   u      w      vdd    vdd  pmos_lvt l=21n nfin=2  asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 2 fins: same load as the pull-up
Nnu   u      w      vss    vss  nmos_lvt l=21n nfin=2  asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
* 1 fin: q and qb within 1 ps at tt and ss
Ntn   v      vdd    w      vss  nmos_lvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
* 1 fin: pairs with the n device for a flat resistance over the swing
Ntp   v      vss    w      vdd  pmos_lvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* output drivers
* 7 fins: 20-80 % edge at most 15 ps at ss into 7 tap selects (1.75 fF)
Npq   q      u      vdd    vdd  pmos_lvt l=21n nfin=7  asej={7*ja} adej={7*ja} psej={7*jp+jq} pdej={7*jp+jq}
* 7 fins: same load as the pull-up
Nnq   q      u      vss    vss  nmos_lvt l=21n nfin=7  asej={7*ja} adej={7*ja} psej={7*jp+jq} pdej={7*jp+jq}
* 7 fins: same load as q
Npqb  qb     v      vdd    vdd  pmos_lvt l=21n nfin=7  asej={7*ja} adej={7*ja} psej={7*jp+jq} pdej={7*jp+jq}
* 7 fins: same load as q
Nnqb  qb     v      vss    vss  nmos_lvt l=21n nfin=7  asej={7*ja} adej={7*ja} psej={7*jp+jq} pdej={7*jp+jq}

* wire load
Cw_p0d   p0d   vss  {0.15f*wire_scale}
Cw_p0c   p0c   vss  {0.15f*wire_scale}
Cw_n0c   n0c   vss  {0.15f*wire_scale}
Cw_n0d   n0d   vss  {0.15f*wire_scale}
Cw_p1d   p1d   vss  {0.15f*wire_scale}
Cw_p1c   p1c   vss  {0.15f*wire_scale}
Cw_n1c   n1c   vss  {0.15f*wire_scale}
Cw_n1d   n1d   vss  {0.15f*wire_scale}
Cw_p2d   p2d   vss  {0.15f*wire_scale}
Cw_p2c   p2c   vss  {0.15f*wire_scale}
Cw_n2c   n2c   vss  {0.15f*wire_scale}
Cw_n2d   n2d   vss  {0.15f*wire_scale}
Cw_p3d   p3d   vss  {0.15f*wire_scale}
Cw_p3c   p3c   vss  {0.15f*wire_scale}
Cw_n3c   n3c   vss  {0.15f*wire_scale}
Cw_n3d   n3d   vss  {0.15f*wire_scale}
Cw_x     x     vss  {0.15f*wire_scale}
Cw_w     w     vss  {0.15f*wire_scale}
Cw_u     u     vss  {0.15f*wire_scale}
Cw_v     v     vss  {0.15f*wire_scale}

.ends mux4
