* ==============================================================================
* latch_mux2.sp
* Behavioural stand-in for the 2:1 latch mux, tests only
* ==============================================================================

* Both inputs are taken at the ck rise. d0 goes out while ck is high, d1 while
* ck is low.
.subckt latch_mux2 d0 d1 ck ckb q vdd vss
Xd0       d0     ckb held0  vdd vss standin_latch
Xmaster   d1     ckb master vdd vss standin_latch
Xslave    master ck  held1  vdd vss standin_latch
Bselect   choice vss V = 0.5*(1 + tanh((v(ck,vss) - v(vdd,vss)/2)/0.02)) * v(held0,held1) + v(held1,vss)
Redge     choice q 1k
Cedge     q vss 8f
.ends latch_mux2
