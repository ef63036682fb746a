* ==============================================================================
* mux4.sp
* Quarter-rate 4:1 multiplexer with true and complement outputs
* ==============================================================================

.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 ck0b ck90b ck180b ck270b q qb vdd vss
.param ja=1.08e-15 jp=54e-9 jq=80e-9

* Branch j drives x while ck(90j) is high and ck(90(j+1)) is low. Both stacks
* open on the rise of ck(90j), the pull-down through ck(90j) and the pull-up
* through its local complement ck(90j)b, and close on the rise of ck(90(j+1))
* and the fall of its complement. Both edges of x are timed from clock rises
* alone, so the duty cycle of the phases never moves a rising output against a
* falling one. The opening devices sit next to x and the data device next to
* the rail, so a data change outside the window never reaches x.

* The middle nodes of a stack float between windows and join x when a window
* opens, each holding charge left by data of the group before. That moved the
* output crossing by up to 11 ps with the pattern. Each middle node is reset
* while the clock device beside x is off, both while ck(90j) is low. The reset
* also clears the node beside the data device, which the closing device joins
* to it.

* branch 0
* 13, 10 and 8 fins slvt, smallest beside x: less junction on x, and a rising
* crossing meets a falling one within 1 ps at ss, tt and ff
Np0d  p0d    d0     vdd    vdd  pmos_slvt l=21n nfin=13 asej={13*ja} adej={13*ja} psej={13*jp+jq} pdej={13*jp+jq}
Np0b  p0c    ck90   p0d    vdd  pmos_slvt l=21n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp+jq} pdej={10*jp+jq}
Np0a  x      ck0b   p0c    vdd  pmos_slvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
* 12, 9 and 6 fins slvt, smallest beside x
Nn0a  x      ck0    n0c    vss  nmos_slvt l=21n nfin=6  asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
Nn0b  n0c    ck90b  n0d    vss  nmos_slvt l=21n nfin=9  asej={9*ja} adej={9*ja} psej={9*jp+jq} pdej={9*jp+jq}
Nn0d  n0d    d0     vss    vss  nmos_slvt l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}
* 1 fin: middle-node resets, two UI to act
Np0r  p0c    ck0    vdd    vdd  pmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nn0r  n0c    ck0b   vss    vss  nmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* branch 1
Np1d  p1d    d1     vdd    vdd  pmos_slvt l=21n nfin=13 asej={13*ja} adej={13*ja} psej={13*jp+jq} pdej={13*jp+jq}
Np1b  p1c    ck180  p1d    vdd  pmos_slvt l=21n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp+jq} pdej={10*jp+jq}
Np1a  x      ck90b  p1c    vdd  pmos_slvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nn1a  x      ck90   n1c    vss  nmos_slvt l=21n nfin=6  asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
Nn1b  n1c    ck180b n1d    vss  nmos_slvt l=21n nfin=9  asej={9*ja} adej={9*ja} psej={9*jp+jq} pdej={9*jp+jq}
Nn1d  n1d    d1     vss    vss  nmos_slvt l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}
Np1r  p1c    ck90   vdd    vdd  pmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nn1r  n1c    ck90b  vss    vss  nmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* branch 2
Np2d  p2d    d2     vdd    vdd  pmos_slvt l=21n nfin=13 asej={13*ja} adej={13*ja} psej={13*jp+jq} pdej={13*jp+jq}
Np2b  p2c    ck270  p2d    vdd  pmos_slvt l=21n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp+jq} pdej={10*jp+jq}
Np2a  x      ck180b p2c    vdd  pmos_slvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nn2a  x      ck180  n2c    vss  nmos_slvt l=21n nfin=6  asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
Nn2b  n2c    ck270b n2d    vss  nmos_slvt l=21n nfin=9  asej={9*ja} adej={9*ja} psej={9*jp+jq} pdej={9*jp+jq}
Nn2d  n2d    d2     vss    vss  nmos_slvt l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}
Np2r  p2c    ck180  vdd    vdd  pmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nn2r  n2c    ck180b vss    vss  nmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* branch 3
Np3d  p3d    d3     vdd    vdd  pmos_slvt l=21n nfin=13 asej={13*ja} adej={13*ja} psej={13*jp+jq} pdej={13*jp+jq}
Np3b  p3c    ck0    p3d    vdd  pmos_slvt l=21n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp+jq} pdej={10*jp+jq}
Np3a  x      ck270b p3c    vdd  pmos_slvt l=21n nfin=8  asej={8*ja} adej={8*ja} psej={8*jp+jq} pdej={8*jp+jq}
Nn3a  x      ck270  n3c    vss  nmos_slvt l=21n nfin=6  asej={6*ja} adej={6*ja} psej={6*jp+jq} pdej={6*jp+jq}
Nn3b  n3c    ck0b   n3d    vss  nmos_slvt l=21n nfin=9  asej={9*ja} adej={9*ja} psej={9*jp+jq} pdej={9*jp+jq}
Nn3d  n3d    d3     vss    vss  nmos_slvt l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}
Np3r  p3c    ck270  vdd    vdd  pmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}
Nn3r  n3c    ck270b vss    vss  nmos_slvt l=21n nfin=1  asej={1*ja} adej={1*ja} psej={1*jp+jq} pdej={1*jp+jq}

* output split
* One inverter restores the slow edge of x before the split. The q side then
* takes a second inverter and the qb side an always-on transmission gate of
* the same delay, so q and qb switch together at every corner.
* 4 and 3 fins: switches near mid-rail, light load on x
Npw   w      x      vdd    vdd  pmos_slvt l=21n nfin=4  asej={4*ja} adej={4*ja} psej={4*jp+jq} pdej={4*jp+jq}
Nnw   w      x      vss    vss  nmos_slvt l=21n nfin=3  asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 5 and 3 fins: rises as fast as it falls, q delay matched to the transmission
* gate path
Npu   u      w      vdd    vdd  pmos_slvt l=21n nfin=5  asej={5*ja} adej={5*ja} psej={5*jp+jq} pdej={5*jp+jq}
Nnu   u      w      vss    vss  nmos_slvt l=21n nfin=3  asej={3*ja} adej={3*ja} psej={3*jp+jq} pdej={3*jp+jq}
* 2 fins: pairs with the q-side inverter for q and qb within 2 ps
Ntn   v      vdd    w      vss  nmos_slvt l=21n nfin=2  asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}
Ntp   v      vss    w      vdd  pmos_slvt l=21n nfin=2  asej={2*ja} adej={2*ja} psej={2*jp+jq} pdej={2*jp+jq}

* output drivers
* 13 or 12 and 9 fins: 20-80 % edge under 25 ps at ss into seven tap selects
* with their predrivers, rise and fall delays equal
Npq   q      u      vdd    vdd  pmos_slvt l=21n nfin=13 asej={13*ja} adej={13*ja} psej={13*jp+jq} pdej={13*jp+jq}
Nnq   q      u      vss    vss  nmos_slvt l=21n nfin=9  asej={9*ja} adej={9*ja} psej={9*jp+jq} pdej={9*jp+jq}
Npqb  qb     v      vdd    vdd  pmos_slvt l=21n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp+jq} pdej={12*jp+jq}
Nnqb  qb     v      vss    vss  nmos_slvt l=21n nfin=9  asej={9*ja} adej={9*ja} psej={9*jp+jq} pdej={9*jp+jq}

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
