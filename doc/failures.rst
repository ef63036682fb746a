.. ============================================================================
.. failures.rst
.. Design failures met, with cause and fix
.. ============================================================================

=======================
Lufrel design failures
=======================

Each failure below states what failed, why, and what was changed. Sections 1
to 5 were met while building the first lane.

1. Channel model
================

1.1 Distributed loss branches made the transient slow
-----------------------------------------------------

With skin and dielectric branches in every one of the 224 sections, 16 ns of
the channel alone took 20.6 CPU seconds, and KLU made it slower (24.9 s). The
loss branches are now lumped once every eight L-C sections, which brings the
same run to about 4 s.

1.2 Lumped branches at separate nodes rippled near 15 GHz
---------------------------------------------------------

With the dielectric branches at another node than the skin branches, their
reflections every 33 ps added a ripple, and the loss at 12 GHz read 15.05 dB
against 13.05 dB for the distributed ladder. Both now sit at the same node,
where their reflections have opposite signs and mostly cancel. The lumped
model stays within 0.7 dB of the distributed one up to 20 GHz.

1.3 Skin fit too light at low frequency
---------------------------------------

With the skin ladder's corners at 0.8, 5 and 30 GHz, the loss at 0.1 GHz was
0.24 dB against 0.85 dB for a true square-root law. The corners moved to
0.25, 2 and 15 GHz.

1.4 Delay estimate slipped on a coarse sweep
--------------------------------------------

channel-check first took the delay from the whole unwrapped phase of S21. At
the top of a logarithmic sweep the phase steps by more than half a turn, and
the pulse error of the single-pole test rose to 0.29 %. The delay is now taken
from the low end of the sweep only (0.062 %).

1.5 ngspice has no pi in parameter expressions
----------------------------------------------

The first channel deck stopped on an undefined parameter. The deck defines its
own twopi.

2. Measurement
==============

2.1 Sampling phase depended on the compared symbols
---------------------------------------------------

The first alignment correlated each candidate latency over whichever symbols
fitted at that latency, so one corrupted symbol moved the sampling phase by
about a quarter UI. A second pass now refines the latency within one UI on a
fixed set of symbols and takes the middle of the flat top.

2.2 Repeated breakpoints were taken for a broken file
-----------------------------------------------------

The waveform reader rejected any time that did not increase. ngspice writes a
breakpoint twice, so the first transistor-free lane failed at 10 ns. A repeated
time now keeps the later row, and only a time that goes back is refused.

3. Serializer
=============

3.1 Operating point overflowed through the kit buffers
------------------------------------------------------

Newton steps through the kit buffer cells drove the device model to NaN. The
serializer bench failed outright at ff and at tt depending on small changes,
and neither KLU, gmin nor more steps cured it. The serializer with its inputs
fed straight through the source resistors solves at once, and so do the
buffers alone, so the bench solves both first and seeds the whole deck with
their node voltages. The lane bench does the same.

3.2 Default current tolerance cost five Newton iterations a step
----------------------------------------------------------------

The first serializer run took 8 CPU minutes, because the default abstol of
1 pA sits at the models' gate leakage. An abstol of 0.1 nA, far below the
microamps that switch a node, gives about two iterations a step.

3.3 Slow shared node of the 4:1 mux
-----------------------------------

The first mux4 passed its shared node through an always-on transmission gate
to the q driver, which gave 17 ps of rise and fall imbalance and a 26.7 ps edge
at ss. An inverter now restores that edge before the q and qb split, with
8-fin pull-up and 5-fin pull-down stacks (14.1 ps at ss).

3.4 Skew figure wrapped at ss
-----------------------------

At ss the output delay approaches one UI, and measuring the phase from the last
window start wrapped round. window-margin now measures from each window
opening to the output edge that it causes.

4. Driver
=========

4.1 Pad capacitance of 218 fF at the planned sizes
--------------------------------------------------

With the data and switch transistors sized for a 15 % share of the network at
the top code, the idle network's device and wire capacitance reached the pad
almost undivided through the resistors (218 fF). The fins were cut to 14 p
and 11 n a size unit for the data devices and 4 p and 3 n for the largest
switch, which gives 118 fF. This still misses the 80 fF budget (section 7 of
the datasheet).

4.2 Tap-dependent delay of the tap select
-----------------------------------------

Three tap selects failed before the one kept. An AOI222 added about 5 ps for
each stack position of its series pmos. A tri-state select with its enables
next to y, gated from a weak decode, had its enable gates kicked by y (9 ps).
With the enables at the rails, unselected streams coupled into y through
floating stack nodes (3 ps). The select kept has its enables next to y, driven
by local 2-fin decode inverters, and the segment skew is 1.2 ps at tt.

