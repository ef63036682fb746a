.. ============================================================================
.. datasheet.rst
.. Lufrel transmitter slice datasheet
.. ============================================================================

=================================
Lufrel PAM4 transmitter datasheet
=================================

1. Design
=========

Lufrel is a 12 GBd PAM4 transmitter slice (24 Gb/s) on the ASAP7 predictive
FinFET models at 0.70 V ±5 % and 0 to 105 °C. A transistor serializer takes
sixteen 1.5 Gb/s lines from the logic and gives six 12 GBd tap streams, each
in true and complement form. A segmented SST driver with separate MSB and LSB
groups sums the three taps at each pad. A StrongARM comparator senses two
replicas of the driver against the bench reference and the pads, and the
logic's sequencer finds the trim codes from its decisions. All transistor
figures in this datasheet come from the schematic in ngspice with estimated
wire loads and junction areas, and no layout is drawn. Figures marked model
come from the link model around the Verilated logic.

2. Data path and clocks
=======================

2.1 Symbol order
----------------

A 32-bit word carries 16 symbols, and symbol k (k = 0 is sent first) takes
word bits 2k+1 (first bit) and 2k. A PRBS is written so that PRBS bit 2k goes
to word bit 2k+1 and PRBS bit 2k+1 to word bit 2k, so the line carries the PRBS
in its own order. Gray mapping turns the bit pair into the level index (00,
01, 11, 10 become levels 0, 1, 2, 3), whose upper bit drives the MSB group and
lower bit the LSB group.

2.2 Clocks
----------

The clocks are supplied by the bench through 100 Ohm and a kit buffer cell,
and are buffered again inside the IP. Their use is listed in the following
table.

==================  ===========  ==================================================
Clock               Frequency    Use
==================  ===========  ==================================================
ckh, ckhb           1.5 GHz      latch_mux2, true and complement
ck0 .. ck270        3 GHz        retime_latch and mux4, 83.3 ps apart
==================  ===========  ==================================================

The ck0 rising edge must follow the ckh rising edge by 220 ps at the
serializer pins. Each quarter-rate phase passes a phase_splitter, which gives
the phase and its local complement from the same rising input edge. The 4:1
muxes time both edges of every window from these rises alone, so the duty
cycle of the phases moves no output edge. The retiming latches take the
opposite phase as their complement, because a duty error moves only their
margins.

2.3 Serializer
--------------

Each latch_mux2 takes both of its inputs on the same ckh rise. Input d0
(symbol i) goes out while ckh is high and d1 (symbol i+4), held by a
master-slave pair, while ckh is low. The sixteen input lines must therefore
arrive between 40 ps and 500 ps after the ckh rise at the serializer pins, and
the logic's flow must hold its outputs to that window. Each 4:1 input is a
copy retimed for its own tap, launched 1.5 UI ahead of its window, and every
seam copy passes at least three latches. The main stream lags the pre-cursor
stream by one UI and the post-cursor stream by two.

The serializer bench switches the data at the early end of the window on even
cycles and at the late end on odd cycles, and loads each 4:1 output with its
real next stage: the seven tap selects and pre-drivers of one side's group,
with the LSB streams' load inverters. It reports the worst window and each
edge on its own. Its clocks and data are smooth tanh edges with the ramps'
mid-rail times and 10 to 90 % times, which set no breakpoints, and its
steps are at most 2 ps: on the short record at tt every crossing then lies
within 0.3 ps of a run with 0.5 ps steps, where the former ramps with steps
of up to 5 ps read crossings up to 0.83 ps off and a crossing spread of
1.45 ps against 1.11 ps. Its figures are listed in the following table (bench
serializer in the clean-clone CI run of ``bash .ci/run`` on commit 88f32e2,
one run a corner, transistor schematic).

=========================================  =======  =======  =======  ==========
Figure                                     tt       ss       ff       Budget
=========================================  =======  =======  =======  ==========
Smallest margin before a window (UI)       1.58     1.40     1.67     0.5
Smallest margin after a window (UI)        1.25     1.32     1.20     0.5
Slowest mux4 edge, 20-80 % (ps)            13.6     17.6     11.8     25
Tap skew (ps)                              0.36     1.33     0.25     2
Crossing spread, each edge apart (ps)      1.41     2.67     1.19     2
Crossing spread, both edges (ps)           2.28     2.89     2.10     3
Both edges, phases at 47 % duty (ps)       1.67     1.02     1.57     3
Both edges, phases at 53 % duty (ps)       1.60     1.17     1.66     3
CPU time (s)                               388      406      408      240 (budget)
Symbols out of order                       0        0        0        0
=========================================  =======  =======  =======  ==========

The crossing spread of each edge apart still misses at ss, because the 4:1
output crossing moves by up to 3 ps with the symbol two before. With the
former ramps and steps of up to 5 ps it read 2.66 ps at ss and 2.00 ps at ff
in the clean-clone CI run on commit 63ca9ec, so the ff miss was the
simulation's and the ss miss is the serializer's. The spread of rising and
falling crossings together is the figure that the receiver sees, and it
meets its 3 ps budget at every corner. Before the phase splitters it read
8.7 ps at ss, where the rising crossings led the falling ones by about 6 ps.

Bench serializer also runs the four quarter-rate phases at 47 % and at 53 %
duty, the error entered at the clock sources ahead of the kit buffers. These
cases run a three-cycle record, which carries fewer symbol histories than the
six-cycle record at 50 % duty, so their spreads read smaller.

The serializer holds 640 transistors: 8 latch_mux2 (22 each), 28 retime_latch
(6 each), 6 mux4 (42 each, with eight 1-fin resets that clear the floating
stack nodes), 2 clock_buffer (4 each), 4 phase_splitter (8 each) and a 4-fin
dummy inverter on each of ck0 and ck180, which carry fewer latch gates than
ck90 and ck270. Its latches are dynamic, because no latch holds for more than
333 ps.

