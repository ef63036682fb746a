* ==============================================================================
* tap_select.sp
* Behavioural stand-in for the tap select, tests only
* ==============================================================================

* Inverting, as the transistor select. sel0 takes pre, sel1 post, neither main.
* The size of its segment is taken and not used.
.subckt tap_select main pre post sel0 sel1 y vdd vss size=1
Bpre    take_pre  vss V = 0.5*(1 + tanh((v(sel0,vss) - v(vdd,vss)/2)/0.02))
Bpost   take_post vss V = 0.5*(1 + tanh((v(sel1,vss) - v(vdd,vss)/2)/0.02))
Bselect choice vss V = v(vdd,vss) - v(take_pre)*v(pre,vss) - v(take_post)*v(post,vss)
+ - (1 - v(take_pre))*(1 - v(take_post))*v(main,vss)
Redge   choice y 1k
Cedge   y vss 5f
.ends tap_select
