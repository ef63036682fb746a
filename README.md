<!-- ======================================================================== -->
<!-- README.md                                                                -->
<!-- Lufrel PAM4 transmitter slice                                            -->
<!-- ======================================================================== -->

# Lufrel

Lufrel is a 12 GBd PAM4 transmitter slice (24 Gb/s) for the host side of a
switch ASIC, designed on the ASAP7 predictive FinFET models at 0.70 V ±5 % and
0 to 105 °C. It is a pre-layout design. Its output stage is a segmented
source-series-terminated (SST) driver whose 3-tap FIR has independent MSB and
LSB tap weights and a trimmable MSB-to-LSB ratio. Every block of the data path
is a hand-written transistor netlist, and the whole lane carries a PRBS7
through pads and the project's own channel model in ngspice.

## 1. Block diagram

The blocks left of the dashed line are logic, which is not built yet. The lane
bench feeds their outputs from its own sources.

```
 tx_word[31:0]   |  16 lines      8 lanes         24 retimed copies    6 streams, q and qb
 750 MHz         |  1.5 GHz       3 Gb/s          3 Gb/s               12 GBd
 --------------- | ---------> latch_mux2 x8 ---> retime_latch x28 ---> mux4 x6 --------+
 PRBS, Gray map, |  (RTL 2:1)   (ckh, ckhb)      (ck0..ck270)         (ck0..ck270)     |
 registers, loops|                                                                     v
                 |      pad P <--- sst_segment <--- predriver <--- tap_select   x14 a side
                 |      pad N <--- (7 MSB + 7 LSB segments, trim codes, tap selects)
                 |        |
                 |        +---> 200 fF pads ---> channel (8 dB at 6 GHz) ---> receiver, 50 Ohm a side
```

## 2. Results

The table below gives the figures of the first lane with every trim code held
at 32 and the FFE at [3 14 3] twentieths in both groups, because the
calibration loops do not exist yet. Every figure comes from the transistor
schematic (no layout is drawn), with the run that made it.

| Figure | tt | Limit | Run |
|---|---|---|---|
| Bit errors, PRBS7 through the lane | 0 of 308 bits | 0, at least 254 bits | `signoff sim signoff/lufrel.toml lane --corner tt` |
| Far-end eye height, smallest of three | 23.9 mV | at least 15 mV | same |
| Far-end eye width, smallest of three | 0.31 UI | at least 0.30 UI | same |
| Energy, IP supply with clock buffers | 0.235 pJ/bit | at most 0.6 pJ/bit | same |
| Far-end eye height, wire loads doubled | 22.9 mV | at least 15 mV (stretch) | same, wire_scale = 2 |
| Lane CPU time | 965 to 1380 s | 900 s (budget) | two clean-clone CI runs |
| Swing into 100 Ohm, FFE off, code 32 | 0.710 Vppd | at least 0.38 Vppd | `signoff sim signoff/lufrel.toml driver --corner tt` |
| Level ratio, code 32 | 0.992 | at least 0.95 | same |
| Output impedance per side, code 32 | 48.9 to 51.1 Ohm | 45 to 55 Ohm | same |
| Taps from the near-end pulse response | −0.151, 0.706, −0.142 | within 0.03 of −0.15, 0.70, −0.15 | same |
| Driver capacitance at each pad | 118 fF | at most 80 fF (budget) | same |
| Smallest 4:1 window margin before and after | 1.70 and 1.22 UI | at least 0.5 UI (budget) | `signoff sim signoff/lufrel.toml serializer --corner tt` |

The datasheet (doc/datasheet.rst) gives every corner, and signoff/pending lists
every row that is not met or not built yet. At ss, with the driver held at
code 32 (61 to 67 Ohm a side), the far-end eye is 7.4 mV by 0.19 UI and misses
both eye rows. The first cut also misses these budgets of the plan: the eye
budget of 30 mV and 0.40 UI at tt, the lane CPU time of 15 minutes a corner,
the lane size of about 1,450 transistors (it has 1,740), the driver
capacitance of 80 fF (118 fF) and the tap skew of 2 ps at ss (4.1 ps). The driver figures are taken at a
fixed code, so they do not yet stand for the specification's rows, which are
measured after calibration.

## 3. Use

Two commands cover normal work. The first runs the typical lane and prints its
results. The second builds everything and passes the tests, and is the one
that CI runs.

```
make lane      # whole transistor lane at tt (and at tt with doubled wire loads)
make check     # build, unit tests, then the whole sign-off
```

`make lane` takes about 20 minutes, since its two runs go in parallel and
each needs some 17 CPU minutes. It names each step of each run as it starts,
passes on all that `signoff sim` prints, and ends with a table of the figures
the lane printed. The rows whose parts are not built yet (model_agreement and
ami_agreement) have no value, and it lists them apart. It fails when a run
does not finish, when a bit is wrong, or when a row is missed that
signoff/pending does not hold open.

`make serializer` and `make driver` run those block benches at tt, and
`make plots` redraws the channel plots and the far-end eye from the last lane
run (it needs gnuplot and ImageMagick).

The project needs these tools beside a C++17 compiler, CMake and GNU Make:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every transistor and channel simulation |
| ASAP7 kit in `$PDK_ROOT` | BSIM-CMG models and the kit buffer cells of the benches |
| `signoff` | the project's sign-off |

`signoff run signoff/lufrel.toml` judges the design against the
specification's locked limits and the project's own rows. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending with its reason.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, hand-written SPICE |
| circuits/parents/ | serializer, driver side and lane top, included by the benches |
| benches/ | lane, serializer and driver benches, the channel model and its check |
| model/ | C++ pattern, stimulus, eye, slicer and energy library with its tools |
| tools/ | channel and window-margin measurement tools |
| tests/ | behavioural stand-ins and the lane test on them |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