3. Driver
=========

Each side has 14 segments, 7 in the MSB group and 7 in the LSB group, sized 1,
1, 2, 2, 4, 4 and 6 twentieths of their group. The MSB group has twice the
conductance of the LSB group (75 Ohm and 150 Ohm a side at the nominal code).
A segment is a static 3:1 tap select and a two-stage predriver, both scaled
with the segment, and a split output stage whose pull-up and pull-down each
drive their own network. A network is a base resistor and six binary trim
legs, each behind a static switch. The shares are set on the whole network
with its transistors, which spans 0.437 to 1.467 of the code-32 conductance at
tt. Each LSB stream carries a 16-fin load inverter, so that both groups load
their 4:1 outputs alike.

The segment assignment for the FFE setting [-0.15 0.70 -0.15] is given in the
following table. Both groups use the same assignment, which is the reset value
of the logic's FIR registers.

=======  ==========  =======================  ==================
Segment  Size        Tap                      Select (sel0 sel1)
=======  ==========  =======================  ==================
0        1/20        pre-cursor (inverted)    1 0
1        1/20        post-cursor (inverted)   0 1
2        2/20        pre-cursor (inverted)    1 0
3        2/20        post-cursor (inverted)   0 1
4, 5, 6  4, 4, 6/20  main                     0 0
=======  ==========  =======================  ==================

Trim codes are active high with bit 0 first. Each group's codes pass a code
register beside the driver (section 3.1).

Bench blocks measures the driver at the codes that the logic finds on the
link model, with both sides, the pad inductors, the 200 fF pads and 50 Ohm a
side. The taps are read from the near-end response to isolated MSB and LSB
symbols sent through the transistor serializer and both sides. Its figures
are listed in the following table (bench blocks in the clean-clone CI run of
``bash .ci/run`` on commit 63ca9ec, one run a corner).

============================================  =============  =============  =============  ============
Figure                                        tt             ss             ff             Limit
============================================  =============  =============  =============  ============
Codes found, pull-up and pull-down (model)    31, 31         52, 48         19, 19         8 spare
Calibration and trim time (model, us)         6.2            6.2            6.2            100
Swing into 100 Ohm, FFE off (Vppd)            0.701          0.669          0.737          0.38
Level ratio                                   0.987          0.978          0.992          0.95
Output impedance a side (Ohm)                 50.5 to 52.8   50.2 to 54.2   49.7 to 51.7   45 to 55
Return loss, 0.1 to 6 GHz (dB)                18.2           18.9           17.0           10
Largest tap error                             0.020          0.019          0.020          0.03
Driver capacitance at its node (fF)           160            169            165            80 (budget)
Error rate, 1 ps and 1 mV rms (model, log10)  -18.6          -19.9          -18.5          -12 (stretch)
CPU time in the CI run (s)                    733            721            758            360 (budget)
============================================  =============  =============  =============  ============

The driver capacitance misses its budget, because an enabled trim switch
shows its gate to the pad, the leg nets add 27 fF of wire and the pad net
another 29 fF. The pad inductor holds the return loss instead (section 3.2).
Each driver side holds 942 transistors, 352 of them in its four code
registers. Bench driver, at code 32, reads a segment skew of 1.65, 1.79 and
2.02 ps at tt, ss and ff against a budget of 2 ps (CI run on commit
63ca9ec).

The impedance drifts with temperature when the codes are held, as listed in
the following table (``make sweep-temperature``: bench blocks at tt, codes
found at one temperature and held at the other, transistor schematic, on the
driver before its code registers and pad inductor).

=========  ==============  ===========  ======================  ======================  ===========
Supply     Codes held      From, to     Impedance found (Ohm)   Impedance held (Ohm)    Ratio drift
=========  ==============  ===========  ======================  ======================  ===========
0.665 V    31 31 31 31     0, 105 °C    50.4 to 52.6            52.5 to 55.5            0.0000
0.665 V    35 34 35 34     105, 0 °C    50.1 to 52.7            47.3 to 49.9            +0.0003
0.735 V    30 30 30 30     0, 105 °C    50.2 to 52.4            52.6 to 54.9            -0.0006
0.735 V    33 32 33 32     105, 0 °C    50.3 to 52.8            47.6 to 50.3            +0.0006
=========  ==============  ===========  ======================  ======================  ===========

Held codes move the impedance by 2.0 to 2.9 Ohm over the 105 °C span, and the
level ratio by at most 0.0006. Codes held from 0 °C read up to 55.5 Ohm at
105 °C and 0.665 V, over the 55 Ohm limit, so the logic tracks the
impedance in mission mode (section 3.3).

3.1 Code registers and code steps
---------------------------------

Each group's six code bits pass a code register beside the driver, which
takes them on the fall of clk_word, half a period after the logic launches
them on its rise. The register's outputs are inverted and drive the trim
switches through two buffer stages scaled to each line's load, so that every
bit of a step switches within a few picoseconds of the others. The pull-up
codes enter the registers as they come, and the pull-down codes through one
inverter each. No capacitor holds the code lines: a data edge kicks an
enabled line by up to 0.15 V through the switch gates, and the line's buffer
pulls it back within about 15 ps. Each driver side now holds 942
transistors.

Bench codestep sends PRBS7 data at the FIR [0 15 -5]/20 through both driver
sides, the pad inductors, the pads and the channel, and steps the codes
across the carries 31 to 32 and back and 47 to 48 inside the record. Its
figures are listed in the following table (bench codestep in the clean-clone
CI run of ``bash .ci/run`` on commit 63ca9ec, transistor schematic).

