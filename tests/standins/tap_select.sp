* ==============================================================================
* tap_select.sp
* Behavioural stand-in for the tap select, tests only
* ==============================================================================

.subckt tap_select main pre post sel0 sel1 y vdd vss
Bselect choice vss V = v(vdd,vss) - (v(sel0,vss) > v(vdd,vss)/2 ? v(pre,vss) : (v(sel1,vss) > v(vdd,vss)/2 ? v(post,vss) : v(main,vss)))
Redge   choice y 1k
Cedge   y vss 5f
.ends tap_select
