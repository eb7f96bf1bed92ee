# romux

romux is a 2.488 Gb/s NRZ transmitter slice for an OC-48 line card, in SKY130 at 1.8 V. It takes a 32-bit
word at 77.76 MHz from the framer and drives a differential backplane through a two-stage 4:1 selector
serialiser and a segmented source-series-terminated (SST) driver with one post-cursor tap. The driver's
impedance is calibrated against an external resistor at bring-up and tracked in the background in data
mode. The final 4:1 stage uses the pipelined phase-shift technique of "A 3.6-Gb/s 340-mW 16:1 Pipe-Lined
Multiplexer using 0.18 um SOI-CMOS Technology" (IEEE Journal of Solid-State Circuits, 2000, Section II-A),
with its pass-transistor nodes sized for the junction capacitance of bulk CMOS. The full-rate stage is drawn
in Magic, and the other analog blocks are schematics. The logic is synthesisable SystemVerilog, placed and
routed by the kit's stock OpenROAD flow.

Status: not released. In the CI run on 2afe6d0 the drawn full-rate stage ended `SIGNOFF PASS` and the slice
ended `SIGNOFF OPEN`. The drawn stage does not yet hold 115% of the line rate at ss and ss_cold (row
fullrate_margin and item overspeed_extracted), the driver bench does not sweep the code register's skew yet
(code_update_skew), the clock's duty leaves 45 to 55% in 3 of 10 local-mismatch samples at ss
(clock_duty_mismatch), and CI costs more lane UI than its ceiling (ci_budget). Each of these stands on
`signoff/pending`. Every bench feeds each block from an ideal supply, because the slice's top level with its
supply domains, package and decoupling is not built yet.

| Parameter | Min | Typ | Max | Unit | Conditions |
|---|---|---|---|---|---|
| Line rate | | 2.48832 | | Gb/s | NRZ, word[31] sent first |
| Word clock (clk_word) | | 77.76 | | MHz | from the framer, always running |
| Supply (vdd) | 1.71 | 1.8 | 1.89 | V | |
| Temperature | -40 | | 85 | C | |
| Reference clock at the pads | 100 | | 800 | mVppd | 2.48832 GHz, AC-coupled, 60 ps edges |
| Output impedance, each side | 45 | 50 | 55 | ohm | after calibration |
| Calibration resistor (rext) | | 250 | | ohm | 0.1%, to vss |
| De-emphasis | 0 | | 12.96 | dB | 5-bit code, -20 log10(1 - 2k/80) by design |
| Energy | | | 28 | pJ/bit | tt, clock buffer to pad, termination included |
| Idle current, driver and full-rate stage | | | 150 | uA | ff, 1.89 V, 85 C |
| Wake from idle to error-free data | | | 16 | word clocks | codes unchanged |

## Block diagram

```
clk_p, clk_n --> clock_input: pad_esd, 200 ohm, 2 x 50 ohm to a 2/3 vdd tap,
2.48832 GHz      cml_bias, cml_stage x3, cml_to_cmos, clock_gate ----------> ck, ckb
                                                   ^ ck_en                      |
word[31:0] --> logic: regs, sequencer, cal_loop,   |                            |
77.76 MHz      prbs, mode_table, FIFO, gearbox ----+                            |
                 |                       ^                                      |
                 | data[15:0]            | clk_par (ck/16)                      v
                 v                       |                                      |
               mux16to4: divider, NOR and NAND timing, latches and     <-- ck4 (ck/4)
                         flops, four 4:1 selectors                              |
                 | d[3:0], 622 Mb/s                                             |
                 v                                                              v
               fullrate_stage: divide4 and shadow flops, first-rank flops, nor2,
                               second-rank flops, selector4, retime main and post
                                                                   | main, post
                                                                   v
  logic pu, pd, dem --> code_register (on ck) --> driver: predrivers, six slices of SST
                                                          units a side, trim cells,
                                                          pad_esd --> txp, txn
  logic rep_en, cmp_clk, cmp_sel, rep_pu, rep_pd --> impedance_cal: two pull-up replicas
                                                     and one pull-down, divider, select,
  logic <-- cmp_out ------------------------------------ StrongARM, pad rext
```

The clock input has three CML stages (`spice/clock_input.spice`), one more than the specification names,
because two left the converter's duty cycle following the input swing at 100 mVppd (design review, C6).
The slice has no
top-level netlist yet. The lane deck (`romux/lane.py`) joins clock_input, mux16to4, fullrate_stage,
code_register and driver and carries the top-level wire estimates, while impedance_cal runs in its own
benches. Each block is described in its design note in `doc/`.