==============================================  ========  ========  ========  ============
Figure                                          tt        ss        ff        Limit
==============================================  ========  ========  ========  ============
Bit errors from the step on                     0         0         0         0
Far-end eye height through the steps (mV)       79.3      65.4      94.0      15
Spread of the code lines' switching (ps)        8.7       11.0      7.5       a few
Near-end level excursion at the steps (mV)      9.8       11.0      9.2
Same, elsewhere in the record (mV)              5.7       7.4       5.9
CPU time in the CI run (s)                      411       374       411       180 (budget)
==============================================  ========  ========  ========  ============

3.2 Pad inductor and return loss at the passive crossings
---------------------------------------------------------

A series inductor of 0.5 nH sits between each driver node and its 200 fF pad
and ESD, with 1.885 Ohm in series for a Q of 10 at 6 GHz. The kit has no
inductor, so it is an ideal inductance whose value follows cap_scale and
whose resistance follows res_scale. Each network at code 32 is 48.1 Ohm a
side, so that network and inductor make 50 Ohm, and each replica carries the
inductor's resistance. The pad net carries 196 wire stubs, one for each
resistor end. Bench driver_calibrated finds the codes at each passive
crossing as bench blocks does, and reads the differential return loss from
0.1 to 6 GHz there. Resistors and capacitors are spread against the
transistors, 0.8 and 0.9 at ss, 1.2 and 1.1 at ff, and both ways at tt. Its
figures are listed in the following table (bench driver_calibrated in the
clean-clone CI run of ``bash .ci/run`` on commit 88f32e2, transistor
schematic, worst of the four levels).

=============================  =========  ===============  ================  ===============  ========
Corner, resistors, capacitors  Codes      Impedance (Ohm)  Return loss (dB)  Driver cap (fF)  CPU (s)
                                                           wires x1, x2      wires x1, x2
=============================  =========  ===============  ================  ===============  ========
tt, 0.8, 0.9                   23, 23     49.8 to 52.5     16.8, 15.0        163, 214         80, 81
tt, 1.2, 1.1                   41, 42     48.9 to 51.2     20.8, 18.3        164, 216         87, 77
ss, 0.8, 0.9                   32, 29     50.0 to 54.8     15.9, 14.3        165, 218         46, 43
ff, 1.2, 1.1                   36, 38     48.8 to 50.1     21.2, 18.6        167, 220         84, 76
=============================  =========  ===============  ================  ===============  ========

The return loss keeps at least 2.2 dB over the plan's 12 dB goal at every
crossing with doubled wires, against the specification's 10 dB. At ss with
fast passives the impedance reaches 54.8 Ohm at its worst level, where the
transistors' share of the network is largest (55.3 Ohm on commit 63ca9ec,
before the codes on the strong side of the step).

3.3 Impedance tracking
----------------------

When its register enables it, the logic runs a tracking pass at every
interval after a good start-up calibration. A pass switches the front end on,
repeats the comparator trim and both replica searches on the replica code
lines, and moves each driver code at most one step toward the code found, on
one clk_word edge. The LSB codes keep their offset from the MSB codes. A pass
never runs the self-test or the ratio trim, which drive the pads, and a
failed pass leaves the driver codes and sets its cause in the status
register. The interval's floor, 278 units of 1024 clk_word cycles, keeps
tracking under 0.01 pJ/bit.

Bench blocks also takes the leg tables at the corner's other temperature end,
both ends at tt. The model interpolates them in temperature, calibrates at
one end on the logic, and ramps to the other end in 5 ms (21 °C a
millisecond, 13 passes at the floor) while PRBS15 runs through the checker.
The same ramp with the codes held gives the impedance without tracking, and
the transistors are measured at the corner's own temperature at the codes
that tracking reached from the other end. The figures are listed in the
following table (bench blocks in the clean-clone CI run of ``bash .ci/run``
on commit 88f32e2; ramp figures from the model on the transistor tables,
worst of both directions, every level and both sides).

============================================  ==============  ==============  ==============  ==========
Figure                                        tt              ss              ff              Limit
============================================  ==============  ==============  ==============  ==========
Ramp with tracking on (Ohm)                   48.3 to 52.3    48.9 to 54.0    48.0 to 50.7    45 to 55
Ramp with tracking off (Ohm)                  46.9 to 54.8    45.8 to 57.4    46.5 to 52.0
Checker errors over both ramps                0               0               0               0
Codes reached, from 0 °C and from 105 °C      35 35, 32 33    53 50, 46 45    22 23, 20 21
Transistors at the codes reached (Ohm)        49.0 to 52.0    49.2 to 53.5    48.4 to 50.0    45 to 55
============================================  ==============  ==============  ==============  ==========

Tracking keeps the impedance inside 45 to 55 Ohm at every corner, where the
held codes leave it at ss. The searches take the first code past the flip,
so a side starts up to one step below its target, and one step of tracking
lag at levels 1 and 2, which read up to 11 % above the tables at ss, leaves
the ramp from 0 °C at ss at 54.04 Ohm (55.10 Ohm on commit 63ca9ec with the
code below the flip). The codes reached lie within one step of those that
start-up calibration finds at that end.

4. Channel and bench
====================

The channel is the project's own model of a host-side route: a 45 Ohm package
route of 20 mm, a via (0.2 nH, 0.25 pF, 0.2 nH) and a 50 Ohm board route of
50 mm. Each route is an RLGC ladder with skin branches in series and
dielectric branches in shunt. The channel does not change with the corner. Its
figures are listed in the following table (benches/channel_check.sh, the ctest
channel_pulse_vs_s21).

=================================================  ============
Figure                                             Value
=================================================  ============
Differential insertion loss at 6 GHz               8.00 dB
Pulse response against an inverse FFT of S21       0.52 % of peak
Pulse peak for a 1 V differential UI pulse         293 mV
=================================================  ============

The bench parts of the lane are listed in the following table. None of them
scales with the corner.

