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
the deck. The record below comes from one run of ``make crossed`` on the
serializer with phase splitters, in which every 4:1 window takes both output
edges from one phase's rise and its local complement. All figures come from
the transistor schematic in ngspice. CPU times are those that each bench
prints for its ngspice runs, and the sixteen runs took about
75 CPU minutes in all. The target ended with a failure, because some
runs missed a row. Those runs are marked in the tables.

2. Serializer
=============

Bench serializer does not depend on res_scale or cap_scale, because no block
of the serializer or of its load holds a resistor or capacitor that scales.
Its runs at ss_fast_passives and ff_slow_passives therefore repeat the locked
ss and ff corners. Besides its record of six clk_half cycles with the clock
phases at 50 % duty, the bench runs the deck twice more on three cycles, with
the four quarter-rate phases high 47 % and 53 % of their period at the
source. Its figures are listed in the following table (bench serializer, run
``serializer_CROSSING`` of ``make crossed``). A figure that misses its limit
is marked so, and every other figure meets it.

=========================================  ==============  ==============  ================  ================  =============
Figure                                     ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=========================================  ==============  ==============  ================  ================  =============
Smallest margin before a window (UI)       1.481           1.578           1.405             1.666             at least 0.5
Smallest margin after a window (UI)        1.291           1.247           1.321             1.203             at least 0.5
Symbols out of order                       0               0               0                 0                 at most 0
Slowest mux4 edge, 20-80 % (ps)            15.3            14.5            18.0              12.6              at most 25
Tap skew (ps)                              0.54            0.42            1.30              0.56              at most 2
Window crossing spread, each edge (ps)     1.97            1.61            2.66, missed      2.001, missed     at most 2
Crossing spread, both edges (ps)           3.35, missed    2.57            2.75              2.91              at most 3
Both edges, phases high 47 % (ps)          2.44            1.70            0.85              2.37              at most 3
Both edges, phases high 53 % (ps)          2.22            2.06            1.21              1.64              at most 3
Each edge, phases high 47 % (ps)           0.55            0.79            0.85              0.97
Each edge, phases high 53 % (ps)           0.76            0.96            1.21              0.39
Symbols out of order, 47 % and 53 %        0, 0            0, 0            0, 0              0, 0
CPU time of the duty cases (s)             195             215             235               282
CPU time (s)                               439             521             501               579
=========================================  ==============  ==============  ================  ================  =============

The crossing spread over both edges misses at ss_cold, where the rising
crossings of the true outputs lie 100.8 to 102.3 ps after the grid and the
falling ones 98.9 to 100.8 ps. At the locked ss corner, which is hot, the two
ranges overlap (section 6.1).
The window crossing spread, which keeps each edge apart, misses at the locked
ss and ff corners as it does in signoff, and meets it at ss_cold and
ff_hot_low. The duty cases meet their rows at every crossing. Their records
hold three cycles and about ten windows after the settling time, so they
see fewer data patterns than the 50 % record, and their spreads stay below
those of the 50 % record.

3. Driver
=========

Bench driver holds every trim code at 32. Its one row is the segment skew,
listed in the following table (bench driver, run ``driver_CROSSING``).

=====================================  ==============  ==============  ================  ================  =============
Figure                                 ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=====================================  ==============  ==============  ================  ================  =============
Segment skew (ps)                      1.80            2.06, missed    1.76              2.01, missed      at most 2
CPU time (s)                           221             115             122               202
=====================================  ==============  ==============  ================  ================  =============

The segment skew is the same as in the record before the phase splitters,
since bench driver holds no serializer. Its slowest gates are the size-4 LSB
main segments of side P and its fastest the size-1 LSB segments of side N,
2.06 ps apart on the rising pad edge at ff_hot_low, which holds the
segment_skew row open at ff.

4. Driver at the codes found
============================

Bench blocks finds the trim codes at each crossing from its own conductance
tables, then measures the driver at those codes. Its figures are listed in
the following table (bench blocks, run ``blocks_CROSSING``). The codes are
those of the MSB pull-up and pull-down networks, and the LSB networks took
the same codes.

