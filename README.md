# romux

romux is a 2.488 Gb/s NRZ transmitter slice for an OC-48-style line card, on SKY130 at 1.8 V. It takes a
32-bit word at 77.76 MHz from the framer and drives differential pads through a two-stage pipelined 4:1
selector serialiser and a segmented source-series-terminated (SST) driver with post-cursor de-emphasis and
impedance trim. The serialiser uses the pipelined phase-shift technique of "A 3.6-Gb/s 340-mW 16:1 Pipe-Lined
Multiplexer using 0.18 um SOI-CMOS Technology" (IEEE Journal of Solid-State Circuits, 2000, Section II-A),
resized for the junction capacitance of bulk CMOS.

```
clk_p/n 2.488 GHz --> clock_input: 100 ohm term, cml_stage x2, cml_to_cmos, clock_gate --> ck, ckb
                                                                                        |
word[31:0] 77.76 MHz --> logic (rtl) --> data[15:0] 155.52 MHz --> mux16to4 --> d[3:0] 622 Mb/s
                                           ^ clk_par (ck/16)          ^ ck4 (ck/4)     |
                                           |                          |                v
                                           +------------------- fullrate_stage: divide4, pipeline flops,
                                                                 NOR timing, selector4, retime 1 and 2
                                                                          | main, post (1 UI later)
                                                                          v
                                        impedance_cal (later) --> driver: predrivers, 80 SST units a side,
                                                                  pad_esd --> txp/txn --> channel
```

RESULTS_TABLE

## Running it

The project needs the tools of this machine on PATH: ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off tool that judges every row. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure stands on the pending list (`signoff/pending`).

On a fresh machine, one command sets up and runs the lane at a corner, and one sets up and passes the tests:

```
make setup lane CORNER=tt
make setup test
```

`make lane` prints the bits sent, the bits compared, the errors and the far-end eye, and writes the far-end
eye to `build/lane/CORNER/eye.png`. CORNER must be one of the locked corners (tt, ss, ss_cold, ff,
ff_cold). `make test` runs pytest, then `signoff run` on every configuration in `signoff/`.

LANE_NOTES