=================================  =============================================
Part                               Value
=================================  =============================================
Pad and ESD capacitance            200 fF a side at each end
Receiver                           50 Ohm a side to a center tap held by 10 pF
Clock and data sources             100 Ohm and a kit BUFx4 cell on a bench supply
Static codes and selects           DC levels through 1 kOhm
=================================  =============================================

5. Calibration
==============

The calibration front end holds two merged replicas of one side, a VDD/2
ladder decoupled by 0.5 pF, the sense switch and a StrongARM comparator with a
7-bit offset trim (an R-2R ladder on a second input pair, about 1.2 mV a code
near mid-code and ±95 mV over the range). The logic's sequencer trims the
comparator, tests it on the pads, searches the pull-up and pull-down codes on
the replicas and trims the LSB codes in the ratio-trim state, as section 1.3
of doc/interfaces.rst states. The front end bench's figures are listed in the
following table (bench frontend in the clean-clone CI run of ``bash .ci/run``
on commit 63ca9ec, one run a corner).

========================================  =======  =======  =======  ==========
Figure                                    tt       ss       ff       Limit
========================================  =======  =======  =======  ==========
Offset at trim 64 (mV)                    0.08     0.11     0.08
Trim step, codes 48 to 80 (mV)            1.16     1.12     1.26
Offset left after trim (mV)               0.08     0.11     0.08     ±1
Wrong decisions at ±1 mV, of 8            0        0        0        0
Kickback on the ladder tap (mV)           0.21     0.17     0.28     0.5
Node A within one code of its flip        yes      yes      yes      yes
Node B within one code of its flip        yes      yes      yes      yes
Node-A flip moved by data (mV)            0.19     0.06     0.19     1
Supply ripple, VDD to VSS (mV p-p)        5.4      2.8      12.8
CPU time (s)                              506      557      453
========================================  =======  =======  =======  ==========

The offset left after trim can reach one trim step (1.06 to 1.41 mV near
mid-code at ff), because the search stops on the code below the flip. The
figures above are met only because the offset at code 64 lies near zero.

The replicas sit on code lines of their own, which the logic searches apart
from the driver's codes. The shared-supply case puts both driver sides,
toggling a 24-UI pattern at the FIR [-3 14 -3]/20, and the front end on one
supply network: four VDD and four VSS pins of 1 nH and 100 mOhm each, and
200 pF of on-die decoupling with 100 mOhm in series, a bench part. The 50 Ohm
reference returns to VSS through a pin of its own. The node-A flip point is
searched in both input polarities with data quiet and with data running, the
strobe at the two phases where node A strays furthest from the tap, and the
row holds the larger shift within the comparator's residual offset of 1 mV.
The searches run against the driver's recorded pin currents and pad voltages,
averaged over 20 ps, which reproduce the drive deck's VDD to VSS within 0.7 %
but lose ground spikes narrower than 20 ps, as signoff/pending states.

The logic and its bench close the loops around the link model with the
transistor tables and far-end pulses that bench blocks wrote at tt, ss and ff
(tests/cases/model/transistor, collected by its own script from the runs that
its first lines name; ``signoff sim signoff/lufrel.toml logic``). Its 46 cases pass: nominal calibration at each
corner, comparator offsets up to ±64 mV, a comparator stuck at either level,
with swapped or equal outputs, the reference open and shorted, and PRBS7 to
PRBS15 and back with the checker and an independent serial check, and the
tracking cases: a comparator that falls silent in a pass, a pass that ends at
a rail, tracking enabled before a calibration, a moving target that the
driver codes follow one step a pass, no trial code on the driver, and a
temperature ramp both ways on the tt tables at 0 and 105 °C. The whole
sequence takes 4,648 clk_word cycles (6.2 us, model). At ±64 mV the final
codes at ss and ff lie up to 3 codes from the offset-free codes, although each
search lies within one code of its own null, and the bench lists these cases.

6. Lane
=======

The lane bench first runs the steps of bench blocks in a folder of its own:
the conductance tables, the comparator entries, the logic on the link model,
the driver at the codes found and the isolated-symbol run that gives the
far-end pulses, and a four-cycle serializer run that gives the model the
timing of every tap stream, with no temperature ramp and no other data mode. The link model then chooses the FIR and its
sampling phase on its own far-end eye over a whole PRBS15 period, because the
lane's record does not exercise the channel's 100 UI memory. The lane sends 168 PRBS7 symbols (start state 127) through
every block, the pads, the channel and the receiver, at the codes, tap
selects and FIR found, with the calibration front end in the deck and switched
off. It compares at least 140 symbols after 12 symbols of settling, starts
from a settled operating point and integrates with trapezoidal steps of at
most 2 ps. The eye is read at the far-end receiver input with 64 phases a UI.
Eye height is the smallest of the three eyes at the phase where that smallest
is largest. Eye width is the smallest run of phases around that phase over
which each eye's slicer threshold, held midway between its two level means,
stays inside the eye. The model reads its eye on the same symbols, record,
latency and sampling phase. Energy is taken from the IP supply alone, clock
buffers and the front end's leakage included.

The lane figures are listed in the following table (bench lane in the
clean-clone CI run of ``bash .ci/run`` on commit 88f32e2, one run a corner at
each wire scale). Figures come from the transistor schematic unless they say
model. The model's eye over a PRBS15 period is the one on which it chose the
FIR, beside its eye on the lane's own record.

