.. ============================================================================
.. failures.rst
.. Design failures met, with cause and fix
.. ============================================================================

=======================
Lufrel design failures
=======================

Each failure below was met while building the first lane. It states what
failed, why, and what was changed.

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

3. Lane bench
=============

3.1 Hard switches stalled the stand-in lane
-------------------------------------------

The first behavioural stand-ins used ideal switches and if-then-else sources.
The time step collapsed at 1.69 ns and again at 13.19 ns, and the run never
finished. The stand-ins now use smooth tanh steps and a smooth conductance for
each latch, and the lane integrates with Gear's method. The stand-in lane then
ran 16.4 ns in 107 CPU seconds.

3.2 Operating point spent 90 seconds in gmin stepping
-----------------------------------------------------

The first transistor lane started with every 3 GHz phase low, which no running
clock ever shows, and both gmin stepping methods failed on the dynamic latch
nodes before source stepping converged. The operating point took 115 CPU
seconds. Every clock now starts in its running state, each node has 1 GOhm to
ground, and gmin stepping is skipped, so the operating point takes 26 CPU
seconds.
