# romux

romux is a 2.488 Gb/s NRZ transmitter slice for an OC-48-style line card, on SKY130 at 1.8 V. It takes a
32-bit word at 77.76 MHz from the framer and drives differential pads through a two-stage pipelined 4:1
selector serialiser and a segmented source-series-terminated (SST) driver with post-cursor de-emphasis and
impedance trim. The serialiser uses the pipelined phase-shift technique of "A 3.6-Gb/s 340-mW 16:1 Pipe-Lined
Multiplexer using 0.18 um SOI-CMOS Technology" (IEEE Journal of Solid-State Circuits, 2000, Section II-A),
with the selector devices sized for the junction capacitance of bulk CMOS.

```
clk_p/n 2.488 GHz --> clock_input: 100 ohm term, cml_stage x2, cml_to_cmos, clock_gate --> ck, ckb
                                                                                        |
word[31:0] 77.76 MHz --> logic --> data[15:0] 155.52 MHz --> mux16to4 --> d[3:0] 622 Mb/s
                                     ^ clk_par (ck/16)          ^ ck4 (ck/4)     |
                                     |                          |                v
                                     +------------------- fullrate_stage: divide4, pipeline flops,
                                                           NOR timing, selector4, retime 1 and 2
                                                                    | main, post (1 UI later)
                                                                    v
                          impedance_cal --> driver: predrivers, 80 SST units a side,
                                            pad_esd --> txp/txn --> channel --> far-end termination
```

The logic, impedance_cal, the link model and the layout of fullrate_stage are not built yet. Every row that
depends on them stands on the pending list (`signoff/pending`).

## Results

Every row of the locked limits (`signoff/romux.limits.toml`) is listed. The figures come from one run of
`.ci/run` on a clean clone of commit 5302878 on this machine, which ended `SIGNOFF OPEN`, and all of them
are from the schematic (no block is drawn yet). "Not yet built" marks a row whose bench belongs to a part
that does not exist yet. Rows marked stretch gate nothing.

| Row | Limit | At tt | Other corners | Source | State |
|---|---|---|---|---|---|
| prbs_typical | at most 0 errors | 0 of 127 | | schematic | met |
| prbs_bits_typical | at least 127 bits | 127 | | schematic | met |
| prbs_corners | at most 0 errors | 0 | 0 at ss, ss_cold and ff_cold; the lane stops at ff | schematic | pending |
| prbs_bits_corners | at least 127 bits | 127 | 127 at ss, ss_cold and ff_cold; none at ff | schematic | pending |
| eye_height | at least 150 mV | 332 mV | 256 (ss), 267 (ss_cold), 400 (ff_cold); none at ff | schematic | pending |
| eye_height_stretch | at least 200 mV | 332 mV | as eye_height | schematic | stretch |
| eye_width_stretch | at least 0.6 UI | 0.84 UI | 0.72 (ss), 0.72 (ss_cold), 0.91 (ff_cold); none at ff | schematic | stretch |
| energy | at most 28 pJ/bit | 20.2 pJ/bit | tt only | schematic | met |
| model_agreement | at most 15% | not yet built | | | pending |
| fullrate | at most 0 errors | 0 | 0 at every corner | schematic | met |
| fullrate_overspeed | at most 0 errors | 0 | 0, but 7 at ss_cold (see below) | schematic | stretch |
| deemph_zero | at most 0.1 dB | 0.0000 dB | at most 0.0001 dB | schematic | met |
| deemph_range | at least 6 dB | 12.86 dB | 12.82 to 12.87 dB | schematic | met |
| deemph_step | at most 1 dB | 0.913 dB | 0.903 to 0.919 dB | schematic | met |
| z_cal_up | 45 to 55 ohm | not yet built | | | pending |
| z_cal_down | 45 to 55 ohm | not yet built | | | pending |
| z_raw_up | reported | not yet built | | | stretch |
| z_raw_down | reported | not yet built | | | stretch |
| comparator_offset | within 15 mV | not yet built | | | pending |
| idle_current | at most 150 uA | not yet built | | | pending |
| model_eye_height | at least 150 mV | not yet built | | | pending |
| model_ber | log10 at most -12 | not yet built | | | pending |
| model_noise | at least 2 mV rms | not yet built | | | pending |
| model_jitter | at least 4 ps rms | not yet built | | | pending |
| model_bits | at least 1000000 | not yet built | | | pending |
| logic_bench | at most 0 failures | not yet built | | | pending |
| logic_cal_fail_case | at least 1 | not yet built | | | pending |
| logic_reset | at most 0 unknown outputs | not yet built | | | pending |
| wake | at most 16 word clocks | not yet built | | | pending |
| wake_codes | at most 0 changed codes | not yet built | | | pending |
| flow_routing | at most 0 violations | not yet built | | | pending |
| flow_setup_slow | at least 0 ns | not yet built | | | pending |
| flow_hold_slow | at least 0 ns | not yet built | | | pending |
| flow_setup_fast | at least 0 ns | not yet built | | | pending |
| flow_hold_fast | at least 0 ns | not yet built | | | pending |
| flow_derate | at least 5% | not yet built | | | pending |