4.3 Segment skew from a load that grows with size
-------------------------------------------------

The tap select drives a predriver whose load grows with the segment, which
gave 7 to 9 ps of skew. The predriver's input stage is sized so that every
size has the same delay (under 1 ps with every segment on the main cursor).

4.4 Operating points fell into slow gmin stepping
-------------------------------------------------

The driver bench's operating points from zero took about 20 s each in gmin
stepping or hung at the start of a transient. The bench now gives every node
a starting guess from its logic state, buffer nodes included.

4.5 An empty source value ran as 0 V
------------------------------------

A shell error while writing a deck left a source value empty, which ngspice
took as 0 V. The bench now fails on any output while it writes a deck.

5. Lane bench
=============

5.1 Hard switches stalled the stand-in lane
-------------------------------------------

The first behavioural stand-ins used ideal switches and if-then-else sources.
The time step collapsed at 1.69 ns and again at 13.19 ns, and the run never
finished. The stand-ins now use smooth tanh steps and a smooth conductance for
each latch, and the stand-in lane runs 16.4 ns in about one CPU minute.

5.2 Operating point spent 90 seconds in gmin stepping
-----------------------------------------------------

The first transistor lane started with every 3 GHz phase low, which no running
clock ever shows, and both gmin stepping methods failed on the dynamic latch
nodes before source stepping converged. The operating point took 115 CPU
seconds. Every clock now starts in its running state, each node has 1 GOhm to
ground, and gmin stepping is skipped, so the operating point takes 26 CPU
seconds.

5.3 The final driver cells broke the operating point
----------------------------------------------------

With the final tap select the whole lane's operating point ended in NaN at the
kit buffers, as the serializer bench had met (3.1). The lane now seeds its
operating point from the lane with its inputs fed through the source
resistors and from the buffers alone, and the whole deck then converges at
once from the seed.

5.4 Gear's method at 5 ps read the eye 23 % too open
----------------------------------------------------

The first lane integrated with Gear's method and a 5 ps step to save CPU time.
The same tt deck read 28.4 mV with it, 23.9 mV at 1 ps with Gear's method and
23.2 mV at 1 ps with trapezoidal steps, because Gear's method damps the fast
edges. The lane now takes trapezoidal steps of at most 2 ps (23.9 mV, 3 %
above the 1 ps run, at about 60 % of its CPU time).

6. Calibration work
===================

The failures below were met while building the calibration loops, the front
end and bench blocks, and while repairing the first lane's timing.

6.1 Trim range set on the resistors alone
-----------------------------------------

The first trim shares were resistor shares, so the untrimmed data device and
switches held the whole network to 0.643 to 1.297 of its code-32 conductance
at tt, and ss needed code 62 or 63. The shares are now set on the whole
network with the fin resistances taken out of the resistors, which spans
0.437 to 1.467 at tt. Widening the range with the first lane's fins made the
switches dominant (51 % of the network at the top code) and spread the tt
levels over 50.4 to 55.4 Ohm, so the data devices went to 20/15 fins and the
switches to 5/3.75 fins a size unit.

6.2 Switch gates kicked the code lines
--------------------------------------

At each data edge the MSB leg-5 code line rose 0.24 V and recovered with a
40 ps time constant through the 2-fin code inverters, so the switches lost
gate drive and P and N read up to 2.2 Ohm apart on mirror states. Each code
line now carries 4 fF of decoupling for every switch fin, which holds the
kick near 6 mV and the sides within 0.2 Ohm.

6.3 4:1 mux crossings moved with the data
-----------------------------------------

Under its real load the 4:1 mux's crossings moved by up to 11.3 ps with the
data pattern at tt, and the tap skew read 14.7 ps. The floating middle nodes
of each stack carried the previous group's data into the next window. Eight
1-fin devices now clear those nodes while both clock devices hold them off
the output, and the stacks are slvt. The tap skew is 1.0 to 1.8 ps.

6.4 Fixed wire load slowed the small segments
---------------------------------------------

Scaling the tap select and pre-driver at one fin a size unit gave 20 ps of
segment skew at tt, because the fixed 0.15 fF wire load is about three fin
gates and dominates a size-1 segment. The size tables add a fin offset for
the small sizes.

6.5 Unequal loads on the MSB and LSB streams
--------------------------------------------

The LSB tap selects loaded their 4:1 outputs about 2 fF less than the MSB
ones, which moved the LSB crossings and cost 4.5 mV of the tt far-end eye.
Each LSB stream now drives a 16-fin load inverter. Gate-only load devices,
tried first, left a singular matrix at ff.

6.6 Comparator latch with hysteresis
------------------------------------

