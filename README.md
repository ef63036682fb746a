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
 sequencer,      |  pad_inductor <--- sst_segment <--- predriver <--- tap_select   x14 a side
 tracking        |  (P and N)         (7 MSB + 7 LSB segments, tap selects)
    ^       codes|---> code_register x4 a side (clk_word fall) ---> trim switches
    |            |        |
    |            |        +---> 200 fF pads ---> channel (8 dB at 6 GHz) ---> receiver, 50 Ohm a side
    +-- cmp_q <--|-- strongarm <-- sense_switch <-- ref_ladder, replica_leg x2 (replica codes), pads
```

## 2. Results

The logic finds the trim codes on the link model, which bench blocks builds at
each corner from its own transistor runs, and the model chooses the FIR on its
own far-end eye over a whole PRBS15 period, with the serializer's timing.
Bench blocks measures the driver at those codes, and bench lane runs the whole transistor lane at the codes, tap selects and FIR found.
The table below gives the figures at each corner from the clean-clone CI run
of `bash .ci/run` on commit 88f32e2. Each comes from the transistor
schematic unless it says model, and no layout is drawn. The return loss at
the passive crossings spreads resistors and capacitors against the
transistors (0.8 and 0.9 for fast passives, 1.2 and 1.1 for slow), and the
temperature ramp runs 0 to 105 °C in 5 ms both ways on the model with the
transistor tables of both ends.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Bit errors, PRBS7 through the lane | 0 of 310 | 0 of 308 | 0 of 310 | 0, at least 254 bits | lane |
| Far-end eye height, smallest of three | 65.2 mV | 59.1 mV | 69.1 mV | at least 15 mV | lane |
| Far-end eye width at the slicer thresholds | 0.52 UI | 0.48 UI | 0.52 UI | at least 0.30 UI | lane |
| Model's eye height against the lane's (model) | 2.7 % | 2.9 % | 2.1 % | at most 20 % | lane |
| IBIS-AMI eye height against the lane's, from the view kit alone at its own best phase (pyibis-ami) | 2.8 % | 0.9 % | 2.9 % | at most 20 % | lane |
| Same, read at the lane's sampling phase | 4.2 % | 2.2 % | 4.3 % | | lane |
| Energy, IP supply with clock buffers | 0.241 pJ/bit | 0.216 pJ/bit | 0.277 pJ/bit | at most 0.6 pJ/bit at tt | lane |
| FIR chosen by the model on PRBS15 | [0 15 -5]/20 | [0 15 -5]/20 | [0 15 -5]/20 | | blocks |
| Far-end eye height on the lane's record at that FIR (model) | 63.5 mV | 60.8 mV | 67.7 mV | | lane |
| Far-end eye over a PRBS15 period (model) | 47.5 mV, 0.36 UI | 44.0 mV, 0.36 UI | 51.6 mV, 0.36 UI | at least 15 mV, 0.30 UI | blocks |
| Same, Gray map with 1/(1+D) precoding (model) | 46.5 mV, 0.33 UI | 44.2 mV, 0.39 UI | 50.1 mV, 0.33 UI | at least 15 mV, 0.30 UI | blocks |
| Same, NRZ at 12 Gb/s, FIR [0 16 -4]/20 (model) | 237 mV, 0.84 UI | 226 mV, 0.84 UI | 251 mV, 0.84 UI | at least 15 mV, 0.30 UI | blocks |
| Error rate at 1 ps and 1 mV rms (model estimate) | 10^-19.0 | 10^-19.4 | 10^-20.0 | at most 10^-12 (stretch) | blocks |
| Codes found by the logic, strong side of the step (model) | 32 33 32 33 | 53 50 53 50 | 20 21 20 21 | about 32, 8 to spare | blocks |
| Calibration and trim time (model) | 6.2 us | 6.2 us | 6.2 us | at most 100 us | blocks |
| Swing into 100 Ohm, FFE off | 0.709 Vppd | 0.674 Vppd | 0.749 Vppd | at least 0.38 Vppd | blocks |
| Level ratio | 0.987 | 0.977 | 0.992 | at least 0.95 | blocks |
| Output impedance per side, four levels | 49.0 to 51.7 Ohm | 49.2 to 53.5 Ohm | 48.4 to 50.0 Ohm | 45 to 55 Ohm | blocks |
| Impedance over a 0 to 105 °C ramp, tracking on (model) | 48.3 to 52.3 Ohm | 48.9 to 54.0 Ohm | 48.0 to 50.7 Ohm | 45 to 55 Ohm | blocks |
| Same ramp, codes held (model) | 46.9 to 54.8 Ohm | 45.8 to 57.4 Ohm | 46.5 to 52.0 Ohm | | blocks |
| Checker errors over both ramps (model) | 0 | 0 | 0 | 0 | blocks |
| Impedance at the codes that tracking reached | 49.0 to 52.0 Ohm | 49.2 to 53.5 Ohm | 48.4 to 50.0 Ohm | 45 to 55 Ohm | blocks |
| Differential return loss, 0.1 to 6 GHz | 18.4 dB | 19.4 dB | 17.5 dB | at least 10 dB | blocks |
| Return loss at the passive crossings, wires x1 and x2 | 16.8, 15.0 dB (fast), 20.8, 18.3 dB (slow) | 15.9, 14.3 dB (fast passives) | 21.2, 18.6 dB (slow passives) | at least 10 dB | driver_calibrated |
| Bit errors through code steps 31-32-31 and 47-48 under PRBS7 | 0 | 0 | 0 | 0 | codestep |
| Far-end eye height through the code steps | 79.3 mV | 65.4 mV | 94.0 mV | at least 15 mV | codestep |
| Largest tap error at [-3 14 -3]/20 | 0.021 | 0.019 | 0.020 | at most 0.03 | blocks |
| Driver capacitance at its node | 167 fF | 167 fF | 166 fF | at most 80 fF (budget) | blocks |
| AMI pulse response from the view kit alone against the link model's (pyibis-ami) | 1.5 % | 2.7 % | 1.1 % | at most 5 % of peak | blocks |
| 4:1 crossing spread, rising and falling together, 50 % duty | 2.28 ps | 2.89 ps | 2.10 ps | at most 3 ps (budget) | serializer |
| Same, phases at 47 % and 53 % duty (three-cycle record) | 1.67, 1.60 ps | 1.02, 1.17 ps | 1.57, 1.66 ps | at most 3 ps (budget) | serializer |
| 4:1 crossing spread, each edge apart | 1.41 ps | 2.67 ps | 1.19 ps | at most 2 ps (budget) | serializer |
| Level ratio, worst of 10 mismatch seeds | 0.964 | | | at least 0.95 | mismatch |
| Output impedance over 10 mismatch seeds | 48.2 to 52.1 Ohm | | | 45 to 55 Ohm | mismatch |
| Far-end eye width, worst mismatch seed (model) | 0.47 UI | | | at least 0.30 UI | mismatch |
| Logic bench failures of 62 cases | 0 | | | 0 | logic |
| Unknown outputs after reset, RTL and gate netlist | 0 | | | 0 | logic |
| Violations of the logic: router, antenna, slew, capacitance, fanout, unconstrained | 0 | | | 0 | flow |
| Worst slack at the slow and fast Liberty corners, 5 % derate, 20 ps clock skew | 0.036, 0.023 ns | | | at least 0 | flow |

The datasheet (doc/datasheet.rst) gives every row at every corner, and
signoff/pending lists every row that is not met, with its best figure. The
driver capacitance, the window crossing spread of each edge apart at ss, the
segment skew at ff, the tap skew over the mismatch seeds and the CPU time of
bench blocks, the lane, the serializer, the mismatch seeds, the flow and the
whole CI miss budgets of the plan. `make lane-nrz` ran the transistor lane at
tt in NRZ mode once: 257 mV and 0.91 UI with no bit error (doc/lane_nrz.txt).

## 3. Use

Two commands cover normal work. The first runs the typical lane and prints its
results. The second builds everything and passes the tests, and is the one
that CI runs.

```
make lane      # whole transistor lane at tt (and at tt with doubled wire loads)
make check     # build, unit tests, then the whole sign-off
```

`make lane` takes about 35 minutes, since its two runs go in parallel and
each needs some 32 CPU minutes: bench blocks and the link model first, then
the lane itself. It names each step of each run as it starts, passes on all
that `signoff sim` prints, and ends with a table of the figures the lane
printed. It fails when a run does not finish, when a bit is
wrong, or when a row is missed that signoff/pending does not hold open.

`make serializer` and `make driver` run those block benches at tt. Bench
codestep steps the driver's codes across their worst carries under PRBS
data, bench driver_calibrated finds the codes and reads the return loss at
the passive crossings, and bench frontend also runs the front end and the
driver on one supply network. `make plots` redraws the channel plots, the far-end eye at each corner from
the last whole sign-off and the model's bathtub (it needs gnuplot and
ImageMagick). `make crossed` runs the shortest bench
of each block at the crossed corners (doc/crossed_corners.rst), `make
sweep-wires` runs every bench at both wire scales and corners, `make
sweep-temperature` measures the driver with codes held between 0 and 105 °C,
`make sweep-mismatch` runs bench mismatch on 50 seeds and records them in
doc/sweep_mismatch.txt, `make lane-nrz` runs the transistor lane at tt in NRZ
mode (about 35 CPU minutes) and records it in doc/lane_nrz.txt, and
`make rtl-lint` and `make rtl-test` check the logic in Verilator, Yosys and
Icarus. `make views` regenerates the IBIS file from bench views at tt, ss and
ff, `make kit` puts the IBIS file, the AMI parameter file and library, the
package's four-port file and a text on their use in build/kit for a board
team, `make flow` takes the logic through the OpenROAD flow and draws the routed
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
