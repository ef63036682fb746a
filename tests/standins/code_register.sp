* ==============================================================================
* code_register.sp
* Behavioural stand-in for the code register, tests only
* ==============================================================================

* q is the complement of d, as the register gives it with clk held low.
.subckt code_register d0 d1 d2 d3 d4 d5 clk q0 q1 q2 q3 q4 q5 vdd vss load=200
Einvert0 q0 vss vdd d0 1
Einvert1 q1 vss vdd d1 1
Einvert2 q2 vss vdd d2 1
Einvert3 q3 vss vdd d3 1
Einvert4 q4 vss vdd d4 1
Einvert5 q5 vss vdd d5 1
.ends code_register
