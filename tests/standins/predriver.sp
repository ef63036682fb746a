* ==============================================================================
* predriver.sp
* Behavioural stand-in for the pre-driver, tests only
* ==============================================================================

.subckt predriver a y vdd vss size=1
Ebuffer follow vss a vss 1
Redge   follow y 1k
Cedge   y vss 5f
.ends predriver