A NAND output latch on the comparator nodes gave over 2 mV of hysteresis,
because its gate load on the two nodes depended on the last decision.
Inverters now sit between the comparator nodes and a NOR latch. The trim
ladders read 3 mV apart at code 64 until their 1-fin code buffers were made
4/3 fins with equal pull-up and pull-down strength.

6.7 Sense switch gates netlisted on the source
----------------------------------------------

The first sense switch had the gate and source of its pass gates exchanged in
the netlist. The pass gates now take their selects on the gate.

6.8 Operating points of the driver and table decks
--------------------------------------------------

Gmin stepping took about 30 CPU s for each operating point of the driver
decks and 1 CPU s a code in the replica table deck. Both now go straight to
source stepping, which takes 1.5 to 6 s.

6.9 Serializer start-up step in the isolated-symbol run
-------------------------------------------------------

The lane's seeded operating point is not the level-0 state, so the serializer
flushes it 0.25 to 0.4 ns into the run and leaves a near-end step whose
skin-effect tail lasts the whole run. The split of the pad waveform now looks
for the first symbol after 4 UI of quiet, and the taps subtract the linear
response to that step.

6.10 Strobe stretched by a restart
----------------------------------

A write of cal_start during a sequence stretched one comparator strobe to 8
cycles high. A sequence now starts only when the free-running strobe count
wraps. Verilator also found a loop in the ratio-trim range check, which read
the trial code that it fed, and the search decision moved to its own block.

6.11 Lane eye narrower at the slicer threshold
----------------------------------------------

With the width held at each eye's slicer threshold, the first lane reads 0.19
UI at tt where the old definition read 0.31 UI. At ss a hand-set code of 62
(about 50 Ohm) raised the eye height from 7.4 to 9.7 mV but gave a width of 0
and one bit error, because the worst level-1 symbols land 45 mV below their
mean while level 0 tops out 35 mV above its own. Impedance alone does not
open the ss eye, and the FIR that the model chooses is the planned fix.

6.12 Serializer bench without the LSB stream loads
--------------------------------------------------

The serializer bench loaded each 4:1 output with the tap selects and
pre-drivers of its group but not with the 16-fin load inverter that the driver
side puts on each LSB stream, so the LSB streams switched 2.4 to 3 ps before
the MSB streams and the bench read a tap skew of 2.06 to 4.39 ps. The bench
now reads the load inverter's fins from the driver side and adds it, and the
tap skew reads 0.79, 1.95 and 0.96 ps at tt, ss and ff. A wider output stage
for the MSB 4:1 muxes, tried against the old bench, only made up for the
missing load and was not taken.

6.13 Front end decisions at ff
------------------------------

At ff about a third of the front end's decisions stopped on their time step or
on a singular operating point, and the offset left after trim read 1.55 mV
through the pads. The comparator's tail and stacked select nodes have only
leakage to hold them while the strobe is low, and a retry at reltol 1e-4 moved
the flip point by more than 1 mV. The bench now integrates with Gear's method
at reltol 1e-6, gives every node a 10 GOhm shunt, and starts each operating
point from one solved at the start of the run. The offset left after trim
reads 0.08 mV at ff.

6.14 Ratio-trim operating point stalled at ff
---------------------------------------------

In bench blocks the ratio-trim state's operating point, taken after the level
sweeps in the same ngspice run, did not finish within the bench's 15 minutes
at ff with the codes that the logic found (19). The same operating point
solves from a cold start in a deck of its own, which bench blocks now runs.

6.15 The planted search time-out could not be built
---------------------------------------------------

The first clean-clone sign-off ended in SIGNOFF FAIL at its fault check. The
build had made a patched copy of the logic for a unit test of the model's
1 ms limit, and in sign-off's copy, where the fault was already planted, that
patch no longer applied and the build stopped. The build now makes no
patched copy. The 1 ms limit is shown where sign-off plants the fault: the
logic bench's two equal-output cases stop there.

6.16 The far-end LSB pulse ended on a step
------------------------------------------

The link model read a closed eye at ff (−10.8 mV) and an error rate of
10^-1.9 on the pulses of bench blocks, while the lane at the same corner was
open. The far-end LSB pulse ended on a step of −0.6 mV at tt, −0.5 mV at ss
and +2.1 mV at ff, and the model adds a step up over every symbol before the
one it reads. The LSB source for the linear channel ran to the end of the
transistor run and was then held, and there it carried the error of the
level-0 impedance against the pad's reflections, a few mV. Each group's
source now holds its symbol over the same span, which ends half a UI before
the transistor run does, and falls back to the background after it. Replayed
on the pulses of the last clean-clone CI run, the LSB pulse ends within 0.01
mV, and the model's eye reads 64.4, 61.0 and 67.7 mV at tt, ss and ff.