At ff the lane stops in its first time steps with a time step too small in the driver. The trigger is the
pad-to-vdd ESD diode of pad_esd (the design failures list has the details), so the lane rows of every corner
stay pending until it is mended. After that run the full-rate bench was changed to load the stage with the
driver's own input stage instead of 30 fF per output. `signoff sim` of that bench then gave 0 errors at
every corner at the line rate and at 110% of it, including ss_cold.

The planted fault `tests/faults/post_not_inverted.patch` drives the post slices without inversion. It turns
deemph_range into a miss, and the fault check passed in the same run.

## Blocks

| Block | Contents | Figures at tt (schematic) |
|---|---|---|
| clock_input | 2 x 50 ohm res_high_po termination to a 2.5 pF MIM-decoupled common mode, cml_bias, two NMOS current-mirror CML stages (1.2 mA tails, 500 ohm loads), cml_to_cmos, clock_gate with a two-flop enable synchroniser on ungated ck | 1128 mVppd after the second stage, ck duty 48.6%, 8.0 mW, no runt on gating |
| mux16to4 | divide-by-4 on ck4 (Johnson counter), NOR and NAND timing generator, four transmission-gate 4:1 selectors, data[15:8] in latches and data[7:0] in flops closing on clk_par falling | 0 errors over 80 bits, 423 ps of setup at the D1 and D2 flops, 346 ps of hold at the D3 and D4 flops, 0.35 mW |
| fullrate_stage | divide4, first-rank flops each driving one NOR input, NOR timing generator, second-rank flops, transmission-gate selector4, retime flops for main and post | first-rank clock-to-Q 87 ps, NOR 52 ps, second-rank setup 72 ps, 1.7 mW |
| driver | per side six slices (1, 2, 4, 8, 16 movable units and 49 main units) of 4 kohm SST units, one binary trim cell of six legs per slice, predrivers with enable gating, pad_esd of 199 fF | 49.9 ohm pull-up and 50.4 ohm pull-down at mid code, 73.8 to 38.1 ohm over the trim range, 12.86 dB of de-emphasis at code 31 |

The clock_input and mux16to4 figures come from their development decks (`signoff sim signoff/romux.toml
clock_input`, `... mux16to4`), the fullrate_stage delays from the fullrate bench and its power from a hand
run of the stage, and the driver impedances from operating points of each slice. The CML swing, duty and
gating hold at all five corners in the clock_input deck (1035 mVppd and 48.1 to 50.6% at worst). The driver
trim step is about 1% at mid code but reaches 1.5% at the high-impedance end against the 1% of the plan,
which the impedance calibration will have to allow for.

## Running it

The project needs the tools of this machine on PATH: ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off tool that judges every row. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands on the pending list. Python packages are listed in
`requirements.txt`.

On a fresh machine, one command sets up and runs the lane at a corner, and one sets up and passes the tests:

```
make setup lane CORNER=tt
make setup test
```

`make lane` prints the bits sent, the bits compared, the errors and the far-end eye, and writes the far-end
eye to `build/lane/CORNER/eye.png`. CORNER must be one of the locked corners (tt, ss, ss_cold, ff, ff_cold).
`make test` runs pytest, then `signoff run` on every configuration in `signoff/`.

## Bit order

word[31] is sent first. Within data[15:0], data[15] is sent first. Each d line of mux16to4 carries every
fourth bit, and d[3] carries the first bit of each group of four.

| Line | Bits of data[15:0], in the order sent |
|---|---|
| d[3] (first) | 15, 11, 7, 3 |
| d[2] | 14, 10, 6, 2 |
| d[1] | 13, 9, 5, 1 |
| d[0] (last) | 12, 8, 4, 0 |

fullrate_stage latches d[1] and d[0] on the rising edge of ck4 and d[3] and d[2] on its falling edge, and
selects each pair two and three UI after its own latching edge. mux16to4 latches all sixteen inputs on the
falling edge of clk_par, half a period after the rising edge on which the logic launches them.

## Lane bench

