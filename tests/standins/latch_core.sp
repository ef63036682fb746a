* ==============================================================================
* latch_core.sp
* Behavioural latch shared by the serializer stand-ins
* ==============================================================================

* Transparent while en is above half the supply. The gate is a smooth
* conductance, because a hard switch stalls the time step.
.subckt standin_latch d en q vdd vss
Bgate   d held I = 0.01*0.5*(1 + tanh((v(en,vss) - v(vdd,vss)/2)/0.02)) * v(d,held)
Rleak   held vss 1e12
Chold   held vss 5f
Ebuffer q  vss held vss 1
.ends standin_latch
