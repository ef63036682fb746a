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
groups sums the three taps at each pad. All figures in this datasheet come
from the transistor schematic in ngspice with estimated wire loads and
junction areas. No layout is drawn. The calibration loops, the link model and
the IBIS-AMI views are not built yet, so every trim code is held at 32, the
nominal code, and the FFE at [3 14 3] twentieths in both groups.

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
serializer pins.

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
cycles and at the late end on odd cycles. Its figures are listed in the
following table (bench serializer, one run a corner).

=====================================  =======  =======  =======  ==========
Figure                                 tt       ss       ff       Budget
=====================================  =======  =======  =======  ==========
Smallest margin before a window (UI)   1.70     1.56     1.78     0.5
Smallest margin after a window (UI)    1.22     1.29     1.18     0.5
Slowest mux4 edge, 20-80 % (ps)        10.0     14.1     8.4      25
Tap skew (ps)                          1.9      4.1      1.6      2
Symbols out of order                   0        0        0        0
Symbols checked                        540      540      540
CPU time (s)                           169      179      170      240
=====================================  =======  =======  =======  ==========

The serializer holds 572 transistors: 8 latch_mux2 (22 each), 28 retime_latch
(6 each), 6 mux4 (34 each) and 6 clock_buffer (4 each). Its latches are
dynamic, because no latch holds for more than 333 ps.

3. Driver
=========

Each side has 14 segments, 7 in the MSB group and 7 in the LSB group, sized 1,
1, 2, 2, 4, 4 and 6 twentieths of their group. The MSB group has twice the
conductance of the LSB group (75 Ohm and 150 Ohm a side at the nominal code).
A segment is a static 3:1 tap select, a two-stage predriver and a split output
stage whose pull-up and pull-down each drive their own resistor network. Each
network is a base resistor of 0.60 of the nominal conductance and six binary
trim legs of 1.25 % a step, each behind a static switch.

The segment assignment for the FFE setting [-0.15 0.70 -0.15] is given in the
following table. Both groups use the same assignment.

=======  ==========  =======================  ==================
Segment  Size        Tap                      Select (sel0 sel1)
=======  ==========  =======================  ==================
0        1/20        pre-cursor (inverted)    1 0
1        1/20        post-cursor (inverted)   0 1
2        2/20        pre-cursor (inverted)    1 0
3        2/20        post-cursor (inverted)   0 1
4, 5, 6  4, 4, 6/20  main                     0 0
=======  ==========  =======================  ==================

Trim codes are active high with bit 0 first. The driver side inverts the
pull-up codes once for its seven segments, because the pull-up switches are
pmos.

The driver bench measures one P and one N side into 50 Ohm a side, with the
200 fF pads, at code 32. Its figures are listed in the following table (bench
driver, one run a corner).

=====================================  ===============  ===============  ===============
Figure                                 tt               ss               ff
=====================================  ===============  ===============  ===============
Swing into 100 Ohm, FFE off (Vppd)     0.710            0.597            0.829
Level ratio                            0.992            0.991            0.992
Output impedance a side (Ohm)          48.9 to 51.1     60.8 to 67.1     38.6 to 40.1
Taps (pre, main, post)                 -0.151, 0.706,   -0.152, 0.708,   -0.151, 0.705,
                                       -0.142           -0.140           -0.144
Driver capacitance at a pad (fF)       118              118              122
Segment skew (ps)                      1.2              3.7              1.5
CPU time (s)                           87               96               91
=====================================  ===============  ===============  ===============

The impedance at ss and ff is off because the code stays at 32. Scratch runs
of the same bench gave 49.8 to 56.1 Ohm at ss with code 55 and 48.3 to 49.2
Ohm at ff with code 14. The driver capacitance misses its 80 fF budget. Each
driver side holds 584 transistors.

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

5. Lane
=======

The lane bench sends 168 PRBS7 symbols (start state 127) through every block,
the pads, the channel and the receiver, and compares at least 140 symbols
after 12 symbols of settling. It starts from a settled operating point and
integrates with trapezoidal steps of at most 2 ps. The eye is read at the
far-end receiver input with 64 phases a UI. Eye height is the smallest of the
three eyes at the phase where that smallest is largest, and eye width the
smallest run of open phases. Energy is taken from the IP supply alone, clock
buffers included.

The lane figures are listed in the following table (bench lane, one run a
corner, signoff sim).

=====================================  ========  ========  ========  ================
Figure                                 tt        ss        ff        Limit
=====================================  ========  ========  ========  ================
Bit errors                             0         0         0         0
Bits checked                           308       308       310       at least 254
Eye height (mV)                        23.9      7.4       31.1      at least 15
Eye width (UI)                         0.31      0.19      0.36      at least 0.30
Energy (pJ/bit)                        0.235     0.180     0.315     at most 0.6 (tt)
Eye height, wire loads doubled (mV)    22.9      closed    29.4      at least 15
Bit errors, wire loads doubled         0         8         0
CPU time (s)                           1043      1026      1077      900 (budget)
=====================================  ========  ========  ========  ================

The CPU times above come from runs made while other benches shared the
machine, and CPU time moves with that load. Two clean-clone CI runs of the
same lanes took 965 s and 1380 s at tt, 943 s and 1342 s at ss, and 983 s and
1433 s at ff, with the same figures.

At ss the driver stays at code 32, which is 61 to 67 Ohm a side there, and the
eye misses its rows. The lane has not yet been run at ss with the code that
calibration would find. The 1,740 transistors of the lane cost more
CPU time than the plan's 1,450 would. The far-end eye at tt is drawn in
doc/plots/lane_eye_tt.png.

6. Open items
=============

Every row of the specification that is not met, and every part that is not
built yet, stands in signoff/pending with its reason and its best figure.