6.17 Bench lane ran on fixed codes in its model part
----------------------------------------------------

Bench lane started in its model part still ran every code at 32 with the
selects at [-3 14 -3], and said so (source fixed). The loop that checks the
parent netlists used the same shell variable as the part's name, so the part
read as a file name by the time the script chose it. The loop has a name of
its own.

6.18 Front end operating points at slow and cold
------------------------------------------------

Bench frontend did not finish at ss, 0 °C within its 10 minutes, and bench
blocks stopped on the same operating point at tt, 0 °C and 0.735 V. The sense
switch's select decoder left its NOR stack nodes held by leakage alone, and
its dummies had drain and source on one node. Clamps now hold the stack
nodes, and the dummies run from the second node to the VDD/2 tap. All four
crossings and the locked corners complete with every front end row met.

6.19 Codes held across temperature leave the impedance range
------------------------------------------------------------

With the codes found at 0 °C held at 105 °C and 0.665 V, the highest output
impedance read 55.5 Ohm against the 55 Ohm limit (``make sweep-temperature``,
bench blocks at tt). The trim network's resistance rises by 2.0 to 2.9 Ohm
over the 105 °C span, and one calibration at the cold end leaves too little
room for it. Codes found at the temperature of use stay within 50.1 to 52.8
Ohm, so the datasheet asks for calibration again after the part has warmed.
The circuit is unchanged.

6.20 IBIS notes read as keywords
--------------------------------

The first IBIS file that lufrel-ibis wrote made pyibis-ami warn. Two lines of
its ``[Notes]`` began with a bracketed table name, and IBIS reads any line that
starts with a bracket in its first column as a keyword. The notes were
reworded, and the writer now refuses such a line, with a test case.

6.21 The checker's error count missed the slow corner
-----------------------------------------------------

In the first routed run of the logic, the PRBS checker's error count (a
32-bit population count into a saturating 16-bit sum) missed clk_word at the
slow Liberty corner by about 1 ns with the flow's stock full-adder chains, and
by 0.3 ns once ABC mapped the adders on regular-threshold cells. The flow now
maps the adders through ABC on low-threshold cells, and the slow corner's
setup slack is 0.106 ns (bench flow, one core). A register ahead of the sum
would free the path in the logic itself.

6.22 A shared select decode took the driver side past 100 ports
---------------------------------------------------------------

A select decode shared by pads P and N, tried to cut the lane's size, took
the driver side's subcircuit to 119 ports. ngspice connects at most about 100
ports in a subcircuit call and dropped the rest without a message, so the
supply inside became an internal node and the lane stopped on a nodeset
line. The decode saved only 3.7 % of the lane's CPU in a paired run at tt, so
it was dropped, and every parent stays under 100 ports.

6.23 The KLU solver stopped the lane
------------------------------------

With the KLU sparse solver the lane deck stopped at 1.617 ns with a time step
too small, after warnings of a singular matrix at a floating stack node of an
LSB mux4. The lane stays on ngspice's default sparse solver.

6.24 Mismatch seeds past the front end's table search
-----------------------------------------------------

Three of the 50 seeds of ``make sweep-mismatch`` stopped in the front end's
comparator table. Seed 33 drew an offset of -52.9 mV, past the 50 mV input
that reads the comparator's polarity, so the search ran the wrong way to its
window's end. Seeds 25 and 43 drew a trim step of 1.80 mV, outside the step
search's window about its 1.2 mV guess. The polarity is now read at 150 mV, and
a flip found at a window's end is searched again over a window three times
wider. Seeds 33 and 43 then finished. Seed 25 stops on the ratio-trim state,
whose cold operating point does not converge, and stays open in
signoff/pending.

6.25 The flow ran on one thread in sign-off
-------------------------------------------

In the first clean-clone CI runs with bench flow, the detailed router ran on
one thread and the flow took 1,871 s of wall time, twice, because sign-off
sets NUM_CORES and OMP_NUM_THREADS to 1 in a bench's environment and nproc
follows OMP_NUM_THREADS. The flow script now passes the machine's core count
from getconf as the flow's NUM_CORES, and the flow took 990 s on eight threads
in the next CI run.

6.26 The FIR was chosen on a record too short for the channel
-------------------------------------------------------------

The link model chose the FIR on the lane's 168 PRBS7 symbols, which never
exercise the channel's 100 UI memory. At tt it took [0 16 -4]/20, which reads
0.44 UI on that record and 0.25 UI over a whole PRBS15 period. The model now
chooses the FIR and the sampling phase on its far-end eye over a PRBS15
period and prints that eye beside the record's. A known-answer test in
test_link builds a pulse whose record and PRBS15 choices differ.