=====================================  ==============  ==============  ================  ================  =============
Figure                                 ss_cold         ff_hot_low      ss_fast_passives  ff_slow_passives  Limit
=====================================  ==============  ==============  ================  ================  =============
Codes found (pull-up, pull-down)       44, 43          22, 22          31, 28            35, 36
Swing into 100 Ohm, FFE off (Vppd)     0.667           0.667           0.667             0.736             at least 0.38
Level ratio                            0.984           0.991           0.980             0.994             at least 0.95
Lowest output impedance (Ohm)          50.6            50.0            50.7              50.0              at least 45
Highest output impedance (Ohm)         53.5            51.7            55.13, missed     50.9              at most 55
Return loss, 0.1 to 6 GHz (dB)         10.57           10.52           10.29             10.62             at least 10
Tap error                              0.0114          0.0105          0.0115            0.0105            at most 0.03
Calibration time (us)                  6.2             6.2             6.2               6.2               at most 100
AMI pulse error (%)                    1.65            1.34            2.09              1.22              at most 5
Error rate estimate (log10)            -14.9           -17.7           -18.6             -18.1             at most -12
Driver capacitance at a pad (fF)       131.0, missed   136.7, missed   134.3, missed     136.6, missed     at most 80
CPU time (s)                           318             280             283               327
=====================================  ==============  ==============  ================  ================  =============

The pad capacitance misses its budget at every crossing, as it does at the
locked corners. At ss_fast_passives the codes found, 31 and 28, leave the
highest impedance at 55.13 Ohm, 0.13 Ohm over its limit, where the low
resistors leave the slow transistors a larger share of each network. The
same run on the branch before the phase splitters (``signoff sim
signoff/lufrel.toml blocks --corner ss --at res_scale=0.8 --at
cap_scale=0.9``) found the same codes and the same 55.128 Ohm, so the miss
does not come from the serializer. Its error rate estimate there was
10^-22.7 against 10^-18.6 here.

5. Calibration front end
========================

Bench frontend completed at every crossing with every row met. Its figures
are listed in the following table (bench frontend, run ``frontend_CROSSING``).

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
Runs retried                           1               0               0                 0
CPU time (s)                           152             119             125               174
=====================================  ==============  ==============  ================  ================  =============

The trim step stays above the 1 mV limit on the residual offset at three of
the four crossings, so the residual offset row holds only while the flip lies
within 1 mV of the code below it, as the earlier record found. At ss_cold
one run was retried.

6. Findings
===========

6.1 Rising and falling crossings move apart with temperature
------------------------------------------------------------

The 4:1 mux pull-up stack is slower against its pull-down when hot. The
phase splitter compensates by building its true side of rvt devices and its
complement side of slvt devices, so that y rises later against the fall of
yb where the slower devices lose most. The sizes were chosen at the locked
corners. The ranges of the true outputs' crossings about the grid, over all
windows and patterns, are listed in the following table (bench serializer,
runs ``signoff sim ... serializer --corner tt``, ``ss`` and ``ff`` and runs
``serializer_ss_cold`` and ``serializer_ff_hot_low`` of ``make crossed``).

===================  ============  =================  =================
Run                  Temperature   Rising (ps)        Falling (ps)
===================  ============  =================  =================
tt                   25 °C         82.7 to 84.5       82.0 to 83.4
ss                   105 °C        108.6 to 111.2     108.9 to 111.2
ss_cold              0 °C          100.8 to 102.3     98.9 to 100.8
ff                   0 °C          68.3 to 69.7       66.8 to 68.8
ff_hot_low           105 °C        81.1 to 82.7       80.1 to 81.6
===================  ============  =================  =================

Cold moves the rising crossings later against the falling ones, by about
1.7 ps at ss. At ss_cold the spread of each edge, 1.97 ps, and that offset
together give the 3.35 ps that misses the row. The complement outputs move
the other way by a similar amount. The duty cases at ss_cold, on their short
records, stay at 2.44 ps and 2.22 ps.

6.2 Earlier findings
--------------------

The record before the phase splitters found the LSB stream loads missing
from bench serializer, the front end's operating points at ss_cold, which a
clamp on the sense switch's select decoder mended, and the residual offset
that the trim search leaves. Bench serializer keeps the LSB stream loads,
bench frontend completed at every crossing, and the residual offset stays
within one trim step as before.
