* ==============================================================================
* channel.sp
* Host-side channel model, package route, via and board route
* ==============================================================================
* This is a bench part, so no value scales with the corner. The benches add
* the pads, ESD and receiver at the ports.

* ------------------------------------------------------------------------------
* RLGC cell of eight sections
* ------------------------------------------------------------------------------
* Line values are given per millimetre and len is the section length (mm).
* The skin and dielectric branches are lumped once a cell to keep the transient
* matrix small. Both sit at node n0 because their reflections have opposite
* signs and mostly cancel there.
*
* The three R-L pairs in series follow rskin*sqrt(f/1GHz) and the three R-C
* branches in shunt give a flat loss tangent, both from 0.1 to 20 GHz. Their
* weights come from a positive least-squares fit of the branch shapes to
* sqrt(f) and to f. The fastest corners (15 and 40 GHz) keep time constants
* of 4 ps and more, so 1 ps transient steps are not stiff.

.subckt rlgc_cell a b gnd z0=50 tpd=6.67p len=0.625 rdc=0 rskin=0 tand=0
.param twopi = 6.283185
.param lsec  = {z0*tpd*len}
.param csec  = {tpd/z0*len}
.param rsk   = {8*rskin*len}
.param gdiel = {twopi*1e9*8*csec*tand}

* series resistance and skin ladder
Rdc   a   s1   {8*rdc*len}
Rsk1  s1  s2   {0.887*rsk}
Lsk1  s1  s2   {0.887*rsk/(twopi*0.25e9)}
Rsk2  s2  s3   {1.01*rsk}
Lsk2  s2  s3   {1.01*rsk/(twopi*2e9)}
Rsk3  s3  n0   {4.11*rsk}
Lsk3  s3  n0   {4.11*rsk/(twopi*15e9)}

* dielectric branches
Rdi1  n0  d1   {1/(1.76*gdiel)}
Cdi1  d1  gnd  {1.76*gdiel/(twopi*1e9)}
Rdi2  n0  d2   {1/(5.53*gdiel)}
Cdi2  d2  gnd  {5.53*gdiel/(twopi*6e9)}
Rdi3  n0  d3   {1/(68.4*gdiel)}
Cdi3  d3  gnd  {68.4*gdiel/(twopi*40e9)}

* eight L-C sections
L1    n0  n1   {lsec}
C1    n1  gnd  {csec}
L2    n1  n2   {lsec}
C2    n2  gnd  {csec}
L3    n2  n3   {lsec}
C3    n3  gnd  {csec}
L4    n3  n4   {lsec}
C4    n4  gnd  {csec}
L5    n4  n5   {lsec}
C5    n5  gnd  {csec}
L6    n5  n6   {lsec}
C6    n6  gnd  {csec}
L7    n6  n7   {lsec}
C7    n7  gnd  {csec}
L8    n7  b    {lsec}
C8    b   gnd  {csec}
.ends rlgc_cell

* ------------------------------------------------------------------------------
* Single-ended route
* ------------------------------------------------------------------------------
* The package route is 20 mm at 45 Ohm and the board route 50 mm at 50 Ohm,
* with the via between them. Sections of 0.625 mm are 4.1 and 4.2 ps long, so
* a 20 GHz wavelength spans 12 of them. The board skin resistance was tuned for
* 8.0 dB of differential loss at 6 GHz. The package route and the board route
* with its via are subcircuits of their own, because the view kit carries the
* package in its four-port file and a board team adds the board route.

.param sec = 0.625     $ mm

.subckt package_route in out gnd
.param pkg_z0    = 45
.param pkg_tpd   = 6.5p      $ s/mm
.param pkg_rdc   = 0.05      $ Ohm/mm
.param pkg_rskin = 0.45      $ Ohm/mm at 1 GHz
.param pkg_tand  = 0.022

* 32 sections
Xpkg1   in   p1   gnd  rlgc_cell z0={pkg_z0} tpd={pkg_tpd} len={sec} rdc={pkg_rdc} rskin={pkg_rskin} tand={pkg_tand}
Xpkg2   p1   p2   gnd  rlgc_cell z0={pkg_z0} tpd={pkg_tpd} len={sec} rdc={pkg_rdc} rskin={pkg_rskin} tand={pkg_tand}
Xpkg3   p2   p3   gnd  rlgc_cell z0={pkg_z0} tpd={pkg_tpd} len={sec} rdc={pkg_rdc} rskin={pkg_rskin} tand={pkg_tand}
Xpkg4   p3   out  gnd  rlgc_cell z0={pkg_z0} tpd={pkg_tpd} len={sec} rdc={pkg_rdc} rskin={pkg_rskin} tand={pkg_tand}
.ends package_route

.subckt board_route in out gnd
.param brd_z0    = 50
.param brd_tpd   = 6.67p     $ s/mm
.param brd_rdc   = 0.02      $ Ohm/mm
.param brd_rskin = 0.367     $ Ohm/mm at 1 GHz
.param brd_tand  = 0.027

* via
Lvia1   in   v2   0.2n
Cvia    v2   gnd  0.25p
Lvia2   v2   b0   0.2n

* 80 sections
Xbrd1   b0   b1   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd2   b1   b2   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd3   b2   b3   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd4   b3   b4   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd5   b4   b5   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd6   b5   b6   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd7   b6   b7   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd8   b7   b8   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd9   b8   b9   gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
Xbrd10  b9   out  gnd  rlgc_cell z0={brd_z0} tpd={brd_tpd} len={sec} rdc={brd_rdc} rskin={brd_rskin} tand={brd_tand}
.ends board_route

.subckt channel_route in out gnd
Xpackage  in   pin  gnd  package_route
Xboard    pin  out  gnd  board_route
.ends channel_route

* ------------------------------------------------------------------------------
* Differential channel
* ------------------------------------------------------------------------------
* Two uncoupled routes, so the differential loss between 100 Ohm ports equals
* the single-ended loss of one route between 50 Ohm ports.

.subckt channel in_p in_n out_p out_n gnd
Xroute_p  in_p  out_p  gnd  channel_route
Xroute_n  in_n  out_n  gnd  channel_route
.ends channel
