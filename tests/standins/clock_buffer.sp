* ==============================================================================
* clock_buffer.sp
* Behavioural stand-in for the clock buffer, tests only
* ==============================================================================

.subckt clock_buffer a y vdd vss
Bbuffer follow vss V = v(vdd,vss)*0.5*(1 + tanh((v(a,vss) - v(vdd,vss)/2)/0.02))
Redge   follow y 1k
Cedge   y vss 5f
.ends clock_buffer
