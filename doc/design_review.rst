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

3. Findings on the first lane
=============================

After the first lane landed, its netlists, benches, measurement code and
waveforms were read and a linear estimate of the channel's eye was made apart
from the project's tools. The plan was then revised for the calibration work.
The table below lists the ten findings of that review.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
20  Trim shares set on the resistors alone       serious   Shares set on the whole network with transistors,      sst_segment spans 0.437 to 1.467 of the code-32
    span 0.643 to 1.297 of code 32, so ss                  code 0 at most 0.58 and code 63 at least 1.42 of       conductance at tt (scratch network runs). Bench blocks
    calibrates at a rail                                   code 32 at tt                                          prints each code found, its distance from each end and
                                                                                                                  the impedance at four levels.
21  Eye width counted wherever a gap remains,    serious   Width held at a fixed slicer threshold midway between  model.eye: a tilted eye that the old definition reads
    even past the slicer threshold                         the adjacent level means                               10 phases too wide, in both orders.
22  Taps read from ideal pulse sources, so a     serious   Taps from isolated symbols sent through the            Bench blocks (tap_error). The fault seam_path_latch_phase
    seam-latch fault cannot move tap_error                 transistor serializer and both driver sides            (lane-3 pre-cursor latch on the early latch's phase)
                                                                                                                  moves it to 0.143 at tt. A post-cursor seam latch on the
                                                                                                                  complement phase still reads 0.0107, because a value held
                                                                                                                  4 UI passes a latch of either phase; listed open.
23  Serializer bench loads each 4:1 output with  serious   Real next stage as the load, worst window and each     Bench serializer rows mux4_edge, tap_skew and the window
    1.75 fF and averages its windows                       edge reported on its own                               margins.
24  Far-end crossings group by 4:1 window, 7 to  serious   Window timing fixed at its cause, every segment chain  Bench serializer prints each window's crossings and
    12 ps apart; segment chains at fan-out 20              scaled at a fixed fan-out                              their spread; bench driver prints the segment skew.
25  The specification's FIR leaves the worst     serious   The model chooses the FIR on its own eye over the 66   lufrel-link prints the chosen FIR and its eye; model.link
    PRBS15 eye closed on this channel                      settings; tap_error stays at [-3 14 -3]/20             tests the choice on an ideal channel.
26  Measured benches exceed their CPU budgets    serious   Budgets reset from measured figures; one isolated-     Every bench prints cpu_s.
                                                           symbol run gives taps and pulses
27  A tap run with one driver side leaves six    serious   Both sides in the tap run                              Bench blocks.
    serializer outputs unloaded
28  Level 2 at ss near 55 Ohm at code 32         minor     Impedance measured at the code found, every level and  Impedance rows at ss.
                                                           corner
29  Swapped comparator outputs stop the offset   minor     calibration_time prints no figure for a sequence       Logic bench case with the table's comparator polarity
    trim first                                             that stops in error                                    at -1, and the comparator_swapped fault in bench
                                                                                                                  blocks.
==  ===========================================  ========  =====================================================  ==========================================================

4. Findings on the calibration interfaces
=========================================

The interfaces between the logic, the link model and the benches were written
into the plan's terms and reviewed once by a reviewer who read only the
requirements, the plan and the change. The table below lists its ten
findings.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
30  A comparator with swapped outputs gives the  serious   The table carries the output polarity, and the model   test_analog rejects a table without it; logic bench
    same offset and trim step, so the model                decides with it                                        cases with polarity -1 and 0.
    calibrates as if it worked
31  Ratio-trim trials leave 0 to 63 at ss (52    serious   Trial codes are held within 0 to 63, and only a final  Sequencer bench case with codes near the top of the
    plus 16 is 68) although the answer lies                code at a rail is an error                             range.
    inside
32  Stuck and swapped comparators rail the       minor     None. The offset trim stops with cause 1, and the      Logic bench cases stuck at 0, stuck at 1 and swapped.
    offset trim before the self-test                       calibration time is not printed
33  The offset left after trim reaches one trim  minor     Stated as one trim step; the logic bench prints the    Logic bench figure offset_code_spread_max (3 codes at
    step (1.5 mV), which biases kept bits                  spread of the codes over offsets                       ±64 mV at ss and ff, listed).
34  Decisions with the swap high read inverted   minor     The swap-high decision is inverted before the pair is  Sequencer bench offset cases.
    as written                                             compared
35  Settling after every swap takes the          minor     One strobe period after a swap alone                   Sequence time 6.2 us in the logic bench.
    sequence to 10 us
36  Reset values of the outputs not listed       minor     Listed, reg_rdata excepted from the registered         Reset test in Icarus (reset_unknowns).
                                                           outputs
37  Select pair (1, 1) and pattern 3 undefined   minor     (1, 1) stored as main, pattern 3 sends data, reset     Icarus register check in prbs_bench.
                                                           setting 0x0099
38  A sequence that neither ends nor errs        minor     The model stops it after 1 ms                          The search_timeout fault: the logic bench's equal-
    has no end in the calibration file                                                                            output cases stop at the 1 ms limit.
39  110 UI of transistor pulse costs about 530   minor     A short transistor run, then the linear channel from   Bench blocks cpu_s.
    CPU s a run                                            the driver's own source
==  ===========================================  ========  =====================================================  ==========================================================

5. Findings on the lane on traffic
==================================

The calibrated lane, its views and the logic's flow were read again after a
clean-clone CI run, and the project's own model was run on that run's
transistor pulses. The findings below on traffic, timing and mismatch are
numbered as in the review of the calibrated lane (Design review of the
transmitter plan, section 5), so their numbers repeat those of section 4 for
other cases. The table below lists them with the run or test that covers
each.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
30  The FIR chosen on the lane's 168 PRBS7       serious   The model chooses the FIR and the sampling phase on    Rows prbs15_eye_height and prbs15_eye_width in bench
    symbols reads 0.25 UI over a PRBS15                    its far-end eye over a whole PRBS15 period, and the    blocks at every corner; test_link's known answer whose
    period at tt                                           lane runs its record with that FIR                     record and PRBS15 choices differ.
33  Rising and falling 4:1 crossings differ by   serious   Both stacks of a window open on the rise of one        Rows crossing_spread_both_edges at 50 % duty and at 47
    about 6 ps at ss, hidden by a spread row               phase, the pull-up through its local complement        and 53 % in bench serializer at every corner; mux4_edge,
    that keeps the edges apart                                                                                    the window margins and latch_capture_order rerun.
34  Mismatch drawn afresh in every deck, so      serious   One threshold a device and seed, keyed by its place    The draw check at the start of bench mismatch (the lane
    the trim is found on other legs than the               in the part, in every deck; the model applies each     deck and a deck of the separate blocks agree at one seed
    level ratio is read on                                 seed's window, tap, P-to-N and edge timing             and differ at the next), ctest part_draws, the mismatch
                                                                                                                  rows, and make sweep-mismatch.
37  The error rate took the jitter through the   minor     The noise tail is averaged over each sample's timing   test_link's linear edge against its closed form and
    slope and no serializer timing                         offset, and each tap stream's window and edge          curved edge against a numeric average; the error_rate
                                                           offsets from the serializer are applied                row on bench blocks' own serializer timing.
44  A 3 % duty error moves one edge of the 4:1   serious   As finding 33                                          Bench serializer's 47 % and 53 % duty runs, the error
    mux by 10 ps                                                                                                  entered at the clock sources ahead of the kit buffers.
==  ===========================================  ========  =====================================================  ==========================================================

Findings 31, 32, 42, 43 and 45 are covered in section 7, and findings 35,
36, 38 to 41 and 46 in section 9.

6. Change to the plan after the lane on traffic
===============================================

The plan's block table gains one leaf, and two leaves change their ports. The
four quarter-rate phases pass a phase_splitter each instead of a
clock_buffer, which now serves ckh and ckhb alone. The change is listed in
the following table in the plan's terms.

==============  ================================================  ===============================================================
Block           Ports                                             Function
==============  ================================================  ===============================================================
phase_splitter  a y yb vdd vss                                    true and complement of one quarter-rate phase, both edges
                                                                  taken from the rise of a (two inverters for y, an always-on
                                                                  transmission gate and one inverter for yb)
mux4            d0 d1 d2 d3 ck0 ck90 ck180 ck270 ck0b ck90b       quarter-rate 4:1 mux whose window j opens on the rise of
                ck180b ck270b q qb vdd vss                        ck(90j) (pull-down) and the fall of ck(90j)b (pull-up) and
                                                                  closes on the rise of ck(90(j+1)) and the fall of its
                                                                  complement; the middle-node resets act while ck(90j) is low
clock_buffer    a y vdd vss                                       buffer of the half-rate clocks ckh and ckhb
==============  ================================================  ===============================================================

The retiming latches keep the opposite phase as their complement, because a
duty error moves only their margins. Two 4-fin dummy inverters load ck0 and
ck180 as the early latches load ck90 and ck270. The serializer grows from 620
to 640 transistors.

The change was given, with the requirements and the plan, to one fresh
reviewer, who worked duty cycles of 47 % and 53 % through the netlists by
hand and ran no simulation. The table below lists its three findings.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
47  The lane-3 handover latches overlap by       serious   None needed: retime_latch is a clocked-inverter        Bench serializer's 47 % and 53 % duty runs: 0 symbols
    10 ps at 47 % or 53 % duty, which a          if a      (C2MOS) latch, which the overlap of its clock and      out of order at tt, ss and ff (order_errors_duty47 and
    transmission-gate latch would race through   TG latch  complement cannot race through                         order_errors_duty53).
48  The lane capture latches on ck270 keep       minor     None. The duty error moves only the retiming           Not measured: the duty runs' three-cycle record reads
    0.38 UI of hold at 53 % duty, under the                margins, and the 50 % margins read at least 1.20 UI    order and crossings, not margins. Listed in
    plan's 0.5 UI                                                                                                 signoff/pending.
49  The middle-node resets and the clock         minor     None. The skew between y and yb is set on purpose to   The spread of both edges at 47 % and 53 % duty, which
    devices beside x overlap for the y to yb               meet the crossings, so duty still reaches x through    holds this effect: 0.85 to 2.51 ps against 3 ps.
    skew, so duty reaches x through load                   load and charge sharing
==  ===========================================  ========  =====================================================  ==========================================================

7. Findings on the driver over temperature and passives
========================================================

The findings below on the driver's impedance over temperature, its code
steps and its return loss are numbered as in the review of the calibrated
lane (Design review of the transmitter plan, section 5). The table below
lists them with the run or test that covers each.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
31  Return loss under 10 dB at ss transistors    serious   The pad net carries its wire load, and a series        Rows return_loss_cross_fast_passives and
    with fast passives and doubled wires                   pad inductor of 0.5 nH sits between the driver node    return_loss_cross_slow_passives, each also with doubled
                                                           and the 200 fF pad and ESD; bench driver_calibrated    wires, in bench driver_calibrated at every corner's
                                                           finds the codes at each crossing                       crossings; the return-loss rows at the locked corners.
32  Impedance leaves 45 to 55 Ohm when the part  serious   Impedance tracking in mission mode: the replica steps  Rows ramp_impedance_low and _high and ramp_checker_errors
    runs at the other temperature end                      0, 2 and 3 rerun, and the driver codes follow one      (model on transistor tables at both temperature ends) and
                                                           step a pass                                            ramp_codes_impedance_low and _high (transistors at the
                                                                                                                  codes reached) in bench blocks; the logic bench's ramp
                                                                                                                  case; the planted tracking_self_test fault.
42  Tracking would search on the driver's own    serious   Replica code lines code_rpu and code_rpd and search    Logic bench cases: driver codes never move by more than
    code lines                                             registers of their own                                 one step in a pass, never take a trial code, and hold
                                                                                                                  through a silent comparator and a pass that ends at a
                                                                                                                  rail; bench frontend at the replica lines.
43  A binary code step glitches the driver       serious   Each group's codes taken into a code register beside   Rows code_step_bit_errors and code_step_eye_height in
    for 3.3 ns                                             the driver on one clock edge, through buffers scaled   bench codestep (31 to 32, 32 to 31 and 47 to 48 inside a
                                                           to each line                                           PRBS7 record through the channel) at every corner.
45  Return loss, capacitance and transistor      serious   As finding 31                                          As finding 31; driver_pad_capacitance stays pending.
    share contradict
==  ===========================================  ========  =====================================================  ==========================================================

The shared-supply case of bench frontend puts the driver, carrying data, and
the front end on one supply network, and row supply_flip_shift holds the
node-A flip point within 1 mV of its place with data quiet.

8. Change to the plan for the driver over temperature and passives
==================================================================

The blocks that the plan lists for tracking, clean code steps and the
compensated pad are built as follows. The changes are listed in the
following table in the plan's terms.

=============  ==============================================  ===============================================================
Block          Ports                                           Function
=============  ==============================================  ===============================================================
code_register  d0 d1 d2 d3 d4 d5 clk q0 q1 q2 q3 q4 q5 vdd     one group's six code bits, taken on the fall of clk_word, half
               vss (load)                                      a clk_word after the logic launches them on the rise; the
                                                               outputs are inverted and drive the switches through two
                                                               buffer stages scaled by load, the switch fins of line 5; the
                                                               master holds by charge and the slave is static with a clocked
                                                               keeper, and with clk held low the master follows d
driver_side    as before, with code_clk after lpd5             four code registers (loads 200, 151, 100 and 76 fins); the
                                                               pull-up codes enter as they come, the pull-down codes through
                                                               one inverter each; the pad net carries 196 wire stubs of
                                                               0.15 fF times wire_scale, one for each resistor end
pad_inductor   node pad                                        0.5 nH with 1.885 Ohm in series (a Q of 10 at 6 GHz); the
                                                               inductance follows cap_scale and the resistance res_scale
replica_leg    as before                                       the pad inductor's resistance in series at its node
sst_segment    as before                                       each network at code 32 is 48.1 Ohm a side, so that the pad
                                                               inductor's 1.885 Ohm in series makes 50 Ohm
cal_frontend   rpu0..rpu5 and rpd0..rpd5 for the codes         the replicas on the replica code lines
=============  ==============================================  ===============================================================

The logic's register block gains three registers, which are listed in the
following table.

=======  ============  ===================================================================================
Address  Name          Fields
=======  ============  ===================================================================================
0x0b     TRACK         bit 0 enable; bits 15 to 1 the interval in units of 1024 clk_word cycles, at least 278
0x0c     TRACK_STATUS  passes completed (bits 7 to 0), last pass good (8), cause of the last failure (12 to
                       9), pass running (13)
0x0d     REPLICA       replica codes, pull-up in bits 5 to 0 and pull-down in bits 13 to 8
=======  ============  ===================================================================================

The interval's floor of 278 units holds the longest pass at the reset SETTLE
and TIMEOUT values, 6,952 clk_word cycles, at 9.8 mW to 0.00997 pJ/bit. A
pass starts only after a good start-up calibration. The driver codes move on
the clk_word rise that ends a good pass, and the code registers take them on
the next fall. The 50 Ohm reference returns to VSS through a pin of its own,
which carries no driver current. The shared-supply case gives the die four
VDD and four VSS pins of 1 nH and 100 mOhm each, and 200 pF of on-die
decoupling with 100 mOhm in series.

The change was given, with the requirements and the plan, to one fresh
reviewer, who worked cases through it by hand and with short calculations
and ran no simulation. The table below lists its eight findings and what was
done with each.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
50  A master that follows d while clk is low     serious   None needed in the circuit: the master is open while   Bench codestep, whose code clock rises as the codes
    closes on the rise, the edge on which the    (text)    clk is high and closes on the fall, half a period      change and whose registers take them on the fall: 0 bit
    logic launches the codes, and a step could             after the launch. The table above said otherwise and   errors at tt, ss and ff.
    stand as code 63 or 0 for 1.33 ns                      is corrected
51  With clk_word stopped low the slave passes   minor     None. clk_word runs whenever data is sent, and with    Benches with static codes hold clk low and read the
    a charge-held master node                              clk held low the master node settles to d through      codes at the operating point.
                                                           its switch's leakage
52  The inductor's resistance costs 2.9 to 4.5   serious   Each network is 48.1 Ohm at code 32, so network and    Bench blocks and bench driver_calibrated after the
    codes at ss and tracking may reach code 63             inductor make 50 Ohm                                   change; trim_code_spare_ss stays in signoff/pending.
53  An LSB code that would leave 0 to 63 at      minor     Not changed: the LSB code is held at the rail, which   Listed in signoff/pending (tracking_lsb_rail).
    the kept offset is clamped, which moves                moves the level ratio by about 0.02 a held step
    the level ratio
54  The interval floor holds only at the reset   minor     Not changed                                            Listed in signoff/pending (tracking_floor_settings).
    SETTLE and TIMEOUT values
55  The code lines' half-period path to the      minor     The flow times the driver's code lines to the          Bench flow's slack rows.
    register is not constrained                            clk_word fall with 100 ps for setup and route
56  Buffers sized for line 5 on every line       minor     None needed: each line's buffers are scaled to that    Bench codestep's line spread (listed in signoff/pending
    would let line 0 switch early                          line's load, halved for each lower line                as code_line_spread).
57  V-I tables taken at the pad would count the  minor     The views take C_comp at the driver node; the view     Listed in signoff/pending with the view kit.
    inductor's resistance twice once the kit's             kit, which adds the package file, must take the V-I
    package file holds the inductor                        tables at the driver node as well
==  ===========================================  ========  =====================================================  ==========================================================

9. Findings on the views, the logic's checks and CI time
========================================================

The findings below on the views that a board team uses, the logic's checks,
the data modes and the CI's time are numbered as in the review of the
calibrated lane (Design review of the transmitter plan, section 5). The
table below lists them with the run or test that covers each, or the item of
signoff/pending that holds what is still open.

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix                                                    Covered by
==  ===========================================  ========  =====================================================  ==========================================================
35  Views that a board team cannot load as       serious   ``make kit`` builds build/kit with the .ibs, the .ami  ctest ami.library_symbols (no need above glibc 2.28 or
    delivered                                              and the library under the names the .ibs gives, the    GLIBCXX 3.4.25, three exports), views.ibis.c_comp_order,
                                                           package's four-port file and a text naming the runs;   views.kit.package and views.kit.package_netlists (closed
                                                           the library links the C++ runtime dynamically and      forms and an ngspice AC run), ami.parameter_file and
                                                           exports only its three entry points; the .ami carries  views.kit.pyibisami (pyibis-ami 10.0.0 loads the kit
                                                           Tx_DCD and Tx_Dj from bench serializer's runs          with no warning and runs AMI_Init from its library).
36  AMI rows checked against the model's own     serious   The IBIS-AMI flow reads only the kit and the board     Rows ami_pulse (bench blocks) and ami_agreement (bench
    arithmetic                                             route: the channel from the .ibs V-t tables and        lane, with the figure at the lane's phase printed
                                                           C_comp through the kit's Touchstone file, the library  beside it); ctest views.kit.channel, views.kit.tool and
                                                           run by pyibis-ami's loader, and the eye read at its    views.kit.flow (a line of known delay and loss, a
                                                           own best phase; the .ami's FIR and ratio come from     factor of 2 and a one-UI shift, best phase in both
                                                           recorded bench blocks runs                             orders, seven missing or garbled kit files).
38  Reset test blind to hidden state             minor     The reset test also runs on the Yosys gate netlist     Row logic_reset on both netlists; the planted fault
                                                           with its simulation cells and requires the sequence    sequencer_phase_reset, which removes the phase
                                                           to end, done or in error, within 5,000 clk_word        register's reset; a start clears the last result, and
                                                           cycles of each reset release                           the sequencer bench's unsettled-strobe check can fail.
39  No skew allowed between the two logic        minor     The clock source's skew between clk_word and           Rows flow_slack_slow and flow_slack_fast.
    clocks                                                 clk_half is set as clock uncertainty between them in
                                                           the SDC
40  Flow report reads only the router's count    minor     The flow report reads the antenna, slew, capacitance   Row flow_violations on the full count; ctest cases of
                                                           and fanout violations and the unconstrained            the flow report with each kind alone and a garbled
                                                           endpoints, and route_violations sums every kind; the   report.
                                                           flow runs on the cores that sign-off gives it
41  The whole CI past its budget                 minor     Bench blocks stops after a calibration that does not   Listed in signoff/pending (ci_time_budget and the
                                                           finish; the lane's block steps run no temperature      benches' CPU budgets), with each bench's CPU time.
                                                           ramp and no other data mode; the serializer decks
                                                           run smooth sources with steps of at most 2 ps and
                                                           the short record four cycles
46  NRZ through the Gray map is not NRZ          serious   Binary map, 1/(1+D) mod 4 precoding and NRZ are        Logic bench cases per mode, each against the bench's
                                                           settings of the control register; NRZ sets both        own generator and decoder, with mode changes both ways
                                                           level bits after the map, and the precoder sits        and a start written with a mode; rows
                                                           ahead of the drive states; the model chooses each      prbs15_eye_height_nrz, _width_nrz, _height_precoded and
                                                           mode's FIR on its own traffic with a two-level eye     _width_precoded (model) in bench blocks at every corner;
                                                           for NRZ                                                make lane-nrz is not built (signoff/pending, data_modes).
==  ===========================================  ========  =====================================================  ==========================================================


10. Change to the plan: codes on the strong side of the step
============================================================

Each pull-up and pull-down search of the sequence is a 6-bit binary search
that ends on the last code whose network is still weaker than its target,
so that a side sat up to one code step above 50 Ohm. At ss, calibrated at
0 °C and ramped to 105 °C with tracking on, one step of tracking lag then
took level 1 to 55.10 Ohm. The plan's steps 2 and 3 and each tracking pass
now take the code one above the search's last one, the first code past the
flip, so that a side sits up to one step below its target. A search that
ends at code 0 or the top code still stops in its error state, and the code
is not moved there. The number of decisions, and so the sequence time and
the tracking pass's energy, are unchanged. Step 4 and the offset trim of
step 0 are unchanged, and the LSB codes keep the offset from the MSB codes
that step 4 found.

The following table gives the codes and the ramp's impedance range in bench
blocks before and after the change (model on the transistor tables, signoff
sim on commits 21af414 and d181691).

======  =============================  ===============================  ===============================
Corner  Codes before, after            Ramp range before (Ohm)          Ramp range after (Ohm)
======  =============================  ===============================  ===============================
tt      31 31, 32 33                   within 45 to 55                  48.34 to 52.28
ss      52 48, 53 50                   up to 55.10                      48.88 to 54.04
ff      19 19, 20 21                   within 45 to 55                  48.02 to 50.75
======  =============================  ===============================  ===============================

One fresh reviewer read the specification, the plan and this section alone,
worked the cases through by hand and ran no simulation. The table below lists
its six findings with what stands against each. Its step sizes are its own
estimates from the plan (0.63 Ohm a code at tt, 0.55 at ss, 0.89 at ff).

==  ===========================================  ========  =====================================================  ==========================================================
No  Failing case                                 Severity  Fix proposed                                           Status
==  ===========================================  ========  =====================================================  ==========================================================
50  A decision pair that disagrees keeps its     serious   With strong-side codes a disagreeing pair clears the   Not acted on. The residual offset is under 1 mV against
    bit, which moves the search's threshold                bit, so the step above lands on that code              2.2 mV a code at tt, so the shift is under half a code;
    toward the strong side, and the step above                                                                    listed in signoff/pending (strong_side_review).
    then adds a whole code on the same side
51  Step 3 searches the pull-down against a      serious   Run step 3 with replica B's pull-up at the search's    Not acted on. Measured in bench blocks on commit d181691
    pull-up already on the strong side, so the             last weak code, then take the pull-down code above     (model on transistor tables): the ramp from 105 °C to
    pull-down sits up to two steps low; at ff                                                                     0 °C at ff reads 48.02 Ohm at its lowest, and the
    cooled from 105 °C the hand bound with a 3 %                                                                  lowest over every ramp and corner is 48.02 Ohm; no
    level spread is 44.8 Ohm                                                                                      mismatch seed was run at ff; listed in signoff/pending.
52  "Up to one step below its target" is wrong   minor     Say that the pull-down sits up to two steps below      Stated in doc/interfaces.rst, section 1.3: the pull-down
    for the pull-down                                      and which code replica B's pull-up carries             is searched against replica B's pull-up at the code
                                                                                                                  that step 2 found.
53  Tracking sets the LSB codes from the MSB      minor     A pass fails with its own cause when an LSB code       Listed in signoff/pending (tracking_lsb_rail), as
    codes with no range check, and a driver                would leave 0 to 63                                    before the change; the ss codes are 53 and 50.
    can now sit at code 63
54  The model's check that a node lies within    minor     Restate it as codes c - 1 and c straddling VDD/2      Not acted on. Bench blocks on commit d181691 reads node
    one code of its flip was written for the               within the residual offset                             A at 0.51, 1.55 and 2.79 mV and node B at -2.35, -1.14
    weak-side code                                                                                                and -0.63 mV from VDD/2 at tt, ss and ff (model); bench
                                                                                                                  frontend's check was not rerun before the CI run.
55  At ff the pull-down can reach 45.7 Ohm at    minor     As findings 50 and 51                                  As finding 51: 48.44 Ohm at ff at the codes found.
    the calibration temperature by hand,
    outside the plan's 50 +- 3 Ohm budget
==  ===========================================  ========  =====================================================  ==========================================================
