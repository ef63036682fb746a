* ==============================================================================
* retime_latch.sp
* Behavioural stand-in for the retiming latch, tests only
* ==============================================================================

.subckt retime_latch d ck ckb q vdd vss
Xlatch d ck held vdd vss standin_latch
Redge  held q 1k
Cedge  q vss 8f
.ends retime_latch
