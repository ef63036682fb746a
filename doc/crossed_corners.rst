.. ============================================================================
.. crossed_corners.rst
.. Shortest benches at the crossed corners
.. ============================================================================

======================
Lufrel crossed corners
======================

1. Crossings
============

The locked corner ss pairs slow transistors with a low supply, heat and high
passives, and ff pairs fast transistors with a high supply, cold and low
passives. The specification's ranges (0.70 V ±5 %, 0 to 105 °C, resistors
±20 %, capacitors ±10 %) also allow the crossings listed in the following
table. Each is a locked corner with some of its settings changed, and every
setting not named stays at the corner's value.

======================  =======  ====================================  ===============================
Crossing                Process  Settings changed                      Case
======================  =======  ====================================  ===============================
ss_cold                 ss       temp 0 °C                             slow and cold, 0.665 V
ff_hot_low              ff       temp 105 °C, vdd 0.665 V              fast and hot at low supply
ss_fast_passives        ss       res_scale 0.8, cap_scale 0.9          passives against the transistors
ff_slow_passives        ff       res_scale 1.2, cap_scale 1.1          passives against the transistors
======================  =======  ====================================  ===============================

Each block's shortest bench runs once at each crossing, outside CI, with
``make crossed``. The target runs ``signoff sim signoff/lufrel.toml BENCH
--corner CORNER --at NAME=VALUE ...`` for the benches serializer, driver,
blocks and frontend in that order, one run at a time, and keeps each run's
print in ``build/crossed/BENCH_CROSSING.log``. The lane is not run. Each log
ends with the header that signoff wrote for the run and with the temperature
that ngspice reports for its analysis, which show that the setting reached
the deck. All figures below come from the transistor schematic in ngspice.
CPU times are those that each bench prints for its ngspice runs, and the
sixteen runs took about 80 CPU minutes in all.

2. Serializer
=============

Bench serializer does not depend on res_scale or cap_scale, because no block
of the serializer or of its load holds a resistor or capacitor that scales.
Its runs at ss_fast_passives and ff_slow_passives therefore repeat the locked
ss and ff corners. Its figures are listed in the following table (bench
serializer, with the LSB stream loads of section 6.1). A figure that misses
its limit is marked so, and every other figure meets it.

=====================================  ==============  ==============  ================  ================  =============
Figure                                 ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=====================================  ==============  ==============  ================  ================  =============
Smallest margin before a window (UI)   1.605           1.691           1.545             1.746             at least 0.5
Smallest margin after a window (UI)    1.331           1.267           1.360             1.211             at least 0.5
Symbols out of order                   0               0               0                 0                 at most 0
Slowest mux4 edge, 20-80 % (ps)        16.1            15.0            19.3              12.7              at most 25
Tap skew (ps)                          0.94            0.89            1.95              0.96              at most 2
Window crossing spread (ps)            2.65, missed    1.85            3.83, missed      2.16, missed      at most 2
CPU time (s)                           253             330             324               260
=====================================  ==============  ==============  ================  ================  =============

The crossing spread misses at ss_cold by less than at the locked ss corner,
and ff_hot_low meets it. The row stays open for the cause given in the pending
list, and no crossing is worse than a locked corner.

3. Driver
=========

Bench driver holds every trim code at 32. Its one row is the segment skew,
listed in the following table (bench driver).

=====================================  ==============  ==============  ================  ================  =============
Figure                                 ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=====================================  ==============  ==============  ================  ================  =============
Segment skew (ps)                      1.80            2.06, missed    1.76              2.01, missed      at most 2
CPU time (s)                           199             95              96                153
=====================================  ==============  ==============  ================  ================  =============

The segment skew at ff_hot_low is the worst of all corners and crossings run
so far. Its slowest gates are the size-4 LSB main segments of side P and its
fastest the size-1 LSB segments of side N, 2.06 ps apart on the rising pad
edge. This is the spread that holds the segment_skew row open at ff, and the
hot, low-supply crossing adds 0.05 ps to it.

4. Driver at the codes found
============================

Bench blocks finds the trim codes at each crossing from its own conductance
tables, then measures the driver at those codes. Its figures are listed in
the following table (bench blocks). The codes are those of the MSB pull-up
and pull-down networks, and the LSB networks took the same codes.

=====================================  ==============  ==============  ================  ================  =============
Figure                                 ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=====================================  ==============  ==============  ================  ================  =============
Codes found (pull-up, pull-down)       44, 43          23, 23          32, 29            36, 37
Swing into 100 Ohm, FFE off (Vppd)     0.667           0.673           0.673             0.743             at least 0.38
Level ratio                            0.984           0.991           0.981             0.995             at least 0.95
Lowest output impedance (Ohm)          50.6            49.0            49.9              49.2              at least 45
Highest output impedance (Ohm)         53.5            50.8            54.3              50.1              at most 55
Return loss, 0.1 to 6 GHz (dB)         10.57           10.62           10.31             10.67             at least 10
Tap error                              0.0108          0.0099          0.0105            0.0102            at most 0.03
Driver capacitance at a pad (fF)       131.0, missed   134.7, missed   139.4, missed     137.2, missed     at most 80
CPU time (s)                           409             358             386               398
=====================================  ==============  ==============  ================  ================  =============