6.27 The error rate took the jitter through the slope alone
-----------------------------------------------------------

The estimate multiplied the jitter by each symbol's slope at the sampling
point and added it to the noise. Near a peak of the wave the slope is small
and the curvature large, so the estimate flattered the rate there by many
decades. The noise tail is now averaged over the Gaussian timing offset of
each sample. A first version summed a trapezoid over the interpolated wave
and was 1.8 % off at 10^-41. Gauss-Legendre points in each sample interval
mended it.

6.28 Rise and fall of the 4:1 mux came from opposite phases
-----------------------------------------------------------

The pull-up of each mux4 branch opened on the fall of the phase two windows
on and the pull-down on the rise of the window's own phase, so every error
in the phases' duty cycle moved a rising output against a falling one. At ss
the rising crossings led the falling ones by about 6 ps, and the crossing
spread of both edges together read 8.7 ps while the row that kept the edges
apart read 3.8 ps. Both stacks of a window now open on the rise of one phase,
the pull-up through that phase's local complement.

6.29 The serializer's short record left crossings out
-----------------------------------------------------

The link model reads the timing of each 4:1 output by window and edge. With
the PRBS7 data of bench serializer, a three-cycle record left 60 of the 96
window and edge cells of the twelve outputs without a crossing at tt, and the
record needed nine cycles to fill them. The short record now sends
0101 0101 and 1010 1010 on alternate clk_half cycles, which fills every
cell in five cycles at 188 CPU s at tt, against 380 s for nine.

6.30 Mismatch was drawn afresh in every deck
--------------------------------------------

Each deck of bench mismatch drew its thresholds with agauss in its own order
of expansion, so the ratio trim was found on one draw of the driver legs and
the level ratio read on another. Every device now takes its threshold from a
hash of the seed and its place in the part, computed in the netlist's own
expressions, so each deck of a seed sees the same part. The draw check runs
the lane deck and a deck of the separate blocks at one seed and requires the
same value on every device both hold.

6.31 A drawn driver state stalled in source stepping
----------------------------------------------------

On rare draws the cold operating point of a driver deck stalled in ngspice's
dynamic source stepping, and the transient operating point after it gave
nan. It stopped sweep seed 25 on the ratio-trim state after 486 CPU s and,
with the new draws, seed 38 on level 1. No single cell type was at fault, and
gmin stepping solved both in about 50 s. Every drawn state now starts from the
same state's operating point without draws, which converged directly on all
100 states of seeds 1 to 50 tried.

6.32 Bench blocks passed its time-out
-------------------------------------

With its five-cycle serializer run, bench blocks takes about 610 to 650 CPU s
a corner. In the clean-clone CI run on commit 3bf9f0b it ran beside the six
lane points, the flow's eight threads, bench mismatch, a mismatch sweep and
the crossed corners, and passed its 15-minute time-out at every corner, so
none of its rows had a figure. A rerun of the three corners alone finished
with every row as before. The bench's time-out is now 45 minutes.

6.33 The link model refused the timing of a planted seam fault
---------------------------------------------------------------

With the pre-cursor latch of MSB lane 3 on the early latch's phase, the
serializer sends that lane a group early, and the link model refuses the
serializer's timing because a crossing lies half a UI or more from the mean.
Bench blocks then stopped with an error, and every row of the bench lost its
figure, tap_error among them, so the fault that tap_error must catch went
uncaught. A failed model step now leaves only the model's rows and the AMI
pulse without figures, which fails them, and the bench prints the driver's
figures with model_link_failed = 1.

6.34 A serializer operating point failed at ss on lvt and rvt devices
---------------------------------------------------------------------

While the 4:1 mux was resized, the serializer-only operating point at ss
failed through gmin and source stepping, at 460 to 580 CPU s each time, with
lvt devices in the mux4 pull-down stacks, with an rvt pmos in the mux4 first
inverter, and with dummy gates whose drain, source and body sat on one rail
(a singular matrix). The mux4 stays slvt throughout, and the dummy load is an
inverter with its own output node.

6.35 The phase splitter's compensation was set at the hot ss corner
-------------------------------------------------------------------

With symmetric stacks, rising 4:1 crossings led falling ones by 2.9 ps at ss
and by under 0.6 ps at tt and ff, because the pull-up stack slows most when
hot. The splitter's true side is rvt and its complement side slvt, which
brings the spread of both edges to 2.50, 2.75 and 2.91 ps at tt, ss and ff.
At ss and 0 °C the same compensation leaves rising crossings 1.7 ps after
falling ones, and the spread of both edges reads 3.35 ps there (make crossed).

