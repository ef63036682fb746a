.. ============================================================================
.. design_review.rst
.. Design review findings and their coverage
.. ============================================================================

=============================
Lufrel design review findings
=============================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was drawn, by reviewers who read only
the requirements and the plan and worked concrete cases through it. Every
finding below was fixed in the plan, and no requirement was eased. The last
column names the run or test that shows the fix, or the block it comes with
when that block is not built yet.

The table below lists the seventeen findings of that review.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
1   Comparator offset of about 22 mV sigma       serious   Step 0 trims the comparator (7 bits, 1.5 mV steps),    Later: bench mismatch and the logic bench cases with
    pushes a search to a rail in up to a                   and every later decision is averaged over both input   model offsets of 0, 21, 42 and 64 mV. The comparator is
    fifth of the parts                                     polarities                                             not built yet.
2   Pull-down search pins at code 0 when the     serious   Node A holds the reference and replica A's pull-up,    Later: calibration front-end bench at tt, ss and ff.
    reference shares the replica node                      node B holds replica B alone
3   A stuck comparator averages to mid-code      serious   Self-test on the pads at levels 3 and 0, both          Later: logic bench cases with the output stuck at 0,
    and passes calibration                                 outputs reach the logic, missing decisions time out    stuck at 1 and both outputs equal.
4   Model tables taken at nominal codes give     serious   Two passes: leg conductance against code first, then   Later: bench blocks prints the codes of every table.
    61 Ohm at ss and a level ratio of 0.87                 every sensed node and pulse at the codes found
5   Bench resistors scaled with the corner       serious   Only the IP's resistors and capacitors scale; the      Now: the lane keeps the channel, pads and receiver
    move the calibration target                            reference is 50 Ohm times ref_scale                    nominal and prints its loads. Impedance rows come with
                                                                                                                  bench blocks.
6   Trim range too narrow for the spread of      serious   Six trim bits, base 0.60, top 1.39, steps of 1.25 %    Now: sst_segment carries this trim. Codes found at each
    leg resistance over corners                                                                                   corner come with bench blocks.
7   CPU and CI time do not add up                serious   Lane at most 15 CPU minutes a corner from a settled    Now: the lane and the block benches print cpu_s, and
                                                           operating point; CI aims at 30 minutes on 8 cores      the datasheet lists it.
8   Model and lane eyes taken on different       serious   Agreement figures use the lane's own symbols,          Now: one eye routine in the model library serves the
    patterns differ by more than 20 %                      settling, sampling phase and eye definition            lane; a unit test feeds it a pulse response both
                                                                                                                  directly and through the lane tool (within 1 %).
9   Mismatch eye width has nothing that          serious   Each seed measures window edges and skews, and the     Later: bench mismatch.
    varies by seed                                         model applies them
10  Return loss falls to 9.8 dB at ss with a     serious   Pad and ESD capacitance is a fixed bench part and the  Now: bench driver prints the driver capacitance at the
    120 fF driver                                          driver adds at most 80 fF                              pad. The return-loss row comes with bench blocks.
11  Shared 4:1 inputs leave no window margin,    serious   Each tap's 4:1 inputs are its own retimed copies, the  Now: bench serializer prints the margin before and
    one latch holds the post seam only 2 UI                post seam passes two latches                           after every window at every corner (rows
                                                                                                                  window_margin_before and window_margin_after).
12  Comparator kickback on the ladder follows    minor     The VDD/2 tap is decoupled by 0.5 pF                   Later: the comparator bench.
    the node
13  Impedance drifts about 2 Ohm from 0 to       minor     50 +-3 Ohm holds at the calibration temperature, and   Later: the temperature-drift make target.
    105 C after calibration                                the drift is recorded
14  PRBS checker locks on an all-zero stream     minor     Every pattern change reseeds, the checker flags an     Later: the logic bench.
                                                           all-zero stream
15  Replica left on costs 0.68 pJ/bit            minor     Calibration blocks are off in mission mode             Later: the lane energy with the calibration front end in
                                                                                                                  the deck.
16  2 ps skew budget ignores mismatch            minor     2 ps nominal and 4 ps over the mismatch seeds          Now: bench serializer prints the tap skew. Later: bench
                                                                                                                  mismatch.
17  127 symbols leave the PRBS rows no spare     minor     At least 140 symbols are compared                      Now: the lane compares at least 140 symbols and prints
    bits                                                                                                          bits_checked.
==  ===========================================  ========  =====================================================  ==========================================================

2. Cases from the second review
===============================

A second reading of the plan and the specification raised the two cases below.
Both held for the plan and are fixed as shown.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
18  The RTL launches all 16 lines after the      serious   latch_mux2 takes d0 and d1 on the same clk_half rise   Now: bench serializer and the lane switch their data
    clk_half rise, and a latch mux that takes              (d1 through a master-slave pair). The lines must       at the early end of the window on even cycles and at
    d1 at the fall sends symbols 4 to 7 of the             arrive 40 ps to 500 ps after the rise at the           the late end on odd cycles (row latch_capture_order).
    next group                                             serializer pins                                        Later: the flow's output constraints on that window.
19  A PRBS written with bit n in word bit n      serious   PRBS bit 2k goes to word bit 2k+1 and PRBS bit 2k+1    Now: the lane's generator follows this order and its
    reaches the line as bits 1, 0, 3, 2, which             to word bit 2k, so the line carries the PRBS in its    unit test checks the recurrence on the line order.
    an outside PRBS checker rejects                        own order                                              Later: the logic bench against an independent PRBS.
==  ===========================================  ========  =====================================================  ==========================================================
