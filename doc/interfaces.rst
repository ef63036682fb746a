.. ============================================================================
.. interfaces.rst
.. Interfaces between logic, model and benches
.. ============================================================================

=====================================
Lufrel calibration interfaces
=====================================

The calibration work meets at three interfaces: the ports and registers of the
logic, the block tables that the link model reads, and the calibration file
that the lane takes from the model. They are fixed here so that the front
end, the logic, the model and the benches can be built apart.

1. Logic
========

1.1 Ports
---------

The logic top is the module ``lufrel_logic`` in ``rtl/lufrel_logic.sv``. Its
ports are listed in the following table. Every output but ``reg_rdata`` is
registered.

========================================  =========  ========  ==============================================================
Port                                      Direction  Width     Function
========================================  =========  ========  ==============================================================
clk_word, clk_half                        in         1         750 MHz and 1.5 GHz, coherent, rising edges aligned
rst_n                                     in         1         reset, asserted low, released on clk_word
reg_addr, reg_wdata, reg_write            in         6, 16, 1  register write on clk_word
reg_rdata                                 out        16        register read, combinational from reg_addr
tx_word                                   in         32        mission data when the pattern is data
rx_word                                   in         32        checker input on clk_word, symbols in tx_word order
line                                      out        16        latch mux inputs, launched on the clk_half rise
code_mpu, code_mpd, code_lpu, code_lpd    out        6         driver trim codes, active high, bit 0 the smallest leg
code_rpu, code_rpd                        out        6         replica codes, searched apart from the driver's
msel, lsel                                out        14        tap selects, bits 2k and 2k+1 are sel0 and sel1 of segment k
cmp_trim                                  out        7         comparator offset trim, 64 at reset
sense_sel, sense_swap                     out        2, 1      sensed pair and input swap
cmp_strobe                                out        1         comparator clock, clk_word/8, high for 4 cycles
cmp_q, cmp_qb                             in         1         comparator outputs, each through two flops
cal_enable                                out        1         replicas, ladder and comparator on
cal_done, cal_error                       out        1         sequence finished, or stopped with its cause
========================================  =========  ========  ==============================================================

The port ``rx_word`` is an addition to the plan's table. It carries sliced
symbols back to the checker, in the link model and in a loopback test.

Line i (i = 0 to 7) is MSB latch mux i/2 input d(i mod 2), and lines 8 to 15
are the LSB latch muxes in the same order. In each clk_half cycle eight
symbols s0 to s7 are sent, and latch mux j takes s(j) on d0 and s(j+4) on d1.
Symbol k of a word takes word bits 2k+1 (first bit) and 2k, and the first
half of the word (symbols 0 to 7) goes out in the first clk_half cycle.

Segment k (k = 0 to 6) of each group has size 1, 1, 2, 2, 4, 4 and 6
twentieths. Its select bits (sel0, sel1) are main (0, 0), pre (1, 0) and
post (0, 1). The pair (1, 1) is never driven: a register write that holds it
is stored as main for that segment.

At reset the driver and replica codes are 32, ``cmp_trim`` is 64, ``line``, ``sense_sel``,
``sense_swap``, ``cmp_strobe``, ``cal_enable``, ``cal_done`` and
``cal_error`` are 0, and ``msel`` and ``lsel`` hold the reset value of FIR_M
and FIR_L.

1.2 Sensing and comparator
--------------------------

The sensed pair is chosen by ``sense_sel`` as listed in the following table.
With ``sense_swap`` low the first node of the pair goes to the comparator's
``inp`` and the second to ``inn``. With it high they are exchanged.

=========  ================  ================
sense_sel  First node        Second node
=========  ================  ================
0          VDD/2             VDD/2
1          node A            VDD/2
2          node B            VDD/2
3          pad P             pad N
=========  ================  ================

A working comparator gives ``cmp_q`` high and ``cmp_qb`` low when

    v(inp) - v(inn) + cmp_offset_v + (cmp_trim - 64) * cmp_trim_step_v > 0

and the reverse otherwise, with ``cmp_trim_step_v`` near +1.5 mV, so a higher
code makes ``cmp_q`` more likely. The block table gives both figures and the
output polarity (section 2). The outputs are sampled at the end of the
strobe's high half, after the synchronisers, and a decision counts only when
they differ. The offset left after step 0 lies within one trim step.

The replicas take ``code_rpu`` and ``code_rpd``, which no driver segment
reads. Replica A has its pull-up on and its pull-down off, and replica B has
both on.

1.3 Sequence
------------

The sequence starts when reset is released and again on a write of
``cal_start``. Each search is a binary search from mid-code. A step waits the
settling time of register SETTLE, plus the two cycles that the lines take to
reach the pins, after a change of code, sensed pair or driver state, and one
strobe period after a change of ``sense_swap`` alone, because the swap moves
only the comparator's input capacitance. In steps 2 to 4 each decision is
taken with ``sense_swap`` low and high, and the decision taken with the swap
high is inverted before the two are compared. A pair that disagrees keeps the
bit. A search that ends at either end of its range stops in the error state.
The steps are listed in the following table.

