* ==============================================================================
* phase_splitter.sp
* Behavioural stand-in for the phase splitter, tests only
* ==============================================================================

.subckt phase_splitter a y yb vdd vss
Btrue       follow  vss V = v(vdd,vss)*0.5*(1 + tanh((v(a,vss) - v(vdd,vss)/2)/0.02))
Bcomplement inverse vss V = v(vdd,vss) - v(follow,vss)
Redge_y     follow  y  1k
Cedge_y     y  vss 5f
Redge_yb    inverse yb 1k
Cedge_yb    yb vss 5f
.ends phase_splitter