=====================================  ============  ============  ============  ================
Figure                                 tt            ss            ff            Limit
=====================================  ============  ============  ============  ================
Codes found (model)                    32 33 32 33   53 50 53 50   20 21 20 21
FIR chosen (model), twentieths         [0 15 -5]     [0 15 -5]     [0 15 -5]
Bit errors                             0             0             0             0
Bits checked                           310           308           310           at least 254
Eye height (mV)                        65.2          59.1          69.1          at least 15
Eye width (UI)                         0.52          0.48          0.52          at least 0.30
Eye height (model, mV)                 63.5          60.8          67.7
PRBS15 eye height (model, mV)          47.5          44.0          51.6          at least 15
PRBS15 eye width (model, UI)           0.36          0.36          0.36          at least 0.30
Model against the lane (%)             2.7           2.9           2.1           at most 20
IBIS-AMI against the lane (%)          2.8           0.9           2.9           at most 20
Same, at the lane's phase (%)          4.2           2.2           4.3
Energy (pJ/bit)                        0.241         0.216         0.277         at most 0.6 (tt)
Eye height, wire loads doubled (mV)    64.5          57.4          68.6          at least 15
Model against the lane, doubled (%)    3.9           3.7           2.7           at most 20
IBIS-AMI against lane, doubled (%)     1.7           4.0           2.2           at most 20
CPU time of the lane deck (s)          1191          1170          1241          900 (budget)
CPU time of the block steps (s)        577           568           593           1500 with the deck
=====================================  ============  ============  ============  ================

The eye on the lane's record meets the plan's target of 30 mV and 0.40 UI at
every corner. The FIR chosen on the record alone, [0 16 -4]/20 at tt, read
0.25 UI over a PRBS15 period, so the model now chooses on that period. The
model reads the eye within 2.7 % of the lane at wire scale 1 and within
3.7 % at wire scale 2. The code registers grew each driver side from 590 to
942 transistors, and the lane deck's CPU time grew with them. The CPU times
move with the load that other benches put on the machine, and eight benches
ran at once there. The far-end eyes of the CI run are drawn in
doc/plots/lane_eye_tt.png, lane_eye_ss.png and lane_eye_ff.png
(``benches/plot_eye.sh`` on each run).

The error rate is a statistical estimate on the link model, not a count of
errors. Each far-end sample carries 1 mV rms Gaussian noise, and its tail
beyond each neighbouring slicer threshold is averaged over a 1 ps rms Gaussian
timing offset of that symbol's sampling instant, on the wave interpolated
between samples. The wave covers one whole PRBS15 period sent repeatedly, so
each symbol sees the intersymbol interference of the full period, and each tap
stream's edges carry the window, tap, P-to-N and rise-to-fall offsets that a
four-cycle serializer run measures at that corner. The slicer thresholds lie
midway between the level means at the sampling phase chosen on the same eye,
and Gray mapping counts each slip to a neighbouring level as one bit error of
the two a symbol carries. Bench blocks printed 10^-18.6, 10^-19.9 and
10^-18.5 at tt, ss and ff in the CI run on commit 63ca9ec, against the stretch
target of 10^-12. The bathtub at tt is drawn in doc/plots/bathtub_tt.png from
that run's bench blocks at tt (``benches/plot_bathtub.sh``). It is 0.19 UI
wide in phase and 24.5 mV wide in slicer offset at 10^-12, and its lowest
point lies about 0.06 UI after the sampling phase that the model chose for
the largest eye height.

7. Doubled wire loads
=====================

Nothing analog is drawn on this kit, so every local wire load is doubled
(wire_scale 2) as the layout step. Return loss, eye height and driver
capacitance at both wire scales are listed in the following table (clean-clone
CI run of ``bash .ci/run`` on commit 88f32e2, transistor schematic, codes
from the logic on the model). Return loss comes from rows return_loss (bench
blocks) and return_loss_double_wires (bench lane's block steps), eye height
from rows eye_height and eye_height_double_wires (bench lane), and driver
capacitance from bench driver_calibrated at the passive crossings of section
3.2 (tt both ways).

====================================  ==============  ==============  ==============  ============
Figure, wire_scale 1 and 2            tt              ss              ff              Limit
====================================  ==============  ==============  ==============  ============
Return loss (dB)                      18.40, 16.28    19.36, 17.41    17.45, 15.42    10
Far-end eye height (mV)               65.2, 64.5      59.1, 57.4      69.1, 68.6      15
Driver capacitance at a pad (fF)      163 to 164,     165, 218        167, 220        80 (budget)
                                      214 to 216
====================================  ==============  ==============  ==============  ============

Doubled wires take 1.95 to 2.12 dB of return loss and leave at least 15.42 dB
at the corners and 14.28 dB at the passive crossings (ss with fast passives,
section 3.2). They take 0.6 to 1.7 mV of eye height and add 51 to 53 fF of
driver capacitance at a pad.

The rows of the next table were measured once by ``make sweep-wires``
(benches serializer, driver, frontend and blocks at each corner and wire
scale, with six lane runs, transistor schematic) on commit e86bc3b, before the
series pad inductor, the pad net's wire load and the code registers. They do
not describe the part now, and the sweep has not been run since.

====================================  =============  =============  =============  ============
Figure, wire_scale 1 and 2            tt             ss             ff             Limit
====================================  =============  =============  =============  ============
Far-end eye width (UI)                0.44, 0.44     0.45, 0.45     0.42, 0.42     0.30
Tap error                             0.010, 0.012   0.011, 0.013   0.010, 0.011   0.03
Window crossing spread (ps)           1.80, 1.83     3.83, 4.75     2.16, 2.04     2 (budget)
Tap skew (ps)                         0.79, 0.87     1.95, 2.77     0.96, 0.98     2 (budget)
Segment skew (ps)                     1.65, 3.07     1.75, 4.57     2.01, 2.07     2 (budget)
Slowest 4:1 edge (ps)                 14.4, 15.0     19.3, 20.0     12.7, 13.0     25 (budget)
====================================  =============  =============  =============  ============

On that design the codes found, the impedance at the four levels, the level
ratio and the front end's figures did not move with the wire loads, and the
segment skew more than doubled at tt and ss.

8. IBIS and AMI views
=====================

The IBIS file views/lufrel.ibs is generated from the transistor schematic by
``make views``, which runs bench views at tt, ss and ff at each corner's codes
(views/ibis/codes.txt) and has lufrel-ibis write typ, min and max from them.
Kit buffer cells stand in for the serializer, and every segment takes the main
stream. The driver has no high-impedance state, so the V-I tables hold each
side's whole pin current from -VDD to 2 VDD and no clamp table is given.
Each pin is the driver node. C_comp is the driver's own capacitance there,
its min and max columns the smallest and largest of the three corners, and
the pad inductor, the 200 fF pad and the package route stay in the channel
model. The view's figures are listed in the following table (bench views in
the clean-clone CI run of ``bash .ci/run`` on commit 63ca9ec, at the codes and
on the tables that ``make views`` wrote, transistor schematic).