====  =============  =========  =====================================  ====================================
Step  Name           sense_sel  Code searched                          First node above second node means
====  =============  =========  =====================================  ====================================
0     offset trim    0          cmp_trim, 7 bits                       lower cmp_trim
1     self-test      3          none, levels 3 and 0, both swaps       expected at level 3, wrong at level 0
2     pull-up        1          code_rpu                               lower the pull-up code
3     pull-down      2          code_rpd                               raise the pull-down code
4     ratio trim     3          t, 6 bits, t - 32 added to both LSB    lower t
                                codes
5     mission        none       none                                   none
====  =============  =========  =====================================  ====================================

Steps 2 and 3 search on the replica lines alone. Each search ends on the last
code whose network is still weaker than its target, and the code found is the
one above it, the first code past the flip; a search that ends at code 0 or 63
stops in its error state instead. The replica line keeps the code found. On
the last decision of step 2 the driver takes it as ``code_mpu`` and
``code_lpu``, and on the last decision of step 3 as ``code_mpd`` and
``code_lpd``, so the pads carry no trial code of these steps. The pull-up then
sits up to one step below 50 Ohm. Step 3 searches the pull-down against
replica B's pull-up at the code that step 2 found, so the pull-down can sit up
to two steps below 50 Ohm. Step 4 then searches the driver's LSB codes on the
pads.

The self-test expects ``cmp_q`` high with the swap low and low with it high
at level 3, and the reverse at level 0. A comparator stuck at either level or
with swapped outputs runs the offset trim to a rail first and stops there
with cause 1. During the ratio trim each trial LSB code is held within 0 to
63, because a code found near 52 at ss would otherwise leave the range on the
second trial, and cause 5 is raised only when the final t is at a rail or
puts an LSB code outside 0 to 63.

In step 1 every line carries the level and every segment takes the main
stream. In step 4 the MSB lines are low and the LSB lines high, every LSB
segment takes the main stream, and MSB segments 0 and 4 (5/20 of the group)
take the pre stream. In steps 0, 2 and 3 the selects hold FIR_M and FIR_L. In
mission mode the selects come from FIR_M and FIR_L. In the error state
``cal_enable`` is low, the strobe stops and the codes are held.

The error causes in STATUS are listed in the following table.

=====  ===========================================================
Cause  Meaning
=====  ===========================================================
0      none
1      offset trim ended at a rail
2      self-test read a wrong decision
3      pull-up search ended at a rail
4      pull-down search ended at a rail
5      ratio trim ended at a rail, or an LSB code would leave 0 to 63
6      no valid decision (cmp_q equal to cmp_qb) within TIMEOUT strobes
=====  ===========================================================

1.4 Impedance tracking
----------------------

Tracking runs in mission mode once TRACK enables it and the sequence has
ended with ``cal_done`` high and ``cal_error`` low. One interval after that,
and then one interval after the start of each pass, a pass raises
``cal_enable`` and repeats steps 0, 2 and 3 on the replicas. It never repeats
the self-test or the ratio trim, which drive the pads. The pattern, the lines
and the tap selects do not change during a pass, and STATUS keeps the
sequence's own result with step 5.

A pass that ends well moves each driver code by at most one step on one
clk_word edge. ``code_mpu`` moves toward the step 2 code and ``code_mpd``
toward the step 3 code, and ``code_lpu`` and ``code_lpd`` move by the same
step as their MSB codes, so that they keep the offset that the ratio trim
found. Each code is held within 0 to 63. A pass that ends at a rail or
without a valid decision within TIMEOUT strobes leaves the driver codes as
they were, and TRACK_STATUS records its cause with the codes of section 1.3.
``cal_enable`` falls at the end of every pass.

The front end and the replicas draw about 9.8 mW while on. A pass at the
reset SETTLE and TIMEOUT lasts at most 6952 clk_word cycles (31 decisions,
each after up to 15 missed strobes), so the interval has a floor of 278 units
of 1024 cycles, which keeps tracking under 0.01 pJ/bit at 24 Gb/s. A longer
SETTLE or TIMEOUT lengthens the pass, and the interval should then grow with
it.

1.5 Registers
-------------

The registers are listed in the following table. Fields not named read 0.

=======  ============  ======  ================================================================
Address  Name          Access  Fields
=======  ============  ======  ================================================================
0x00     CONTROL       rw      [0] cal_start (reads 0), [2:1] pattern: 0 data, 1 PRBS7, 2 PRBS15, 3 data,
                               [3] binary map, [4] 1/(1+D) precoding, [5] NRZ (over bits 3 and 4)