The pad capacitance misses its budget at every crossing, as it does at the
locked corners. At ss_fast_passives the highest impedance and the return loss
keep the smallest margins of the table, 0.7 Ohm and 0.31 dB. The impedance
also moves most from level to level there (49.9 to 54.3 Ohm), where the low
resistors leave the slow transistors a larger share of each network. The
rows calibration_time, ami_pulse and error_rate of bench blocks print no
figure yet, as at the locked corners.

5. Calibration front end
========================

Bench frontend first ran last in the sequence above, while its behaviour at
ff was still being mended, and signoff stopped it at its 10-minute limit at
ss_cold and ff_slow_passives. After the mends of section 6.2 and of the
failure notes on the front end, each crossing was run again with ``make
crossed`` narrowed to the frontend runs, and ss_cold once more after the sense
switch mend of section 6.4. Its figures are listed in the following table
(bench frontend, transistor schematic).

=====================================  ==============  ==============  ================  ================  =============
Figure                                 ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=====================================  ==============  ==============  ================  ================  =============
Outcome                                completed       completed       completed         completed
Wrong decisions at +-1 mV, of 8        0               0               0                 0                 at most 0
Residual offset (mV)                   0.08            0.11            0.14              0.05              -1 to 1
Trim step (mV)                         0.99            1.17            1.12              1.26
Ladder kickback (mV)                   0.16            0.25            0.20              0.23              at most 0.5
Node A within one code                 1               1               1                 1                 at least 1
Node B within one code                 1               1               1                 1                 at least 1
CPU time (s)                           202             172             154               219 (200)
=====================================  ==============  ==============  ================  ================  =============

The ff_hot_low, ss_fast_passives and ff_slow_passives figures come from the
runs before the sense switch mend, and ff_slow_passives read the same rows
after it (CPU time in brackets). Bench blocks at tt with 0 °C and 0.735 V
(``make sweep-temperature``) stopped on the same front end operating point
before the mend, and has not been run since.

6. Findings
===========

6.1 The serializer bench left out the LSB stream loads
------------------------------------------------------

The driver side hangs a load inverter of 16 fins on each LSB stream, so that
each LSB stream carries the load of its MSB stream. The serializer bench
loaded its outputs with the tap selects and predrivers alone and left those
inverters out. The LSB streams therefore switched 2.4 to 3 ps before the MSB
streams, and the first runs at ss_cold and ff_hot_low read a tap skew of
3.03 ps and 2.42 ps and a crossing spread of 4.70 ps and 3.87 ps. The bench
now places the driver side's load inverters, with the fin count read from the
driver side, and the same crossings read 0.94 ps and 0.89 ps of tap skew and
2.65 ps and 1.85 ps of crossing spread. The locked ss and ff corners with the
corrected bench are the passive crossings of section 2 (crossing spread
3.83 ps and 2.16 ps, tap skew 1.95 ps and 0.96 ps). A run at the locked tt
corner with the corrected bench read 1.80 ps of crossing spread and 0.79 ps
of tap skew (``signoff sim signoff/lufrel.toml serializer --corner tt``).

6.2 Front end operating points at ss_cold
-----------------------------------------

At ss_cold ngspice finds the matrix singular at the sense switch dummies,
whose drain and source share one node under an off gate, and at the
comparator's output latch. The plain operating point of the ladder check
fails through gmin and source stepping in 54 CPU s. With a shunt of 1 GOhm
from every node to ground (``.options rshunt=1e9``), as the serializer bench
already uses, the same operating point solves in 1.2 CPU s,
and a scratch run of bench frontend with that one option at ss_cold completed
with no failed operating point in 199 CPU s. It gave 0 wrong decisions of 8,
a residual offset of 0.30 mV, a ladder kickback of 0.15 mV and both sensed
nodes within one code, so every row was met. The shunt clears the failure, so
those nodes lack a usable path to the rest of the circuit where off devices
leak least. A shunt of 1 GOhm draws under 0.4 nA from any node. The option is
not yet in bench frontend.

A scratch run with the same option at ff_slow_passives also completed with no
failed operating point (residual offset 0.30 mV, kickback 0.22 mV, both nodes
within one code), but 4 of its 8 checked decisions were wrong. All four are
the decisions at 0.33 V common mode, where every decision took the sign
opposite to the input at either swap, while all four at 0.37 V were right.
The shunt therefore clears the operating points at this ff crossing too,
and the wrong decisions at ff remain open.

6.3 Residual offset after the trim search
-----------------------------------------

The offset-trim search keeps the last code at which the comparator did not
yet flip, so it stops below the flip and leaves up to one trim step of
offset. The trim step is 1.0 to 1.3 mV over the crossings, more than the
1 mV limit on the residual offset. At ff_hot_low the search stopped at code
63 with a residual of 0.89 mV, where code 64 gave -0.17 mV. The row holds
there by 0.11 mV. It holds only where the flip lies within 1 mV of the code
below it, and a corner where the flip lies further from that code misses it.

6.4 Sense switch operating points at ss_cold
--------------------------------------------

With the shunt in place, bench frontend still stopped at ss_cold with 42
failed operating points, whose NaN states carried into the decisions after
them, and singular-matrix warnings at the sense switch dummies. The select
decoder's NOR stack nodes were held by leakage alone while the upper input
was high, which the kit's model does not solve reliably at ss and 0 °C, and
the dummies, with drain and source on one node, gave singular pivots. Clamps
now pull each stack node low while its upper input is high, and the dummies
take their drains on the second node and their sources on the VDD/2 tap, so
the second node keeps the first node's junctions and overlaps. The offset at
trim 64 is unchanged, and ss_cold completes with every row met.