========================================  ============  ============  ============
Figure                                    typ (tt)      min (ss)      max (ff)
========================================  ============  ============  ============
Codes (pull-up and pull-down, MSB, LSB)   31 31 31 31   52 48 52 48   19 19 19 19
C_comp at the corner (fF)                 156.9         165.2         161.8
Impedance, pull-up and pull-down (Ohm)    51.3, 50.9    52.5, 52.1    49.7, 50.6
Rise and fall, 20 to 80 % (ps)            9.1, 9.8      10.4, 11.4    8.7, 9.5
CPU time of the bench (s)                 95            80            102
========================================  ============  ============  ============

Bench views runs again in sign-off at each corner and holds the committed
waveforms to its rerun (row ibis_waveform_agreement). pyibis-ami 10.0.0 loads
the file with no warning in the unit tests. Its parser takes the executable's
platform only as one compiler field and a bit count, so the file names the
library under ``Linux_gcc_64``.

The Tx AMI library (liblufrel_tx_ami.so with views/lufrel_tx.ami) carries the
FIR that the link model chose at each corner, the specification's setting and
any custom setting, each group's cursors in twentieths of its swing, and the
MSB-to-LSB ratio of the static levels after the ratio trim. GetWave slices each
PAM4 symbol into its MSB and LSB bits and drives the two groups with their own
cursors and shares, which is exact. AMI_Init returns one linear impulse
response, which is exact only when both groups share their cursors and the
ratio is 2, so it applies the swing-weighted mean of the two groups' cursors.
Both AMI rows are computed from the view kit alone, as section 8.2 describes.

8.1 View kit
------------

``make kit`` writes build/kit, the folder that a board team takes whole. It
holds lufrel.ibs, lufrel_tx.ami and liblufrel_tx_ami.so under the names that
the .ibs gives them, lufrel_package.s4p and README.txt. The four-port file
runs from each pin's driver node to its package pin, through the pad
inductor (0.5 nH with 1.885 Ohm in series), the 200 fF pad and ESD and the
package route of the channel model, from DC to 40 GHz in steps of 10 MHz.
It is computed by chain matrices from the element values in
views/ibis/package.txt and agrees with an ngspice AC run of the same
subcircuits to 1e-5 (ctest views.kit.package_netlists). README.txt says what
each file is, names the runs behind the .ibs and the .ami, and tells how to
connect the pins, the package file and the board's route.

The library links the host's C++ runtime and exports only AMI_Init,
AMI_GetWave and AMI_Close. Its newest needs are glibc 2.14, GLIBCXX 3.4.21,
CXXABI 1.3.9 and GCC 3.0, and ctest ami.library_symbols fails it on any need
above glibc 2.28 or GLIBCXX 3.4.25. The .ami states its modulation (PAM4)
and carries the transmitter's jitter at each corner as Tx_DCD, half the
serializer's mean offset of rising against falling data edges, and Tx_Dj,
half the spread of its four windows' offsets, which its generator takes from
the bench serializer runs committed in views/ami. Tx_Rj is the link model's
assumed 1 ps rms and was not measured. pyibis-ami 10.0.0 parses the kit's
.ibs and .ami with no warning and runs AMI_Init from its library in ctest
views.kit.pyibisami. The chosen FIR at each corner is written by the same
generator from the bench blocks records in views/ami (blocks_tt.txt,
blocks_ss.txt and blocks_ff.txt), each of which names its run, and so is the
MSB-to-LSB ratio of each corner, from the four static levels of that run
(2.0197, 2.0338 and 2.0118 at tt, ss and ff, from runs on commits before the
codes on the strong side of the step). ``make ami-file`` writes views/lufrel_tx.ami again from the
records, and ctest ami.parameter_file fails when the committed file differs.

8.2 IBIS-AMI checks from the kit
--------------------------------

Both AMI rows read only the kit's files, the board route of
benches/channel.sp (subcircuit board_route, the via and 50 mm of board) and
the bench's receiver, as a board team would. Each bench builds its own kit
folder by the recipe of ``make kit`` (views/kit/assemble.sh) and runs
views/ami/tools/kit_flow.sh on it. Each pin's edge source is solved from its
two V-t tables of the corner's column as an open-circuit voltage behind a
resistance, with C_comp at the driver node. An ngspice AC run of the board
route with the receiver (200 fF pads, 50 Ohm from each pin to the centre tap
and 10 pF there) gives the load at the package pins on the grid of
lufrel_package.s4p. lufrel-ami-kit solves the driver and pin nodes of both
pins through the four-port file at each frequency, and the inverse transform
of the band up to 40 GHz gives the far-end step and its derivative, the
channel's impulse response. pyibis-ami 10.0.0 then opens the library that the
.ibs names through its own loader (pyibisami.ami.model.AMIModel) with the
.ami's parameters for the corner, and runs AMI_Init on that response and
AMI_GetWave on the stimuli. Python is used for that step alone
(views/ami/tools/kit_ami.py).