7. Driver over temperature and passives
=======================================

7.1 The tracking status lagged the pass by one cycle
----------------------------------------------------

The first tracking status register took the pass's end from the sequencer's
registered running bit, so the count of passes still read 0 in the cycle in
which the running bit fell. The pass end is now taken from the sequencer's
next-state logic, and both update on the same clk_word edge.

7.2 The cold leg tables fell back to source stepping
----------------------------------------------------

The leg tables at 0 °C were first taken by one DC sweep over the 64 codes
with gmin stepping off. Newton failed from the previous code at most codes,
and each point then started again by source stepping from zero, 58 CPU s for
the table at tt. Gmin stepping from the previous solution brings the table to
14 to 21 CPU s.

7.3 A table entry of one temperature stopped the whole link run
---------------------------------------------------------------

At ss the corner's table also holds the level and trim-state entries that
the level deck writes, which the table at the other temperature lacks. The
first interpolating class refused the pair, and its exception ended the link
run, so every model row at ss lost its figure. Only the entries that both
tables hold are now interpolated, and a ramp that cannot run prints
ramp_failed = 1 and leaves the link's own figures standing.

7.4 The far-end slicer grew with the ramp
-----------------------------------------

The model's far-end slicer kept every symbol sent and summed its cursors in
one dependent chain, about 10 µs a clk_word cycle and about 240 MB for one
ramp. It now keeps a history as long as the pulse response and sums
precomputed level terms, about 2.5 times faster with the same link output.

7.5 Thévenin sources at the pad missed the inductor's voltage
-------------------------------------------------------------

Bench blocks builds the far-end pulses from Thévenin sources of the driver
and linear copies of the channel. Once the series inductor sits between the
driver and its pad, a source taken at the pad leaves out the inductor's
voltage, about 0.13 V on a 20 ps edge. The sources are now taken at the
driver node, and the linear copies carry the inductor.

7.6 A 0.4 nH pad inductor left little of the return-loss goal
-------------------------------------------------------------

With 0.4 nH the worst crossing, ss transistors with fast passives and
doubled wires, read 12.74 dB, 0.74 dB over the plan's 12 dB goal. With
0.5 nH the same crossing reads 14.26 dB (bench driver_calibrated), and the
inductor is now 0.5 nH.

7.7 A code register's master lost its code at ff and 0 °C
---------------------------------------------------------

With 2-fin master transfer gates, the master node of a register holding a
high code sat at 0.32 V at ff and 0 °C against the benches' 1 GΩ shunts, and
source stepping failed on the code-step deck. Transfer gates of 8 fins hold
the node at 0.68 V of 0.735 V.

7.8 Gmin stepping settled a code register on the wrong code
-----------------------------------------------------------

On a register alone at ff, gmin stepping ended with q at VDD while d was at
VDD, the wrong state for an inverting register. No deck that holds a code
register uses gmin stepping for its operating point, and bench driver now
goes from a failed Newton start to source stepping.

7.9 Bench driver timed out in gmin stepping
-------------------------------------------

With the code registers in the driver, the ac deck at level 2 and the FFE
deck fell back from Newton, and gmin stepping then ran for minutes until the
bench's time-out. Source stepping solves them in 10 and 31 CPU s.

7.10 Ground bounce moved the node-A flip point
----------------------------------------------

In the shared-supply case, with the 50 Ohm reference returned to board
ground beside the driver's ground pins, node A took half of the die's ground
bounce against the VDD/2 tap, and its flip point moved 2.71 mV with data
running at tt. The reference now returns to VSS through a pin of its own,
which carries no driver current, and the flip moves 0.32 mV.

7.11 The driver's operating point with the FIR selects set stalled
------------------------------------------------------------------

The driver deck of the shared-supply case spent about a minute in gmin
stepping when its operating point was taken with the FIR's tap selects set.
The deck now starts with every segment on the main stream and switches the
selects between 20 and 40 ps.

7.12 Coarse steps hid most of the ground ripple
-----------------------------------------------

Transient steps of up to 10 ps read 21 mV of ground ripple in the
shared-supply case where steps of 2 ps read 60 mV. The driver deck runs with
2 ps steps.

7.13 Two awk slips in the supply measurements
---------------------------------------------

In mawk an array element indexed by an unset variable is stored under an
empty key, and a printf whose argument holds an unparenthesised
comparison writes to a file named by its right side. The measurement
self-tests caught both, and the expressions are now explicit.

7.14 The pad inductor's resistance used up trim codes
-----------------------------------------------------

