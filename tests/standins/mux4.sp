* ==============================================================================
* mux4.sp
* Behavioural stand-in for the 4:1 mux, tests only
* ==============================================================================

* Window j is open while ck(90j) is high and ck(90(j+1))b is high, the
* complement taken as in the transistor mux. Smooth steps keep the time step
* from stalling at the window edges.
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 ck0b ck90b ck180b ck270b q qb vdd vss
Bhigh0 high0 vss V = 0.5*(1 + tanh((v(ck0,vss)    - v(vdd,vss)/2)/0.02))
Bhigh1 high1 vss V = 0.5*(1 + tanh((v(ck90,vss)   - v(vdd,vss)/2)/0.02))
Bhigh2 high2 vss V = 0.5*(1 + tanh((v(ck180,vss)  - v(vdd,vss)/2)/0.02))
Bhigh3 high3 vss V = 0.5*(1 + tanh((v(ck270,vss)  - v(vdd,vss)/2)/0.02))
Blow0  low0  vss V = 0.5*(1 + tanh((v(ck0b,vss)   - v(vdd,vss)/2)/0.02))
Blow1  low1  vss V = 0.5*(1 + tanh((v(ck90b,vss)  - v(vdd,vss)/2)/0.02))
Blow2  low2  vss V = 0.5*(1 + tanh((v(ck180b,vss) - v(vdd,vss)/2)/0.02))
Blow3  low3  vss V = 0.5*(1 + tanh((v(ck270b,vss) - v(vdd,vss)/2)/0.02))
Bselect choice vss V = v(high0)*v(low1)*v(d0,vss) + v(high1)*v(low2)*v(d1,vss)
+ + v(high2)*v(low3)*v(d2,vss) + v(high3)*v(low0)*v(d3,vss)
Bcomplement inverse vss V = v(vdd,vss) - v(choice,vss)
Redge_q  choice  q  1k
Cedge_q  q  vss 8f
Redge_qb inverse qb 1k
Cedge_qb qb vss 8f
.ends mux4
