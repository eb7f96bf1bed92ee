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

RESULTS_TABLE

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
common mode, with 40 ps edges and 50 ohm per side. The sixteen inputs of mux16to4 come from kit flip-flops
(sky130_fd_sc_hd__dfxtp_1) clocked by the lane's own clk_par and fed by PWL that changes half a clk_par period
after each edge. A short pre-run of the clock path finds the phase of clk_par for that PWL, and both runs
start the dividers from the same state. The driver is held at high impedance until 36 UI, then sends a
64-bit preamble and one 127-bit period of PRBS7, which the bench receiver compares at the far end after
finding the latency by correlation and the best sampling phase.

Until the link model picks it, the de-emphasis code is fixed at 26 (post tap of 26 units out of 80, 9.0 dB).
That code gave the largest worst-case inner eye in a pulse-response estimate of the channel with an ideal SST
source. Both impedance trim codes sit at mid code (32).

Energy per bit is the average supply power of clock_input, mux16to4, fullrate_stage and driver over the
compared bits, divided by the bit rate, and includes the termination current.

LANE_CPU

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