## Results

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| prbs_typical, prbs_bits_typical | 0 errors, at least 127 bits | 0 of 127 | tt | extracted | CI 2afe6d0 |
| prbs_corners, prbs_bits_corners | 0 errors, at least 127 bits | 0 of 127 | every corner | extracted | CI 2afe6d0 |
| eye_height, eye_height_stretch | at least 150 mV, stretch 200 mV | 303.11 mV | ss_cold | extracted | CI 2afe6d0 |
| eye_width_stretch | at least 0.6 UI (stretch) | 0.734 UI | ss_cold | extracted | CI 2afe6d0 |
| energy | at most 28 pJ/bit | 23.19 pJ/bit | tt | extracted | CI 2afe6d0 |
| model_agreement | at most 15% | 6.63% | ss_cold | extracted against model | CI 2afe6d0 |
| fullrate | 0 errors | 0 | every corner | extracted | CI 2afe6d0 |
| fullrate_mismatch | 0 errors in each of 10 samples | 0 | ss_cold | extracted | CI 2afe6d0 |
| fullrate_overspeed | 0 errors at 110% (stretch) | 23 errors, missed | ss_cold | extracted | CI 2afe6d0 |
| fullrate_margin | 0 errors at 115% | not printed by the bench, pending | ss, ss_cold | extracted | |
| deemph_zero | at most 0.1 dB | 0.00 dB | every corner | schematic | CI 2afe6d0 |
| deemph_range | at least 6 dB | 12.82 dB | ss_cold | schematic | CI 2afe6d0 |
| deemph_step | at most 1 dB | 0.919 dB | ff_cold | schematic | CI 2afe6d0 |
| code_update_dip | at most 2% | 1.47% | ss | schematic | CI 2afe6d0 |
| code_update_skew | at most 2% | skew not swept yet, pending | | | |
| clock_low_swing_duty | 45 to 55% | 47.50% and 53.53% | ss_cold and ss | schematic | CI 2afe6d0 |
| clock_duty_mismatch | 45 to 55% in each of 10 samples | 48.59 to 58.27%, 3 of 10 outside, pending | ss | schematic | CI 2afe6d0 |
| z_cal_up | 45 to 55 ohm | 46.93 and 51.06 ohm | ss_cold and tt | schematic | CI 2afe6d0 |
| z_cal_down | 45 to 55 ohm | 49.06 and 50.15 ohm | ss and ff_cold | schematic | CI 2afe6d0 |
| z_raw_up, z_raw_down | reported only | 43.18 to 57.04 ohm, 41.76 to 60.60 ohm | ff_cold to ss | schematic | CI 2afe6d0 |
| comparator_offset | -15 to 15 mV, 3 sigma of 30 samples | -9.23 and 4.45 mV | ff and ss | schematic | CI 2afe6d0 |
| cal_closed_loop | at most 1 step | 1 step | ss, ff, ff_cold | schematic | CI 2afe6d0 |
| idle_current | at most 150 uA | 90.81 uA | ff | extracted stage, schematic driver | CI 2afe6d0 |
| model_eye_height | at least 150 mV | 285.51 mV | ss_cold | model | CI 2afe6d0 |
| model_ber | log10 at most -12 | -400.8 | ss_cold | model | CI 2afe6d0 |
| model_noise, model_jitter, model_bits | at least 2 mV, 4 ps, 1,000,000 bits | 2 mV rms, 4 ps rms, 1,000,000 bits | every corner | model | CI 2afe6d0 |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL | CI 2afe6d0 |
| logic_cal_fail_case, logic_cal_fail_missed | at least 1 flagged, 0 missed | 2, 0 | | RTL | CI 2afe6d0 |
| logic_background_fail | 0 missed | 0 | | RTL | CI 2afe6d0 |
| logic_bursty_drift, logic_cold_start, logic_clock_loss_missed | at most 10%, 0, 0 | 2.67%, 0, 0 | tt stand-ins | RTL | CI 2afe6d0 |
| logic_corners (project row) | 0 failures | 0 | calibration at every corner | RTL | CI 2afe6d0 |
| deemph_range_levels (project row) | at least 6 dB | 12.86 dB | tt | schematic | CI 2afe6d0 |
| model_eye_height_typical (project row) | at least 150 mV | 318.28 mV | tt | model | CI 2afe6d0 |
| wake, wake_codes | at most 16 word clocks, 0 codes changed | 14, 0 | | RTL | CI 2afe6d0 |
| flow_routing | 0 violations | 0 | | routed logic | CI 2afe6d0 |
| flow_unconstrained | 0 endpoints | 0 | both libraries | routed logic | CI 2afe6d0 |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.155 ns, 0.226 ns | slow library | routed logic | CI 2afe6d0 |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 2.172 ns, 0.139 ns | fast library | routed logic | CI 2afe6d0 |
| flow_derate | at least 5% | 5% | | routed logic | CI 2afe6d0 |
| fullrate, stage's own configuration | 0 errors | 0 | every corner | extracted, bench flops drawn | CI 2afe6d0 |