0x01     STATUS        ro      [0] cal_done, [1] cal_error, [5:2] cause, [9:6] step, all 0 while a start waits
0x02     CODES_M       ro      [5:0] code_mpu, [13:8] code_mpd
0x03     CODES_L       ro      [5:0] code_lpu, [13:8] code_lpd
0x04     TRIM          ro      [6:0] cmp_trim
0x05     FIR_M         rw      [13:0] mission msel, reset value: the setting [-3 14 -3]/20
0x06     FIR_L         rw      [13:0] mission lsel, same reset value
0x07     SETTLE        rw      [15:0] clk_word cycles of settling, reset 150 (200 ns)
0x08     TIMEOUT       rw      [15:0] strobes allowed for one valid decision, reset 16
0x09     CHECK_ERRORS  ro      [15:0] checker bit errors, saturating, cleared on a pattern or mode change
0x0A     CHECK_STATUS  ro      [0] locked, [1] all-zero stream
0x0B     TRACK         rw      [0] tracking enable, reset 0, [15:1] interval in 1024 clk_word cycles, floor and reset 278
0x0C     TRACK_STATUS  ro      [7:0] passes ended (wraps), [8] last pass good, [12:9] cause of the last failed pass, [13] pass running
0x0D     REPLICA       ro      [5:0] code_rpu, [13:8] code_rpd
=======  ============  ======  ================================================================

A value written to the interval of TRACK below 278 is stored, read back and
used as 278.

The reset value of FIR_M and FIR_L is the setting [-3 14 -3]/20 (0x0099):
segments 0 and 2 (3/20) on pre, segments 1 and 3 (3/20) on post and segments
4 to 6 (14/20) on main.

A start clears cal_done, cal_error, the cause and the step on the clk_word
edge that takes it.

1.6 Data modes
--------------

Bits 3 to 5 of CONTROL set the data mode, and the reset value 0 is
Gray-mapped PAM4. With bit 3 the bit pairs 00, 01, 10 and 11 give levels 0 to
3 in order. With bit 4 each symbol y(k) is sent as x(k) - y(k-1) mod 4 after
either map, y(k-1) being the last symbol sent, and the checker undoes it as
x(k) = y(k) + y(k-1) mod 4. With bit 5 each word carries 16 bits, bit 2k+1 of
the word sets both level bits of symbol k, so that only levels 0 and 3 are
sent at 12 Gb/s, and the checker compares 16 bits a word. The precoder sits
ahead of the drive-state selection, so the self-test's and the trim's
constant levels are never precoded. The checker restarts on every change of
pattern or mode.

2. Block tables
===============

Bench blocks writes one table a corner, ``blocks.txt`` in its run folder, for
the link model. Every line is ``name = value`` in SI units, or a table row
``name index value``. Conductances are taken with VDD/2 across each network.
The entries are listed in the following table.

==========================  =================================================================
Entry                       Meaning
==========================  =================================================================
corner, vdd, temp           corner name, supply (V), temperature (C)
ref_ohm                     bench reference resistance used
load_ohm                    differential load of the level and trim runs
cmp_offset_v                comparator offset at trim 64 (V) in the expression of section 1.2
cmp_trim_step_v             change per trim code (V) in the expression of section 1.2
cmp_polarity                +1 when cmp_q is high and cmp_qb low with inp 50 mV above inn at
                            trim 64, -1 when reversed, 0 when both are equal
g_rep_pu CODE S             replica pull-up conductance, 64 rows
g_rep_pd CODE S             replica pull-down conductance, 64 rows
g_mpu, g_mpd CODE S         one side's MSB group, every segment conducting, 64 rows each
g_lpu, g_lpd CODE S         one side's LSB group, 64 rows each
==========================  =================================================================

The second pass, at the codes found, adds the sensed node voltages
(``node_a_v``, ``node_b_v``, ``trim_diff_v``), the four static levels, the
mean crossing of each serializer output by window and edge, and the pulse
files. A pulse file holds two columns, time (s) and differential voltage (V),
sampled every UI/64 and at least 110 UI long. Its first line names the group,
the tap setting, the end (near or far) and the codes. Time 0 is the launch of
the isolated symbol at the serializer pins.

3. Calibration file
===================

The link model writes ``calibration.txt`` for the lane, one ``name = value``
a line, listed in the following table.

=========================  ==============================================================
Name                       Meaning
=========================  ==============================================================
code_mpu .. code_lpd       trim codes read from the logic's outputs after the sequence
cmp_trim                   comparator trim found
msel, lsel                 mission tap selects as 14-bit decimal numbers
fir_pre, fir_post          chosen FIR, twentieths of each group
cal_done, cal_error        the logic's outputs at the end of the sequence
cause                      error cause from STATUS
cal_time_us                time from reset release to cal_done, absent when in error
=========================  ==============================================================

A sequence that stops in error writes no ``cal_time_us``, and the lane does
not run on its codes. The model stops a sequence that has neither finished nor
stopped in error after 1 ms of logic time, and then writes ``cal_done`` and
``cal_error`` as 0 and no ``cal_time_us``.

4. Lane symbols
===============

The stimulus tool writes the symbols that the lane sends, one symbol a line,
for the measurement tool to check. In the lane's default PAM4 mode each line
gives the symbol's index, its level and its two Gray-mapped bits. With
``LANE_MODE=nrz`` the file's first line starts with ``# nrz``, each line gives
the index, the level (0 or 3) and the data bit twice, and the measurement
tool takes ``--mode nrz``. It then reads a two-level eye, with the height at
the common phase and the width at the one threshold midway between the two
level means, and counts one bit a symbol. A PAM4 file read as NRZ, or an NRZ
file read as PAM4, fails.
