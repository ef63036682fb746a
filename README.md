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

The logic left of the dashed line is SystemVerilog in `rtl/`. It runs in the
link model and in Icarus, and the transistor benches feed its outputs from
their own sources.

```
 tx_word[31:0]   |  16 lines      8 lanes         24 retimed copies    6 streams, q and qb
 750 MHz         |  1.5 GHz       3 Gb/s          3 Gb/s               12 GBd
 --------------- | ---------> latch_mux2 x8 ---> retime_latch x28 ---> mux4 x6 --------+
 PRBS, Gray map, |  (RTL 2:1)   (ckh, ckhb)      (ck0..ck270)         (ck0..ck270)     |
 registers,      |                                                                     v
 sequencer       |      pad P <--- sst_segment <--- predriver <--- tap_select   x14 a side
    ^            |      pad N <--- (7 MSB + 7 LSB segments, trim codes, tap selects)
    |            |        |
    |            |        +---> 200 fF pads ---> channel (8 dB at 6 GHz) ---> receiver, 50 Ohm a side
    +-- cmp_q <--|-- strongarm <-- sense_switch <-- ref_ladder, replica_leg x2, pads
```

## 2. Results

The logic finds the trim codes on the link model, which bench blocks builds at
each corner from its own transistor runs, and the model chooses the FIR on its
own far-end eye over a whole PRBS15 period, with the serializer's timing. Bench blocks measures the driver at those codes, and bench
lane runs the whole transistor lane at the codes, tap selects and FIR found.
The table below gives the typical figures. Each comes from the transistor
schematic unless it says model, and no layout is drawn.

| Figure | tt | Limit | Run |
|---|---|---|---|
| Bit errors, PRBS7 through the lane | 0 of 310 bits | 0, at least 254 bits | `signoff sim signoff/lufrel.toml lane --corner tt` |
| Far-end eye height, smallest of three | 63.3 mV | at least 15 mV | same |
| Far-end eye width at the slicer thresholds | 0.44 UI | at least 0.30 UI | same |
| Model's eye height against the lane's (model) | 1.6 % | at most 20 % | same |
| Energy, IP supply with clock buffers | 0.232 pJ/bit | at most 0.6 pJ/bit | same |
| FIR chosen by the model | [0 16 -4]/20 | | same |
| Codes found by the logic (model) | 31, 31, 31, 31 | about 32, 8 to spare | `signoff sim signoff/lufrel.toml blocks --corner tt` |
| Calibration and trim time (model) | 6.2 us | at most 100 us | same |
| Swing into 100 Ohm, FFE off | 0.700 Vppd | at least 0.38 Vppd | same |
| Level ratio | 0.989 | at least 0.95 | same |
| Output impedance per side, four levels | 50.5 to 52.6 Ohm | 45 to 55 Ohm | same |
| Differential return loss, 0.1 to 6 GHz | 10.6 dB | at least 10 dB | same |
| Largest tap error at [-3 14 -3]/20 | 0.010 | at most 0.03 | same |
| Error rate at 1 ps and 1 mV rms (model estimate) | 10^-15.9 | at most 10^-12 (stretch) | same |
| Driver capacitance at each pad | 129 fF | at most 80 fF (budget) | same |
| IBIS-AMI eye height against the lane's (model on the IBIS view) | 0.68 % | at most 20 % | `signoff sim signoff/lufrel.toml lane --corner tt` |
| AMI pulse response against the link model's (model) | 1.28 % of peak | at most 5 % | `signoff sim signoff/lufrel.toml blocks --corner tt` |
| IBIS waveforms against a rerun of their bench | 0.000 mV | at most 5 mV | `signoff sim signoff/lufrel.toml views --corner tt` |
| Level ratio, worst of 10 mismatch seeds | 0.9655 | at least 0.95 | `signoff sim signoff/lufrel.toml mismatch --corner tt` |
| Output impedance over 10 mismatch seeds | 49.6 to 52.8 Ohm | 45 to 55 Ohm | same |
| Far-end eye width, worst mismatch seed (model) | 0.406 UI | at least 0.30 UI | same |
| Logic bench failures of 35 cases | 0 | 0 | `signoff sim signoff/lufrel.toml logic` |
| Routing violations of the logic | 0 | 0 | `signoff sim signoff/lufrel.toml flow` |
| Worst slack at the slow and fast Liberty corners, 5 % derate | 0.027 ns, 0.023 ns (hold) | at least 0 | same |