CI 2afe6d0 is one run of `.ci/run` on a clean clone of commit 2afe6d0 (empty HOME, 8 cores, a copy of the
shared documents beside it), which exited 0 after 2845 s with 380 tests passed.
"Extracted" means the full-rate stage extracted by Magic (capacitance only) with every other block on its
schematic, which is why signoff labels these rows "on the schematic". Model figures come from the link
model built on block runs of the same corner, and RTL figures from the logic in Icarus against the model.
The lane compares 127 bits at each corner, which proves no low error rate. The model's error rate is an
estimate at 2 mV rms of noise and 4 ps rms of random jitter. The recorded overspeed sweep finds the extracted stage
error-free to 105% at ss and ss_cold (doc/overspeed.rst, attempts in doc/overspeed_attempts.rst). The datasheet (`doc/datasheet.md`) gives every row at every corner.

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy and that must fail its row.
The faults aim at short benches or at project rows of one corner in `signoff/romux.toml`, so that a fault
does not rerun a long bench at five corners.

| Fault | Change | Row that must fail | Bench |
|---|---|---|---|
| post_not_inverted | post-tap predriver inputs take post in place of its inverse | deemph_range_levels (tt) | driver_levels |
| main_predriver_one_unit | the main slices' predrivers keep the one-unit size | model_eye_height_typical (tt) | model |
| pull_down_sense | the pull-down step reads the comparator with the pull-up sense | logic_bench | logic |
| pull_down_fail_ignored | a failed pull-down step goes on to wake | logic_cal_fail_missed | logic |
| background_no_walk_back | a background failure freezes the codes where it finds them | logic_background_fail | logic |
| flow_output_constraint | the output delays of data[15:0] are left out | flow_unconstrained | flow |
| selector_node_detour | the selector's shared node takes a detour to the block's end | fullrate (stage's configuration) | fullrate |

CI 2afe6d0 caught every one of the seven on the row named here.

## Pins

| Pin | Direction | Level | Coupling | Start-up and notes |
|---|---|---|---|---|
| clk_p, clk_n | in | 100 to 800 mVppd differential at the pads, 60 ps edges | AC, 100 nF a side on the board, terminated on chip by 2 x 50 ohm to a centre tap held at 2/3 vdd | the tap's bias charges the coupling capacitors with a time constant of 1.1 to 1.4 ms, and at ss_cold ck toggles only above about 0.64 V of pad common mode (DC coupling is not characterised) |
| clk_word | in | 1.8 V CMOS | DC | 77.76 MHz, must run whenever rst_n is high |
| rst_n | in | 1.8 V CMOS, active low | DC, asynchronous | registers accept writes from the third clk_word edge after rst_n rises |
| word[31:0] | in | 1.8 V CMOS | clk_word | word[31] sent first |
| reg_request, reg_write, reg_address[3:0], reg_write_data[15:0] | in | 1.8 V CMOS | clk_word | register port |
| reg_read_data[15:0] | out | 1.8 V CMOS | clk_word | valid the clock after a read request |
| txp, txn | out (pad) | SST, vdd to vss through 50 ohm a side | DC into a 100 ohm differential far end | high impedance until the sequencer raises drv_en, and in idle |
| rext | pad | near vdd/2 during a comparison | DC | 250 ohm, 0.1%, to vss |
| vdd, vss | supply | 1.8 V +- 5% | | every bench feeds each block from an ideal supply, with no package, bumps or on-die decoupling yet |

After rst_n rises the sequencer raises ck_en and stays in bias for at least 256 word clocks (3.3 us) and
until its clock detector has seen clk_par run. It then calibrates the pull-up and then the pull-down code,
and wakes the clocks into data, PRBS or idle. A clock whose coupling capacitors start uncharged needs about
1.2 ms at ss_cold before ck runs (design review, C4), and bring-up waits for it with no write from the host.
If no clock arrives within 10.1 ms the sequencer goes to fail with the driver off and status bit 10 set.
The start-up time and the lowest usable common mode of the clock input are not stated by a deck yet (C4).

In data and PRBS modes a clock that stops for 4 word clocks takes the idle path with the driver off and sets
the sticky status bit 9. The sequencer then waits in wake for up to 10.1 ms and resumes data when the clock
returns, or goes to fail with bit 10. The detector's limits are given in doc/logic.rst.

### Logic ports

The logic's own ports, including those that stay inside the slice:

| Port | Direction | Width | Timing | Function |
|---|---|---|---|---|
| rst_n | in | 1 | asynchronous | power-on reset, active low |
| clk_word | in | 1 | | framer clock, 77.76 MHz |
| word | in | 32 | clk_word | framer word, word[31] sent first |
| reg_request, reg_write | in | 1 each | clk_word | register access, a write when reg_write is 1 |
| reg_address | in | 4 | clk_word | register address |
| reg_write_data | in | 16 | clk_word | write data |
| reg_read_data | out | 16 | clk_word | read data, valid the clock after a read request and held |
| clk_par | in | 1 | | ck/16 from mux16to4, stopped in idle |
| data | out | 16 | clk_par rising | half-word to mux16to4, which captures it on the falling edge |
| dem | out | 5 | clk_par | de-emphasis code to the code register |
| pu, pd | out | 6 each | clk_par | driver impedance codes to the code register |
| ck_en | out | 1 | clk_word | clock gate enable, high in bias, wake and data |
| drv_en | out | 1 | clk_word | driver enable (0 is high impedance) |
| rep_en | out | 1 | clk_word | replica power |
| cmp_clk | out | 1 | clk_word | comparator clock, clk_word/8 inside a comparison window |
| cmp_sel | out | 1 | clk_word | 0 selects the rext node (pull-up step), 1 the stack node (pull-down step) |
| rep_pu, rep_pd | out | 6 each | clk_word | replica codes |
| cmp_out | in | 1 | asynchronous | comparator output latch, synchronised by two flops |

### Registers

The driver codes reset to de-emphasis 0 and impedance 32 and 32.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | mode | read/write | [1:0] 0 data (framer), 1 PRBS7, 2 PRBS31, 3 idle | 0 |
| 0x1 | deemph | read/write | [4:0] de-emphasis code, 0 to 31 | 0 |
| 0x2 | override_up | read/write | [6] enable, [5:0] pull-up code to the driver | 0x20 |
| 0x3 | override_down | read/write | [6] enable, [5:0] pull-down code to the driver | 0x20 |
| 0x4 | control | write | [0] writing 1 recalibrates; reads as 0 | |
| 0x5 | status | read | [2:0] state (0 reset, 1 bias, 2 cal_up, 3 cal_down, 4 data, 5 idle, 6 wake, 7 fail), [4] calibration done, [5] calibration failed, [6] wake time-out, [7] FIFO error, [8] background calibration failed, codes frozen, [9] clock lost (sticky), [10] clock time-out | |
| 0x6 | codes | read | [5:0] loop pull-up code, [13:8] loop pull-down code | 0x2020 |

## Running it

The project needs these tools on PATH: ngspice 45 with KLU, xschem, Magic, Netgen, KLayout with its Python
module under `$PYTHON_EXE`, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off tool that judges
every row, which is installed on the machine and is not part of this repository. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.
Python packages are listed in `requirements.txt` and installed by `make setup`.

One command sets up and runs the transistor lane at a corner, and one sets up and runs every check:

```
make setup lane CORNER=ss
make setup test
```

`make lane` builds what the lane needs, draws and extracts the full-rate stage, and runs signoff's own lane
bench at the corner (`signoff sim signoff/romux.toml lane --corner CORNER --out build/lane/CORNER`), so its
figures are signoff's. `romux/bench_figures.py` then prints the bench's log with the bits sent and compared,
the errors and the far-end eye, and fails when one of these is missing. The far-end eye is copied to
`build/lane/CORNER/eye.png`. CORNER is one of tt, ss, ss_cold, ff and ff_cold. `make model` runs signoff's
model bench in the same way, with its compared bits from BITS.

`make setup lane CORNER=c` was run once at each corner, each on its own clean clone of 611b892 with an empty
HOME, the five side by side on 8 cores. Every run ended with exit status 0 and every lane row met. The figures
come from the schematic with the full-rate stage extracted by signoff, and the codes from the logic run
against the model at that corner.

| Corner | Errors | Bits compared | Eye height | Eye width | Energy | Model error | Codes (de-emphasis, up, down) | Wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 127 | 352.49 mV | 0.844 UI | 23.19 pJ/bit | 1.14% | 27, 33, 33 | 1019 s |
| ss | 0 | 127 | 313.72 mV | 0.797 UI | 20.99 pJ/bit | 2.10% | 28, 48, 55 | 897 s |
| ss_cold | 0 | 127 | 303.11 mV | 0.734 UI | 20.07 pJ/bit | 6.63% | 28, 45, 39 | 1094 s |
| ff | 0 | 127 | 378.58 mV | 0.875 UI | 27.47 pJ/bit | 1.16% | 27, 24, 26 | 1045 s |
| ff_cold | 0 | 127 | 381.48 mV | 0.859 UI | 25.80 pJ/bit | 0.88% | 27, 20, 16 | 1159 s |

`make test` is what CI runs (`.ci/run` installs the Debian packages that the build calls and then runs
`make setup` and `make test`). It runs `signoff run` on every configuration in `signoff/` at once while the
logic's flow is built beside them, then pytest, then the datasheet into `build/datasheet`, so a run that
leaves a figure out fails there. Each configuration's run folder records the commit that it ran on.

| Target | Does |
|---|---|
| `make netlist`, `make channel`, `make synth`, `make layout` | what the benches need: xschem netlists, the channel ladder, Yosys synthesis, the full-rate stage drawn, extracted and matched in netgen (seconds) |
| `make flow` | the logic through the stock sky130hd OpenROAD flow into `build/flow` |
| `make lane CORNER=c` | signoff's lane bench at one corner, into `build/lane/c` |
| `make model BITS=1000000 CORNER=c` | signoff's model bench at one corner (eye, error-rate estimate and bathtub), into `build/model/c` |
| `make cal` | the logic's cocotb bench in Icarus |
| `make test` | every signoff configuration, pytest and the datasheet |
| `make datasheet` | `doc/datasheet.md` and its plots from the last signoff run in `build/signoff` |
| `make ci-cost [CI_TIME=file]` | CI's cost table from the last signoff run in `build/signoff` |
| `make overspeed`, `make replica-mismatch`, `make lane-step`, `make crossed`, `make latch-timing`, `make idle-slice` | recorded runs outside CI, each written into its note in `doc/` |
| `make clean` | removes `build/` |

## Benchmark

CI's cost is a measurement and gates nothing. It is counted in lane UI, the total CPU of `.ci/run` divided by
the lane's own CPU seconds a UI at tt in the same run, because CPU seconds do not carry between machines.
The ceiling is 5,000 lane UI once the repairs, the top level and the loopback are in, with a wall time under
60 minutes on 8 cores.

| Run (`.ci/run` under `/usr/bin/time`, clean clone, empty HOME, 8 cores) | Wall time | CPU s (user and system) | Lane at tt (CPU s a UI) | Lane UI |
|---|---|---|---|---|
| 2afe6d0, every bench on its own runs | 2845 s | 17,402 (17,084 and 318) | 3.32 | 5242 |
| 81f73f5, with a store of runs shared between benches | 2973 s | 18,103 | 3.91 | 4630 |
| 73acf87, on another machine of the same kind, with the same store | 1614 s | 9,827 | 2.42 | 4061 |

The lane's transient in that run took 3.320 CPU s a UI at tt, 2.889 at ss, 3.575 at ss_cold, 3.617 at ff
and 4.024 at ff_cold. The run on 2afe6d0 is over the ceiling before the top level and the loopback are in, which stands on
`signoff/pending` as ci_budget. Its cost by bench and fault, from `make ci-cost` on that run's folders:

| Part of the run on 2afe6d0 | Runs | CPU s | Lane UI | CPU from |
|---|---|---|---|---|
| lane, 5 corners, with its own block runs, model and logic | 5 | 5,119 | 1,542 | own count |
| model, 5 corners | 5 | 790 | 238 | own count |
| zcal, 5 corners | 5 | 532 | 160 | own count |
| logic, every case on the tt stand-ins | 1 | 624 | 188 | estimate, 2 jobs at once |
| logic_corners, calibration on every corner's stand-ins | 1 | 621 | 187 | estimate, 2 jobs at once |
| fullrate, slice's configuration, 5 corners and 10 mismatch samples | 15 | 1,406 | 423 | estimate |
| fullrate, stage's configuration, 5 corners | 5 | 617 | 186 | estimate |
| driver, 5 corners with the update runs | 5 | 1,231 | 371 | estimate |
| clock_input, 5 corners and 10 mismatch samples | 15 | 1,539 | 464 | estimate |
| comparator, 5 corners of 30 samples | 150 | 397 | 120 | estimate |
| impedance_cal, idle, driver_levels | 11 | 352 | 106 | estimate |
| faults pull_down_sense, pull_down_fail_ignored, background_no_walk_back (logic bench each) | 3 | 1,792 | 540 | estimate |
| fault selector_node_detour (stage's configuration) | 1 | 632 | 190 | estimate |
| faults main_predriver_one_unit, post_not_inverted, flow_output_constraint | 3 | 238 | 72 | own count and estimate |
| flow, built beside signoff, and its bench | 2 | 514 | 155 | own count |
| signoff's own steps (cells, DRC) | | 26 | 8 | estimate |
| rest of CI (netlists, layout, synthesis, pytest, datasheet) | | 968 | 292 | remainder of the total |
| total | | 17,402 | 5,242 | `/usr/bin/time` |

`make ci-cost` (`romux/ci_cost.py`) makes such a table from a finished run in `build/signoff`, in CPU s and in
lane UI against the lane's CPU s a UI at tt from the same run. The lane ends its log with `lane at CORNER: X
CPU s a UI`, and zcal and model print the CPU of their own ngspice runs. signoff records no CPU, so a run
whose bench prints none is costed by its busy time in signoff's -j slots and marked as an estimate; the logic
benches run two Icarus cases at once, so their estimates can be low by up to half. With CI_TIME naming a file
that holds `/usr/bin/time`'s output for `.ci/run`, the table adds the rest of CI and the whole run.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, netlisted by `make netlist` into `build/xschem/` |
| `spice/` | hand-written SPICE levels above the leaf cells, one block a file, and behavioural stand-ins (`spice/standin/`) for the debug lane |
| `layout/` | the full-rate stage and its leaves in Magic Tcl, the extraction script and the layout picture's generator |
| `benches/` | ngspice decks for signoff and for block development |
| `channel/` | the channel's RLGC table |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's OpenROAD configuration, constraints and timing script |
| `dv/` | the logic's cocotb testbench and the logic run that feeds the lane |
| `romux/` | the ngspice runner, the lane and model benches, block runs, the replica sweep, the bench receiver, the channel model, the PRBS sources, the flow bench, CI's cost table and the datasheet generator |
| `tests/` | pytest, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `signoff/` | the sign-off configurations, the locked limits, the pending list and the configurations of recorded runs |
| `doc/` | the datasheet, design notes, the design review, design failures, recorded sweeps and plots |

| Note in `doc/` | Contents |
|---|---|
| `datasheet.md` | every row at every corner, budgets, idle, plots and open items, generated by `make datasheet` |
| `clock_input.rst`, `mux16to4.rst`, `fullrate_stage.rst`, `driver.rst`, `impedance_cal.rst` | the blocks, with the full-rate stage's layout and the driver's code register |
| `channel.rst`, `model.rst`, `logic.rst`, `flow.rst`, `idle.rst` | the channel, the link model, the logic with its bench, the logic's flow and constraints, idle |
| `lane_step.rst`, `fullrate_bench.rst` | the lane bench and the fullrate bench |
| `design_review.rst`, `failures.rst` | the design review's findings and the design failures met |
| `overspeed_attempts.rst`, `code_update_attempts.rst` | attempts behind rows on `signoff/pending` |
| `overspeed.rst`, `idle_slice.rst`, `replica_mismatch.rst`, `crossed_corners.rst` | recorded runs, written by `make overspeed`, `make idle-slice`, `make replica-mismatch` and `make crossed` |

The crossed-corner record (ff transistors at 1.71 V and 85 C, and each process with the other's R and C at
both temperatures) was made in 4fd9a11, before the clock pads, the third CML stage and the code register,
and has not been run since.
