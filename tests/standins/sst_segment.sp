* ==============================================================================
* sst_segment.sp
* Behavioural stand-in for the SST output segment, tests only
* ==============================================================================

* One size unit is 3000 Ohm at code 32. Pull-up enables are active low and
* pull-down enables active high, as in the transistor segment.
.subckt sst_segment a pad pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 vdd vss size=1
.param unit = {size/3000}
.param step = {0.79/63}
Bcode_up up_code vss V = (v(pu_en0,vss) < v(vdd,vss)/2) + 2*(v(pu_en1,vss) < v(vdd,vss)/2)
+ + 4*(v(pu_en2,vss) < v(vdd,vss)/2) + 8*(v(pu_en3,vss) < v(vdd,vss)/2)
+ + 16*(v(pu_en4,vss) < v(vdd,vss)/2) + 32*(v(pu_en5,vss) < v(vdd,vss)/2)
Bcode_dn dn_code vss V = (v(pd_en0,vss) > v(vdd,vss)/2) + 2*(v(pd_en1,vss) > v(vdd,vss)/2)
+ + 4*(v(pd_en2,vss) > v(vdd,vss)/2) + 8*(v(pd_en3,vss) > v(vdd,vss)/2)
+ + 16*(v(pd_en4,vss) > v(vdd,vss)/2) + 32*(v(pd_en5,vss) > v(vdd,vss)/2)
Bpull_up vdd pad I = unit*(0.6 + step*v(up_code,vss)) * v(vdd,pad)
+ * 0.5*(1 - tanh((v(a,vss) - v(vdd,vss)/2)/0.03))
Bpull_dn pad vss I = unit*(0.6 + step*v(dn_code,vss)) * v(pad,vss)
+ * 0.5*(1 + tanh((v(a,vss) - v(vdd,vss)/2)/0.03))
.ends sst_segment