The datasheet (doc/datasheet.rst) gives every row at every corner, and
signoff/pending lists every row that is not met, with its best figure. The
driver capacitance, the window crossing spread at ss and ff, the segment skew
at ff, the tap skew over the mismatch seeds and the CPU time of the lane, the
mismatch seeds, the flow and the whole CI miss budgets of the plan.

## 3. Use

Two commands cover normal work. The first runs the typical lane and prints its
results. The second builds everything and passes the tests, and is the one
that CI runs.

```
make lane      # whole transistor lane at tt (and at tt with doubled wire loads)
make check     # build, unit tests, then the whole sign-off
```

`make lane` takes about 30 minutes, since its two runs go in parallel and
each needs some 28 CPU minutes: bench blocks and the link model first, then
the lane itself. It names each step of each run as it starts, passes on all
that `signoff sim` prints, and ends with a table of the figures the lane
printed. It fails when a run does not finish, when a bit is
wrong, or when a row is missed that signoff/pending does not hold open.

`make serializer` and `make driver` run those block benches at tt, and
`make plots` redraws the channel plots, the far-end eye at each corner from
the last whole sign-off and the model's bathtub (it needs gnuplot and
ImageMagick). `make crossed` runs the shortest bench
of each block at the crossed corners (doc/crossed_corners.rst), `make
sweep-wires` runs every bench at both wire scales and corners, `make
sweep-temperature` measures the driver with codes held between 0 and 105 °C,
`make sweep-mismatch` runs bench mismatch on 50 seeds and records them in
doc/sweep_mismatch.txt, and
`make rtl-lint` and `make rtl-test` check the logic in Verilator, Yosys and
Icarus. `make views` regenerates the IBIS file from bench views at tt, ss and
ff, `make flow` takes the logic through the OpenROAD flow and draws the routed
block, and `make datasheet-rows` writes the datasheet's table of rows from the
last whole sign-off.

The project needs these tools beside a C++17 compiler, CMake and GNU Make:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every transistor and channel simulation |
| Verilator 5 | the logic inside the link model |
| Icarus Verilog 13 | the logic's reset test and self-checks |
| Yosys with read_slang | the logic's synthesis check |
| ASAP7 kit in `$PDK_ROOT` | BSIM-CMG models and the kit buffer cells of the benches |
| OpenROAD flow in `$FLOW_HOME` | the logic's synthesis, placement and routing (platform asap7) |
| Python 3 with venv | pyibis-ami 10.0.0, fetched by `make venv`, loads the IBIS and AMI views |
| `signoff` | the project's sign-off |

`signoff run signoff/lufrel.toml` judges the design against the
specification's locked limits and the project's own rows. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending with its reason.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, hand-written SPICE |
| circuits/parents/ | serializer, driver side, calibration front end and lane top, included by the benches |
| rtl/ | the logic: PRBS, checker, Gray map, registers, sequencer, 2:1 stage |
| benches/ | lane, blocks, serializer, driver, front-end and logic benches, the channel model and its check |
| model/ | C++ link model around the Verilated logic, measurement library and tools |
| tools/ | channel, window-margin and flow-report measurement tools |
| views/ | IBIS file and its generator, Tx AMI library and its parameter file |
| flow/ | the logic's OpenROAD flow script, settings and constraints |
| tests/ | behavioural stand-ins, logic benches, planted faults and test inputs |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
