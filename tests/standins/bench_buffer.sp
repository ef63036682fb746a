* ==============================================================================
* bench_buffer.sp
* Behavioural stand-in for the kit buffer of the benches
* ==============================================================================

.subckt BUFx4_ASAP7_75t_R VSS VDD A Y
Bbuffer follow VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(A,VSS) - v(VDD,VSS)/2)/0.02))
Redge   follow Y 100
Cedge   Y VSS 60f
.ends BUFx4_ASAP7_75t_R