With the pad inductor's 1.885 Ohm in series, the networks still gave 50 Ohm
at code 32, so the codes found rose to 34 at tt and 55 and 51 at ss, four
codes less to spare at ss, where tracking must also follow the drift from
0 °C. Each network at code 32 is now 48.1 Ohm a side, so network and
inductor make 50 Ohm; at ss with slow passives bench driver_calibrated then
finds codes 52 and 48.

7.15 A failed calibration stopped bench blocks at the ramp
----------------------------------------------------------

With the planted comparator_swapped fault, the calibration ends in error, so
neither temperature ramp runs and no ramp writes the codes it held. Bench
blocks then stopped with an error, every row of the bench lost its figure,
and calibration_time gave no value instead of a failure, so the clean-clone
CI run on commit 63ca9ec did not count the fault as caught. A ramp that could
not run now leaves only the rows at the held codes without figures, and the
bench goes on.

8. Views, logic checks and CI time
==================================

8.1 The AMI library needed a newer C library than a board team's host
---------------------------------------------------------------------

The library linked the C++ runtime and libgcc statically, and their archives
bound glibc 2.35 and 2.36 symbols (_dl_find_object, arc4random), while
std::stol bound glibc 2.38's __isoc23_strtol. The library now links both
dynamically, keeps every symbol but the three AMI entry points local through
a version script, and parses numbers with std::from_chars. Its newest needs
are now glibc 2.14 and GLIBCXX 3.4.21, and test ami.library_symbols holds
them at or below glibc 2.28 and GLIBCXX 3.4.25.

8.2 The serializer's own record left crossing cells empty
---------------------------------------------------------

Bench serializer's PRBS7 record leaves 22 of the 96 crossing cells of single
outputs empty, so the AMI jitter could not be taken from them. The jitter is
taken from the early and late crossings by window, polarity and edge, which
every record fills.

8.3 The RTL reset test could not see a flop with no reset
---------------------------------------------------------

With the reset of one sequencer flop removed in a scratch copy, the RTL reset
test still counted no unknown output, because a case default held the X out
of sight. The reset test now also runs on the Yosys gate netlist with its
simulation cells, where the same copy shows 15,437 unknowns, and it requires
the sequence to end, done or in error, within 5,000 clk_word cycles of each
reset release on both netlists.

8.4 The Icarus benches ran clk_half on the wrong edge
-----------------------------------------------------

The benches started clk_half low, so its rises fell on clk_word's falls, and
the PRBS bench's line decoder worked only through a same-time race at that
fall. Both clocks now start high and rise together, as the benches' comments
said.

8.5 The unsettled-strobe check could never fail
-----------------------------------------------

The sequencer bench counted every strobe, including those that the sequencer
ignores, so the ideal case alone counted 532 "unsettled" strobes of 580 and
the check only asked for more than none in the short-settling case. It now
counts the strobes whose decision the sequencer takes, requires none of them
unsettled wherever settling is long enough, and sets its control case one
cycle short of the settling that the sequencer gives.

8.6 A start left the last result readable
-----------------------------------------

After a start, cal_done, cal_error and the cause of the last sequence stayed
set for up to eight cycles. A start now clears them on the edge that takes
it, and STATUS reads cleared while the start is on its way.

8.7 Breakpoint restarts and long steps in the serializer decks
--------------------------------------------------------------

The serializer decks' PULSE clocks and PWL data set a breakpoint at each
corner of each edge, and after each one ngspice cut its step to a tenth and
restarted: 1,464 of the short record's 2,458 time points were under 0.1 ps.
Between them the steps grew to 5 ps, and the crossings read up to 0.83 ps
off a run with steps of 0.5 ps, the crossing spread 1.45 ps against 1.11 ps.
The clocks and data are now smooth tanh edges with the same mid-rail times
and 10 to 90 % times, with steps of at most 2 ps: the short record's
crossings lie within 0.3 ps of the 0.5 ps run at tt (all four decks taken on
the same tt cells), in about 35 % less CPU.
On the full record, bench serializer in signoff sim on commit 3ded669 then
reads a crossing spread of 1.41, 2.67 and 1.19 ps at tt, ss and ff (2.00 ps
at ff before), so the ss figure is the serializer's own.

8.8 A smooth clock started in the middle of its fall
----------------------------------------------------

With the quarter-rate phases at 53 % duty, the fall of one phase moved to
1.7 ps after time 0, so that phase started half way between the rails and
the duty case could not share the 50 % operating point. The first clk_half
rise moved from 100 ps to 150 ps, which puts every clock edge at least 30 ps
from time 0 at each duty case.

8.9 The clean-clone CI passed its 120 minutes
---------------------------------------------

