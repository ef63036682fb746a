* ==============================================================================
* cal_frontend_off.sp
* Stand-ins for the front end's leaves, switched off
* ==============================================================================
* The lane holds the calibration front end with its enable low, so each leaf
* stands in as a light load: 1 fF on every signal port and 1 GOhm to vss.

.subckt replica_leg node pu_on pd_on pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 vdd vss
Rnode node vss 1g
Cnode node vss 1f
.ends replica_leg

.subckt ref_ladder half on vdd vss
Rhalf half vss 1g
Chalf half vss 1f
.ends ref_ladder

.subckt sense_switch node_a node_b half pad_p pad_n sel0 sel1 swap inp inn vdd vss
Rpad_p pad_p vss 1g
Cpad_p pad_p vss 1f
Rpad_n pad_n vss 1g
Cpad_n pad_n vss 1f
Rinp   inp   vss 1g
Rinn   inn   vss 1g
.ends sense_switch

.subckt strongarm inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss
Rq  q  vss 1g
Rqb qb vss 1g
.ends strongarm