Row ami_pulse (bench blocks) first aligns the kit's pulse with no FIR on the
link model's far-end pulse with every segment on the main cursor, both
groups summed, by least squares to 1/32 of a sample. At that one shift the
library's pulse on the kit's channel, from AMI_Init and from AMI_GetWave on
one level-3 symbol, is compared with the link model's pulse at the .ami's FIR
for the corner, and the figure is the largest difference over 114 UI in
percent of the link model's peak. A library that scales or moves its output
therefore shows in full. Row ami_agreement (bench lane) sends the lane's own
symbols through AMI_GetWave and the kit's channel, aligns the prediction on
its own and reads its eye at its own best phase with the lane's eye
definition. The figure at the lane's sampling phase is printed beside it
(ami_eye_error_lane_phase_pct).

The figures at tt are listed in the following table (bench lane in ``signoff
sim`` on commit 8e44c00 at wire scales 1 and 2, with its own block steps,
model pulses and transistor schematic lane).

=================================================  ==============  ==============  ============
Figure                                             wire scale 1    wire scale 2    Limit
=================================================  ==============  ==============  ============
Kit source resistance, P and N (Ohm)               48.86, 48.88    48.86, 48.88
Kit far-end swing (mV)                             681.1           681.1
Kit pulse with no FIR against the model (%)        1.61            1.42
AMI pulse at [0 15 -5]/20 against the model (%)    1.49            1.20            at most 5
IBIS-AMI eye height, own phase (mV)                62.60           62.60
Lane eye height (mV)                               64.07           63.12
IBIS-AMI against the lane, own phase (%)           2.29            0.83            at most 20
IBIS-AMI against the lane, lane's phase (%)        3.71            4.20
pyibis-ami warnings                                0               0
CPU time of the kit's flow, pulse and eye (s)      2.5, 2.2        3.1, 3.0
=================================================  ==============  ==============  ============

The flow run alone on the tt pulses of bench blocks in ``signoff sim`` (commit
21af414 with the flow added) reads the same 1.49 %, and that bench run read
1.52 % with the .ami's earlier typed FIR of [0 16 -4]/20. On the lane's
channel the kit's far-end step agrees within 6.3 mV of its 681 mV swing, at
the edge, with an ngspice transient of the same IBIS sources, pad inductor,
pads, channel and receiver (a check run once at tt, not in CI). The ctest
cases views.kit.channel, views.kit.tool and views.kit.flow hold the flow's
steps to known answers and fail it on a kit with a file missing or garbled.

9. Logic implementation
=======================

flow/run.sh takes the logic through the stock OpenROAD flow of the kit to a
routed block, with the slow and fast Liberty corners, a derate of 5 % early
and late and the constraints of flow/lufrel_logic.sdc. The sixteen lines must
arrive 40 ps to 500 ps after the clk_half rise, and the comparator outputs
enter only through the synchroniser, on a false path. Bench flow reads every
kind of violation, the derate as the timer wrote the constraints back and the
worst setup and hold slack at each corner with that corner alone loaded. Its
figures are listed in the following table (bench flow in the clean-clone CI
run of ``bash .ci/run`` on commit 88f32e2, the flow's placed and routed layout
with the kit's Liberty timing; the line arrivals come from ``signoff sim
signoff/lufrel.toml flow`` on commit 49c24ab).

====================================  =============  =============  ==========
Figure                                slow           fast           Limit
====================================  =============  =============  ==========
Violations of every kind              0                             0
Derate, early and late (%)            5                             at least 5
Clock skew, clk_word to clk_half      20 ps                         stated
Worst setup slack (ns)                0.043          0.237          at least 0
Worst hold slack (ns)                 0.036          0.023          at least 0
Line arrival after clk_half (ps)      163 latest     74 earliest    40 to 500
====================================  =============  =============  ==========

The flow runs on the cores that sign-off gives the bench, one in sign-off.
clk_word and clk_half leave the clock source on separate pins, each through
its own output stage, and the source is taken to hold them within 20 ps of
each other; the constraints set that skew as clock uncertainty between the
two clocks, both ways, for setup and hold. No divider netlist is drawn, so
the 20 ps is a stated figure and not a measured one. Bench flow counts every
kind of violation in route_violations: the router's, antenna violations, max
slew, capacitance and fanout violations at both corners (with a fanout limit
of 32 loads, since the kit's Liberty sets none) and unconstrained endpoints.
The flow stops at its floorplan when the constraints, as the timer wrote them
back, carry less than the 5 % derate, and bench flow then prints the derate
alone.

The flow's corners are the kit's Liberty corners, 0.63 V at 100 °C and 0.77 V
at 25 °C, which lie outside the specification's supply and temperature. The
driver's code lines are timed to the clk_word fall, where the code registers
take them. The flow took 2,044 CPU s and 2,054 s of wall time on its one core
in the CI run on commit 88f32e2, against the plan's 10 CPU minutes, and
2,550 CPU s on eight threads on commit 63ca9ec. The routed block is drawn in
doc/plots/flow_routed.png.

9.1 Reset test and data modes
-----------------------------

The reset test runs the logic in Icarus on the RTL and on the Yosys gate
netlist with Yosys's simulation cells, where a flop with no reset shows as
unknown. After each reset release it counts unknown outputs over 110 outputs
and 15,227 samples and requires the sequence to end, done or in error,
within 5,000 clk_word cycles; a whole start-up sequence with a decision at
every strobe takes 4,648. In the clean-clone CI run on commit 88f32e2 both
netlists showed no unknown output and ended their sequence after 1,480
cycles, in error, as the bench's random comparator makes it. The planted
fault sequencer_phase_reset, which removes the phase register's reset, showed
15,438 unknowns on the gate netlist in signoff sim on commit 9def8b2 with the
patch applied.

The control register's bits 3 to 5 set the data mode (doc/interfaces.rst,
section 1.6), with nothing changed in the transistors. The logic bench checks
each mode against a generator and a decoder of its own, with mode changes
both ways and a start written together with a mode, and finds that the
self-test's and trim's constant levels stay unprecoded. The model chooses
the FIR for each mode on that mode's own PRBS15 period, with a two-level eye
and error rate in NRZ. Its figures are listed in the following table (bench
blocks in the clean-clone CI run of ``bash .ci/run`` on commit 88f32e2,
model on the transistor pulses and serializer timing).