The lane bench (`python3 -m romux.lane`, bench `lane` in `signoff/romux.toml`) runs 240 UI of the whole data
path on transistors at one corner. The bench clock is a 2.488 GHz differential source of 400 mVppd at 1.2 V
common mode, with 40 ps edges and 50 ohm per side. The 400 mVppd is the open-circuit level of the
source, so the terminated pads see about 200 mVppd. The sixteen inputs of mux16to4 come from kit flip-flops
(sky130_fd_sc_hd__dfxtp_1) clocked by the lane's own clk_par and fed by PWL that changes half a clk_par period
after each edge. A short pre-run of the clock path finds the phase of clk_par for that PWL, and both runs
start the dividers from the same state. The driver is held at high impedance until 36 UI, then sends a
64-bit preamble and one 127-bit period of PRBS7, which the bench receiver compares at the far end after
finding the latency by correlation and the best sampling phase.

Until the link model picks it, the de-emphasis code is fixed at 26 (26 of the 80 units on the post tap, 9.1 dB).
That code gave the largest worst-case inner eye in a pulse-response estimate of the channel with an ideal SST
source. Both impedance trim codes sit at mid code (32).

Energy per bit is the average supply power of clock_input, mux16to4, fullrate_stage and driver over the
compared bits, divided by the bit rate, and includes the termination current.

In that CI run the lane bench took 2550 CPU s at tt for 240 simulated UI, which includes a pre-run of
about 40 UI of the clock path. The other corners took 2494 to 2778 CPU s. That is about ten CPU seconds a UI,
against a budget of about one. The time goes mainly to device evaluation of some 1,600 MOSFETs, with the
sixteen kit flip-flops of the data source among them, at about 4 Newton iterations a time point.

### Bring-up on stand-ins

The lane was first closed with behavioural stand-ins (`spice/standin/`) for every block, and the stand-ins
were then replaced by the transistor levels one block at a time, with the lane rerun at tt after each swap.
The stand-in lane is the bench `lane_standin` in `signoff/romux.toml`, which no row uses. The figures below
come from `python3 -m romux.lane --corner tt --standin BLOCKS` during that bring-up, while some cells were
still being tuned. The last row equals the tt figures of the CI run above.

| Blocks on transistors | Errors | Eye height (mV) | Eye width (UI) | Energy (pJ/bit) | CPU s |
|---|---|---|---|---|---|
| none (every block a stand-in) | 0 | 392 | 0.88 | no supply current | 1047 |
| clock_input | 0 | 380 | 0.89 | 2.80 | 422 |
| clock_input, mux16to4 | 0 | 380 | 0.89 | 2.91 | 652 |
| clock_input, mux16to4, fullrate_stage | 0 | 365 | 0.88 | 3.84 | 954 |
| every block | 0 | 332 | 0.84 | 20.20 | 2296 |

The stand-in lane ran before the lane switched ngspice to its KLU solver, which cut about 30% of the CPU time.
Energy counts only the blocks on transistors, because the stand-ins draw no supply current.

![Far-end eye at tt](doc/eye_tt.png)

The eye above is the last row of the table (every block on transistors, schematic, tt), written by
`python3 -m romux.lane --corner tt --eye doc/eye_tt.png`.

## Channel

The channel is the project's own model, a package (12 mm, 85 ohm differential), a connector (8 mm, 110 ohm),
50 cm of 100 ohm differential stripline and a second connector. One table (`channel/backplane.toml`) feeds
both the SPICE ladder (`romux/channel.py --spice`) and the scikit-rf model. The ladder is built from coupled
LC cells of 4 mm with skin-effect (series R-L) and dielectric (shunt G-C) branches lumped every 12 mm. The far
end is 100 ohm differential with 200 fF per side, and the near-end pad capacitance is the driver's pad_esd.
No compliance with a standard is claimed.

![Channel loss](doc/channel_loss.png)

| Figure (from `tests/test_channel.py` and the channel's own runs) | Value |
|---|---|
| trace loss at 1.244 GHz, scikit-rf | 14.00 dB |
| trace loss at 1.244 GHz, ladder | 13.94 dB |
| whole channel loss at 1.244 GHz, scikit-rf | 14.35 dB |
| ladder against scikit-rf, up to 2.5 GHz | within 0.20 dB |
| ladder against scikit-rf, up to 5 GHz | within 0.69 dB |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, netlisted by `make netlist` into `build/xschem/` |
| `spice/` | hand-written SPICE levels above the leaf cells, one block a file, and behavioural stand-ins for the debug lane |
| `benches/` | ngspice decks for signoff and for block development |
| `channel/` | the channel's RLGC table |
| `romux/` | the lane script, the bench receiver, the channel model and the PRBS source |
| `tests/` | pytest, planted faults (`tests/faults/`) and test inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, plots |