After bench blocks learned to go on past a ramp that could not run, the
planted comparator fault let it measure the driver, the isolated symbols and
the serializer at codes left by a failed calibration, at every corner, after
the whole sign-off had already taken about 109 minutes. The CI of that
commit ran out of time. Bench blocks now stops after a calibration that does
not finish, because no figure at its codes would be one of the part, and its
rows at the codes then fail for want of a figure. At ss with the fault
planted the bench ends in about a minute.

8.10 Bench mismatch ran three seeds on one core
-----------------------------------------------

Bench mismatch ran three seeds at once by default, on the one core that
sign-off gives each bench. It now runs as many seeds at once as the cores it
is given. Its ten seeds then run one after another, which makes it the
longest bench of the CI.

8.11 The comparator's false path left two endpoints unconstrained
----------------------------------------------------------------

The constraints cut every path from the comparator outputs, so the check for
unconstrained endpoints found the synchroniser's two first flops with no
setup check at all. The false path now covers hold alone, and setup stays
checked, which also keeps the wire to the synchroniser short.

8.12 The fanout count crashed the timer and had nothing to count
----------------------------------------------------------------

The timer's count of fanout violations crashed unless the fanout limit had
been looked up first in the same session, and the kit's Liberty sets no
fanout limit, so the count would have been zero whatever the netlist. The
corner session now looks the limit up first and stops when none is set, and
the constraints set 32 loads. The routed block then had ten nets over it,
with up to 73 loads, which the flow now repairs during placement.

8.13 A start written with a mode counted errors during calibration
------------------------------------------------------------------

The first logic bench case that writes a start together with a data mode
found 29 checker errors. The replica steps send data between the pad steps,
so the checker locks during calibration and counts errors each time a
constant-level step interrupts the stream, and its count clears only on a
change of pattern or mode. The checker was right; the case now judges the
errors counted after calibration and prints those counted during it.

8.14 The lane's IBIS-AMI channel left out the pad inductor
----------------------------------------------------------

The lane's earlier IBIS-AMI prediction drove the IBIS sources straight into
the 200 fF pad, so the series pad inductor and the package route that the
transistor lane carries were missing from its channel. The prediction now
builds its channel from the kit alone, through the kit's Touchstone file of
the inductor, pad and package, and the board route.

8.15 Three mismatch seeds stopped in the leg tables deck
--------------------------------------------------------

The fifty-seed sweep on commit 21af414 lost seeds 15, 30 and 39. Gmin
stepping from cold met a singular matrix on a replica's gate node or a
switch's inner node, which no other element held at DC, and the bench counts
that warning as a fault. The tables deck now gives every node 1 GOhm to
ground, as the other decks do, and the three seeds then finished.

8.16 A bench script edited while its run was reading it
-------------------------------------------------------

Bash reads a script as it runs, so an edit to bench blocks during a run of
it went into that run's later steps. Benches are now run from a snapshot of
the tree that no one edits while they run.

8.17 One step of tracking lag passed 55 Ohm at ss
-------------------------------------------------

Calibrated at ss 0 °C and ramped to 105 °C with tracking on, level 1 reached
55.10 Ohm. Each search ended on the last code whose network was still weaker
than its target, so a side sat up to one step above 50 Ohm before any lag,
levels 1 and 2 read 7.8 % above the levels that the replica matches, and one
step of lag near 96 °C then passed the limit. The searches now take the
first code past the flip, and the ramp's highest impedance at ss is
54.04 Ohm.

8.18 The coarse-trim case's window missed the strong-side code
--------------------------------------------------------------

With the strong-side code the sequencer bench's coarse-trim case, whose
residual offset of 1.9 mV exceeds half a node step, found a code one above
its threshold, outside a window centred on the threshold less half a code.
The decision pair at the flip splits and keeps its bit there, as the plan
says. The case's window is now centred on the threshold plus half a code.

8.19 An awk comparison inside printf's arguments became a redirection
---------------------------------------------------------------------

The NRZ lane's record target wrote ``h >= 15`` among printf's arguments,
which awk read as output to a file named ``= 15``, so the first record's
result sentence was empty. The comparison now stands in parentheses, and an
empty verdict is written as such.

8.20 NRZ symbols failed the PAM4 symbols reader
-----------------------------------------------

An NRZ symbol at level 3 carries the data bit twice, which fails the PAM4
reader's Gray check of the level against its bits. NRZ symbols therefore go
in a file of their own, marked on its first line, which each reader refuses
in the other mode.

8.21 KLU met singular matrices from cold
----------------------------------------

With the KLU solver the serializer's cold operating point gave singular-matrix
warnings during gmin stepping, which the bench counts as a fault. KLU is used
only in decks that start from given node voltages: the serializer transient
from the operating point without draws, and the drawn level decks.
