* ==============================================================================
* mux4.sp
* Behavioural stand-in for the 4:1 mux, tests only
* ==============================================================================

* Window j is open while ck(90j) is high and ck(90(j+1)) is low. Smooth steps
* keep the time step from stalling at the window edges.
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q qb vdd vss
Bhigh0 high0 vss V = 0.5*(1 + tanh((v(ck0,vss)   - v(vdd,vss)/2)/0.02))
Bhigh1 high1 vss V = 0.5*(1 + tanh((v(ck90,vss)  - v(vdd,vss)/2)/0.02))
Bhigh2 high2 vss V = 0.5*(1 + tanh((v(ck180,vss) - v(vdd,vss)/2)/0.02))
Bhigh3 high3 vss V = 0.5*(1 + tanh((v(ck270,vss) - v(vdd,vss)/2)/0.02))
Bselect choice vss V = v(high0)*(1 - v(high1))*v(d0,vss) + v(high1)*(1 - v(high2))*v(d1,vss)
+ + v(high2)*(1 - v(high3))*v(d2,vss) + v(high3)*(1 - v(high0))*v(d3,vss)
Bcomplement inverse vss V = v(vdd,vss) - v(choice,vss)
Redge_q  choice  q  1k
Cedge_q  q  vss 8f
Redge_qb inverse qb 1k
Cedge_qb qb vss 8f
.ends mux4