=========================================  ==============  ==============  ==============  =============
Figure over a PRBS15 period                tt              ss              ff              Limit
=========================================  ==============  ==============  ==============  =============
Gray-mapped PAM4, FIR                      [0 15 -5]/20    [0 15 -5]/20    [0 15 -5]/20
Gray-mapped PAM4, eye                      47.5 mV, 0.36   44.0 mV, 0.36   51.6 mV, 0.36   15 mV, 0.30
Precoded PAM4, FIR                         [0 15 -5]/20    [0 15 -5]/20    [0 15 -5]/20
Precoded PAM4, eye                         46.5 mV, 0.33   44.2 mV, 0.39   50.1 mV, 0.33   15 mV, 0.30
NRZ at 12 Gb/s, FIR                        [0 16 -4]/20    [0 16 -4]/20    [0 16 -4]/20
NRZ at 12 Gb/s, eye                        237 mV, 0.84    226 mV, 0.84    251 mV, 0.84    15 mV, 0.30
=========================================  ==============  ==============  ==============  =============

Eye widths are in UI. The precoded eyes at tt and ff, 0.33 UI, are the
narrowest of the three modes' eyes.

``make lane-nrz`` runs the transistor lane at tt in NRZ mode, on the FIR that
the model chose for NRZ, and writes its record to doc/lane_nrz.txt. Its one
run, on commit 8e6cd72 (transistor schematic, 2,004 CPU s on one core),
gave the figures in the following table.

=========================================  ==============  =============
Figure of the NRZ lane at tt               Value           Limit
=========================================  ==============  =============
FIR                                        [0 16 -4]/20
Far-end eye height (mV)                    257.2           15
Far-end eye width (UI)                     0.91            0.30
Bit errors                                 0 of 155
Energy at 12 Gb/s (pJ/bit)                 0.41
=========================================  ==============  =============

10. Mismatch
============

Bench mismatch draws a threshold shift of 15 mV sigma on every device of the
transistor schematic for each of 10 fixed seeds at tt. Each device takes its
shift from a hash of the seed and its place in the part (the lane top and the
front end), computed in the netlist's own expressions, so every deck of a seed
sees the same part: the comparator, the conductance tables, the driver levels
and trim state at the codes found, and a four-cycle serializer record. The
seeds run one after another on the one core that sign-off gives the bench. The
logic searches on the link model, and the model gives the far-end eye on the
tt pulses with that seed's window, tap, P-to-N and rise-to-fall timing. The
bench starts with a check that the lane deck and a deck of the separate blocks
draw the same value on every device that both hold at one seed, and other
values at the next. The figures over the seeds are listed in the following
table (bench mismatch in the clean-clone CI run of ``bash .ci/run`` on commit
88f32e2, transistor schematic, eye from the model).

========================================  ==============  ==========
Figure, worst over the seeds              10 seeds        Limit
========================================  ==============  ==========
Threshold sigma drawn (mV)                15.0            15
Level ratio after trim                    0.964           0.95
Output impedance (Ohm)                    48.2 to 52.1    45 to 55
Far-end eye width (model, UI)             0.47            0.30
Far-end eye height (model, mV)            57.7
Tap skew (ps)                             5.80            4 (budget)
P-to-N skew (ps)                          2.39            4 (budget)
CPU time a seed (s)                       at most 235     90 (budget)
CPU time of the bench (s)                 1905
========================================  ==============  ==========

``make sweep-mismatch`` ran the same bench on 50 seeds at tt on commit
21af414, four one-core runs at once in 3,631 s of wall time. Its record is
doc/sweep_mismatch.txt. Seeds 15, 30 and 39 stopped, because gmin stepping in
the leg tables deck met a singular matrix, which the bench counts as a fault.
The worst figures over the 47 seeds that finished are listed in the following
table (transistor schematic, eye from the model).

========================================  ==============  ==========
Figure, worst over the seeds              47 seeds        Limit
========================================  ==============  ==========
Level ratio after trim                    0.965           0.95
Output impedance (Ohm)                    49.5 to 54.0    45 to 55
Far-end eye width (model, UI)             0.44            0.30
Far-end eye height (model, mV)            54.3
Tap skew (ps)                             5.80            4 (budget)
P-to-N skew (ps)                          2.39            4 (budget)
CPU time a seed (s)                       197 to 299      90 (budget)
========================================  ==============  ==========

The tables deck now gives every node 1 GOhm to ground, as the other decks
do. With it, seeds 15, 30 and 39 finished in a run of bench mismatch on those
three seeds alone (level ratio 0.965 at worst, impedance 49.6 to 53.4 Ohm, eye
width 0.45 UI at worst). The whole sweep was not rerun after that change. The
tap skew exceeds the plan's 4 ps on 26 of the 47 seeds, and stands in
signoff/pending.

11. Specification rows
======================

Every row of the sign-off is listed in the following table, with its wire
scale, its value at each corner, its source and its status in the run that the
table's first line names. The table is written by ``make datasheet-rows`` from
the table that the sign-off leaves.

.. include:: datasheet_rows.rst

12. Plots
=========

The plots in doc/plots are drawn by ``make plots`` and ``make flow``. They are
the channel's loss and pulse (channel_loss.png, channel_pulse.png), the
far-end eye at each corner from the last whole sign-off (lane_eye_tt.png,
lane_eye_ss.png, lane_eye_ff.png), the model's bathtub at tt (bathtub_tt.png),
the model's training trace at tt, the codes and the comparator trim against
time from reset (training_tt.png), and the routed logic (flow_routed.png).

13. Open items
==============

Every row of the specification that is not met, and every part that is not
built yet, stands in signoff/pending with its reason and its best figure.
