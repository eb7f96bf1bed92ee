# romux

romux is a 2.488 Gb/s NRZ transmitter slice for an OC-48-style line card, on SKY130 at 1.8 V. It takes a
32-bit word at 77.76 MHz from the framer and drives differential pads through a two-stage pipelined 4:1
selector serialiser and a segmented source-series-terminated (SST) driver with post-cursor de-emphasis and
impedance calibration. The serialiser uses the pipelined phase-shift technique of "A 3.6-Gb/s 340-mW 16:1
Pipe-Lined Multiplexer using 0.18 um SOI-CMOS Technology" (IEEE Journal of Solid-State Circuits, 2000,
Section II-A), with the selector devices sized for the junction capacitance of bulk CMOS.

```
clk_p/n 2.488 GHz --> clock_input: 100 ohm term, cml_stage x2, cml_to_cmos, clock_gate --> ck, ckb
                                                                                        |
word[31:0] 77.76 MHz --> logic --> data[15:0] 155.52 MHz --> mux16to4 --> d[3:0] 622 Mb/s
                          ^          ^ clk_par (ck/16)          ^ ck4 (ck/4)     |
                          |          |                          |                v
                          |          +------------------- fullrate_stage: divide4, pipeline flops,
                          |                                NOR timing, selector4, retime 1 and 2
                          | cmp_out                                  | main, post (1 UI later)
                          |                                          v
                    impedance_cal: 3 replicas, divider,   driver: predrivers, 80 SST units a side,
                    select, StrongARM; pad rext           pad_esd --> txp/txn --> channel --> far end
```

The logic calibrates the driver's pull-up and pull-down codes against impedance_cal at bring-up and then
in the background, takes the de-emphasis code from a register, generates PRBS7 and PRBS31, and hands the
words to mux16to4 through an asynchronous FIFO and a 32:16 gearbox on clk_par. The link model picks the
de-emphasis code for the channel and stands in for the analog blocks in the logic's testbench.

The full-rate stage is drawn in Magic, and every lane, full-rate, model and idle figure is taken on its
extracted netlist, with the other blocks on their schematics. The logic is placed and routed by the kit's
stock OpenROAD flow. The datasheet (`doc/datasheet.md`, `make datasheet`) gives every row of the
specification at every corner from the last signoff run. Two items stand on the pending list
(`signoff/pending`): the drawn stage's margin at 115% of the line rate (row fullrate_margin, not measured
yet) and its overspeed shortfall (overspeed_extracted).

## Results

The figures come from one run of `.ci/run` on a clean clone of commit 81f73f5 on this machine (empty HOME,
8 cores), which exited 0. It ended `SIGNOFF PASS` for the drawn full-rate stage (`signoff/fullrate_stage.toml`)
and `SIGNOFF OPEN` for the slice (`signoff/romux.toml`), whose one failing item, fullrate_margin, stands on
the pending list because its bench does not print it yet. 37 of the 38 rows were met, and all four planted
faults and the layout fault were caught. A run on 432708c, which differs in how CI shares the cores and builds the flow and
in the lane's replica sweep running beside its clock-path run, gave the same figure for every row. The datasheet
(doc/datasheet.md), built by `make datasheet` from that run, gives every row of the locked limits with its
figure at each corner and what was simulated for it. Lane, full-rate and idle figures are taken on the
extracted full-rate stage (Magic, capacitance only) with the clock input, mux16to4, driver, impedance_cal and
the bench's own lone inverters on their schematics, which is why signoff labels these rows "on the
schematic". Model figures come from the link model built on block runs of the same corner, logic figures
from the RTL in Icarus, and flow figures from the routed logic.

| Figure | Worst over the corners | Limit |
|---|---|---|
| PRBS7 errors, transistor lane | 0 of 127 at every corner | at most 0 |
| far-end inner eye height | 301.41 mV (ss_cold) | at least 150 mV |
| far-end eye width (stretch) | 0.719 UI (ss_cold) | at least 0.6 UI |
| energy at tt | 22.82 pJ/bit | at most 28 pJ/bit |
| model against transistors, eye height | 7.17% (ss_cold) | at most 15% |
| full-rate stage alone, line rate | 0 errors at every corner, and in each of 10 mismatch samples at ss_cold | at most 0 |
| full-rate stage alone, 110% (stretch) | 23 errors (ss_cold), 0 elsewhere | at most 0 |
| full-rate stage alone, 115% at ss and ss_cold | not measured (pending) | at most 0 |
| de-emphasis range and largest step | 12.82 dB (ss_cold), 0.92 dB (ff_cold) | at least 6 dB, at most 1 dB |
| code update dip across the major carry | 1.47% (ss) | at most 2% |
| ck duty at 100 mVppd at the clock pads, AC-coupled | 47.50 to 53.53% | 45 to 55% |
| calibrated impedance, pull-up and pull-down | 46.93 to 51.06 ohm, 49.06 to 50.15 ohm | 45 to 55 ohm |
| comparator offset, 3 sigma of 30 samples | -9.23 mV (ff) to 4.45 mV (ss) | -15 to 15 mV |
| calibration closed on the transistor comparator | within 1 step of its sweep (ss, ff, ff_cold), 0 at tt and ss_cold | at most 1 step |
| idle current of driver and full-rate stage | 90.81 uA (ff) | at most 150 uA |
| model eye and log10 error rate, 1,000,000 bits | 285.51 mV and -401 (ss_cold) | at least 150 mV, at most -12 |
| logic bench failures, reset unknowns, wake | 0, 0, 13 word clocks with 0 codes changed | 0, 0, 16 |
| bring-up and background calibration failures missed | 0 of 4, 0 of 4 | 0, 0 |
| flow: route violations, setup and hold slack, derate | 0, 0.212 ns (slow setup), 0.179 ns (slow hold), 0.151 ns (fast hold), 5% | 0, at least 0, at least 5% |

The code register and the driver's equal code chains (Driver code updates) hold a one-step update across
the major carry to 0.77 to 1.47% outside its band at the bit centres, against 7.1% at ss_cold before them.
The drawn stage's margin at 115% (row fullrate_margin) waits for
the stage's redraw. The extracted stage is error-free to 105% of the line rate at ss and ss_cold, and
three attempts are recorded in doc/overspeed_attempts.rst.

## Blocks

| Block | Contents | Figures at tt (schematic) |
|---|---|---|
| clock_input | clock pads with pad_esd and 200 ohm of res_high_po in front of the gates, 2 x 50 ohm res_high_po termination to a 2.5 pF MIM-decoupled centre tap held at 2/3 vdd by a res_high_po divider (61 uA), cml_bias, three NMOS current-mirror CML stages (1.2 mA tails, 500 ohm loads), cml_to_cmos with its replica bias lifted, clock_gate with a two-flop enable synchroniser on ungated ck | 1217 mVppd after the third stage and ck duty 49.9% at 100 mVppd at the pads, 50.0% at 800 mVppd, 12.9 mW, no runt on gating |
| mux16to4 | divide-by-4 on ck4 (Johnson counter), NOR and NAND timing generator, four transmission-gate 4:1 selectors, data[15:8] in latches and data[7:0] in flops closing on clk_par falling | 0 errors over 80 bits, 423 ps of setup at the D1 and D2 flops, 346 ps of hold at the D3 and D4 flops, 0.35 mW |
| fullrate_stage | divide4 (two flops and an inverter pair) with four shadow flops that carry the first rank and the ck4 buffers, first-rank flops each driving one NOR input, NOR timing generator, second-rank flops, output-flop data flops, transmission-gate selector4, retime flops for main and post on a clock one inverter late; drawn in Magic | first-rank clock-to-Q 101 ps, NOR 52 ps, second-rank setup 76 ps on the extracted stage (79, 48 and 76 ps on the schematic with the earlier bench) |
| code_register | two flops sampling clk_par on ck, a nor2 and a flop making a one-UI load clock after clk_par falls, 17 latches for the pull-up, pull-down and de-emphasis codes | loads once a clk_par period, on the load clock from ck's rising edge, so an update reaches the switches between 0.25 UI before a data transition and 0.05 UI after it (ss_cold and ff_cold) |
| driver | per side six slices (1, 2, 4, 8, 16 movable units and 49 main units) of 4 kohm SST units, one binary trim cell of six legs per slice, predrivers with enable gating, pad_esd of 199 fF on the kit's ESD diodes, one buffer chain a code bit (three stages to 820 fF for the pull-up bits, two to 210 fF for the pull-down bits, the lower bits' switches topped up with spare inverters) | 50.0 ohm pull-up and 50.4 ohm pull-down at mid code, 73.8 to 38.1 ohm over the trim range, 12.86 dB of de-emphasis at code 31 |
| impedance_cal | three replicas of the driver's 16-unit slice, res_high_po divider at vdd/2, transmission-gate 2:1 select, StrongARM comparator with a NOR output latch, pad rext | threshold ratio 0.5000, 45 uA with the replicas off, 6.7 mA with them on, successive approximation on the transistor comparator at codes 33 and 33, the codes where its sweep crosses |
| logic | regs, sequencer, cal_loop, prbs, mode_table, four-word Gray FIFO, 32:16 gearbox with the code bundle crossing | 2236 sky130hd cells of 27191 um2 after routing, 483 of them flops (`make flow`) |

The clock_input and mux16to4 figures come from their development decks (`signoff sim signoff/romux.toml
clock_input`, `... mux16to4`), the fullrate_stage delays from the fullrate bench at tt in the CI run named in
Results (extracted) and from `signoff sim signoff/romux.toml fullrate --schematic` (schematic), the driver impedances from the zcal bench at mid code, and the impedance_cal
currents from its development deck (`signoff sim signoff/romux.toml impedance_cal`). The clock_input deck
drives the pads from an AC-coupled source (100 nF a side, 50 ohm, 60 ps edges) at 100 and 800 mVppd, loads ck
and ckb with the drawn full-rate stage, the 12 fF route estimates and 5 fF for the code register's pins, and measures after 6 ns, once the
coupling and the converter have settled, with KLU and a 10 ps maximum step. Its figures at every corner are in the table below.

| Corner | At the pads, low and high swing (mVppd) | CML swing after the third stage (mVppd) | ck duty at low and high swing (%) | ck rise and fall (ps) | Power (mW) | Gate errors |
|---|---|---|---|---|---|---|
| tt | 99.8, 799.0 | 1217 | 49.91, 50.04 | 45.5, 36.4 | 12.87 | 0 |
| ss | 107.2, 858.1 | 1118 | 53.53, 53.43 | 57.2, 42.8 | 10.46 | 0 |
| ss_cold | 104.9, 840.7 | 1189 | 47.50, 48.58 | 52.9, 38.1 | 10.03 | 0 |
| ff | 93.5, 748.4 | 1163 | 50.61, 49.77 | 41.8, 35.6 | 16.79 | 0 |
| ff_cold | 91.4, 731.2 | 1282 | 47.74, 47.96 | 36.2, 30.8 | 15.97 | 0 |

These are the clock_input bench of the CI run named in Results (clock path on its schematic, the extracted
full-rate stage as its load). The source is 200 and 1600 mVppd at 50 ohm a side, so the pads see less at
the fast corners, whose pad capacitance and termination are lower. Swing, edges, power and gate errors
are taken at the low swing.

## Full-rate stage layout

The full-rate stage is drawn in Magic by `layout/fullrate_stage.tcl`, which sources the leaf procedures
(`layout/flops.tcl`, `layout/gates.tcl`), places the leaves in five rows and draws every wire on explicit
tracks. Leaves are 7.40 um tall, abut left to right on a 0.46 um column grid and are never mirrored, and
the rows are 7.68 um apart. Each pin leaves on met2, vertically, to a met3 track, and two pins in one column
are joined on met2 alone. met2 straps at both ends tie the rails of every row to vdd and vss.

![Full-rate stage layout](doc/fullrate_stage_layout.png)

The counter sits in the middle row with its inverters, each shadow flop straight above or below the
counter pin that it copies, and each shadow's first-rank flops beside it or in the next row. The nors sit
between their two first-rank flops with the second rank beside them. The output block is on the right:
each pair of data flops has its ck4 buffers between them, selector4 sits between the data rows, and its
output goes straight into xretime_main's d. The clock pair runs in every clocked row with ck 2.4 um below
ckb, and the two spines are nine columns apart, so that ck and ckb never share neighbouring tracks.

| Port | Edge | Layer |
|---|---|---|
| ck, ckb | bottom (clock side) | met2 |
| d3, d2, d1, d0, ck4, ck4b | top (mux16to4) | met2 |
| main, mainb, post, postb | right (driver) | met3 |
| vdd, vss | straps at both ends | met2 |

`make layout` draws the stage and writes `build/layout/fullrate_stage.gds` and each leaf alone, extracts the
stage flat with capacitance only (`build/layout/fullrate_stage.spice`), runs netgen against
`spice/fullrate_stage.spice` with the leaves' xschem netlists and fails on any mismatch or size error, and
writes the picture above. `signoff run signoff/fullrate_stage.toml` checks the stage and every leaf alone
with Magic's full rules and the kit's KLayout deck, matches them in netgen, runs the fullrate bench on the
extracted stage at every corner, and plants the layout fault selector_node_detour, which takes serial out to
the left end of the stage. On a patched copy the fullrate row then counts 1 error at the line rate at
ss_cold (`signoff sim signoff/fullrate_stage.toml fullrate`), and the fault passed in the CI run named in
Results.

The stage is about 68.5 by 38.1 um (2616.5 um2, the figure fullrate_stage.area_um2). The wiring
capacitance below is from the extraction of the final drawing (capacitance only). The part inside the
leaves is the sum of the pin nets' capacitance in each leaf extracted alone, and the routing is the rest.
The estimates are the wire loads that the stage's netlist carried before it was drawn; nets added since
then had none.

| Net | Extracted (fF) | Inside the leaves (fF) | Routing (fF) | Estimate (fF) |
|---|---|---|---|---|
| ck | 53.8 | 32.7 | 21.1 | 12 (12 more on the route, now in the lane deck) |
| ckb | 55.7 | 35.3 | 20.4 | 12 (12 more on the route, now in the lane deck) |
| serial (selector4's shared node) | 4.1 | 2.4 | 1.7 | 2 |
| count_a | 5.0 | 3.6 | 1.5 | 5 |
| count_b | 5.2 | 3.5 | 1.8 | 4 |
| count_bb | 5.7 | 2.7 | 3.0 | 1 |
| count_ab | 2.5 | 1.4 | 1.2 | |
| shadow_a, shadow_an, shadow_b, shadow_bn | 5.9, 6.8, 5.1, 4.3 | 3.6, 3.6, 2.9, 2.9 | 2.3, 3.2, 2.2, 1.4 | |
| ck4, ck4b | 26.1, 25.6 | 12.0, 12.0 | 14.1, 13.6 | 4, 4 |
| retime_ck, retime_ckb | 16.8, 16.3 | 6.7, 7.3 | 10.1, 9.0 | |
| main | 6.7 | 2.0 | 4.6 | 2 |

The clock spine carries four to five times its estimate, most of it inside the flops (1.7 to 1.9 fF on
each clock pin of each flop), so clock_gate's output stage was doubled after the first extraction
(doc/failures.rst, fullrate_stage layout).

The fullrate bench on the extracted stage, from the CI run named in Results, against the schematic
(`signoff sim signoff/romux.toml fullrate --schematic` on c6193ee, with the bench's earlier PULSE and PWL
sources and 20 ps step). The bench now drives a tanh-clipped sine clock and smooth data and setup edges,
which set no breakpoints, with KLU and a 12 ps step at the line rate, and a mismatch sample runs the line
rate alone (doc/fullrate_bench.rst). Against the earlier bench this moved setup by 10 ps at ss and ff, where
the earlier 20 ps step was in error, and the other figures by at most 3 ps.

| Corner | Errors at the line rate, extracted | Errors at 110%, extracted | First-rank clock-to-Q, NOR, second-rank setup (ps), extracted | Same, schematic |
|---|---|---|---|---|
| tt | 0 | 0 | 101, 52, 76 | 79, 48, 76 |
| ss | 0 | 0 | 162, 62, 91 | 115, 57, 106 |
| ss_cold | 0 | 23 | 152, 74, 109 | 116, 62, 109 |
| ff | 0 | 0 | 77, 39, 66 | 61, 35, 60 |
| ff_cold | 0 | 0 | 70, 43, 58 | 55, 39, 59 |

The overspeed sweep (`make overspeed`, doc/overspeed.rst) finds the schematic error-free to 140% at ss and
135% at ss_cold, above the 125% that the divide-by-4 counter's repair had to reach. The extracted stage is
error-free to 105% at ss and ss_cold, short of the 115% it must hold. The drawn flop's internal wiring slows
its clock-to-Q by about a quarter at ss and limits the counter's loop first. Three attempts are recorded in
doc/overspeed_attempts.rst, and the shortfall stands on the pending list as overspeed_extracted. The stage's
own configuration (`signoff/fullrate_stage.toml`), whose lone bench flops are drawn as well, counts 0
errors at the line rate at every corner and, at 110%, 4 at ss and 39 at ss_cold in the same CI run.

## Impedance calibration

impedance_cal trims the driver's codes against an external 250 ohm, 0.1% resistor on pad rext. Each of its
three replicas is the driver's own 16-unit slice (sst_unit with m=16 and trim_sixteen) on the codes that the
logic gives it, with the other half of each leg held off, so that it is 250 ohm at the target. The first
pull-up replica drives rext. The second sits on the pull-down replica on a node of its own, so the
pull-down is trimmed against a pull-up replica and the comparator offset and divider error cancel in that
step. A res_high_po divider sets the threshold at vdd/2, a transmission-gate select picks the node, and a
StrongARM comparator decides on the rising edge of cmp_clk into a NOR latch that holds cmp_out. The
replicas conduct only while rep_en is high.

| Port | Direction | Function |
|---|---|---|
| rep_en | in | replicas on |
| cmp_clk | in | comparator clock from the logic (clk_word/8), deciding on its rising edge |
| sel | in | 0 selects the rext node (pull-up step), 1 the stack node (pull-down step) |
| pu5..pu0, pd5..pd0 | in | replica codes |
| rext | pad | external 250 ohm to ground |
| cmp_out | out | 1 when the selected node is above vdd/2, held between decisions |
| vdd, vss | | supply |

The zcal bench (`python3 -m romux.zcal`) sweeps the replicas and the driver through every code at its
corner and at both ends of the temperature range, finds the codes that the successive approximation
reaches with the comparator offset at +15 mV and at -15 mV, and reads the driver's impedance of each side
at those codes. The comparator bench finds the input offset of one mismatch sample by a search outward from the
threshold (steps from 3.2 mV doubling to 50 mV) and then bisection to 0.2 mV over the differential input,
each decision read 10 ns after the clock edge.

| Figure (schematic) | Value | Run |
|---|---|---|
| calibrated pull-up, each side, offset +15 and -15 mV | 46.93 to 51.06 ohm | zcal bench, CI run, every corner |
| calibrated pull-down, each side | 49.06 to 50.15 ohm | same |
| untrimmed at code 32, pull-up and pull-down | 43.18 to 57.04 ohm and 41.76 to 60.60 ohm | same |
| largest driver step over the codes that calibration reaches | 1.21% (ff, ff_cold) | `signoff sim signoff/romux.toml zcal --corner X`, every corner |
| comparator offset, mean and 3 sigma, 30 samples | -9.23 (ff) to 4.45 mV (ss) | comparator bench, CI run, every corner |
| replica copies, replica against driver, divider, 3 sigma at tt | 1.79%, 1.44%, 0.50% | `make replica-mismatch` (doc/replica_mismatch.rst) |

The impedance budget, per side against the specification's 10%, is in the datasheet (Budgets) with the
measured figure of each line. The code step line uses the largest step that calibration can reach at any
corner (1.21%) rounded up to the 1.5% that the driver reaches at the high-impedance end of its range, and
the replica lines are backed by the 30-sample mismatch run.

The replicas draw about 6.7 mA at tt while rep_en is high, and the background loop keeps them on 12.5% of
the time, which is about 1.5 mW against the 0.5 mW that the plan's energy budget gives them. The divider
draws 37 to 57 uA at all times. impedance_cal is not part of the lane, so its energy row leaves them out;
at tt they would add about 0.6 pJ/bit to the lane's energy.

With the codes held, the pull-down would drift to 42.7 ohm at ss and -40 C and to 56.6 ohm at ss_cold and
85 C (zcal bench), so the background calibration is what holds the impedance over temperature. In the
logic bench's drift case (-40 to 85 C in data mode) the impedance stays within 2.0% of 50 ohm.

## Driver code updates

The logic moves a driver code by at most one step per background update, and a step across the major
carry (31 to 32) switches bits 0 to 4 against bit 5, whose legs sit at code 0 (-10.4%) or 63 (+6.6%) while
the two disagree. The code register at the driver therefore loads all 17 code bits together and at a
data transition. Two dff cells sample clk_par on a local copy of ck's rising edge, a nor2 finds clk_par's
falling edge, and a third dff makes a load clock one UI wide, during which 17 mux_latch cells take the
codes. The logic launches the codes on clk_par's rising edge, so they have been still for half a clk_par
period when the latches open. In the driver every pull-up bit drives the same three-stage chain into about
820 fF and every pull-down bit the same two-stage chain into about 210 fF, the lower bits' switches topped
up with spare inverters, so the bits of an update switch together.

| Port | Direction | Function |
|---|---|---|
| ck, ckb | in | full-rate clock, one m=1 inverter on each |
| clk_par | in | the logic's code clock, sampled on ck |
| pu5..pu0, pd5..pd0, dem4..dem0 | in | codes from the logic, launched on clk_par's rising edge |
| pu5_held..dem0_held | out | codes to the driver, loaded once a clk_par period |
| vdd, vss | | supply, the driver's in the lane |

The driver bench steps the pull-up code 31 to 32 and back and the pull-down code 32 to 31 and back with
data running (0110 on main, de-emphasis code 27), one update a clk_par period, and places the eight updates
at every eighth of a UI against ck. It reads the level at every bit centre around each load against the
band between the settled levels of the old and new codes (row code_update_dip). The bench drives clk_par
at 8 UI a period, half the slice's rate, which the register does not see, and its update run takes a maximum
step of 40 ps (doc/code_update_attempts.rst, Bench cost). Runs of the same deck with every
step at every eighth of a UI (32 updates) are recorded in doc/code_update_attempts.rst.

## Link model

The link model (`romux/model.py`) runs the link bit by bit. At de-emphasis code k the driver is a source
whose resistance is the sum of the measured pull-up and pull-down impedances. Its open-circuit level has a
main tap, half the sum of the measured transition and repeated levels, times the current bit, and a post
tap, half their difference (negative), times the previous bit. Both are scaled from the 100 ohm bench load
to open circuit. The source drives the measured pad capacitance, the channel as a scikit-rf network built
from `channel/backplane.toml`, and the far-end termination of 100 ohm with 200 fF a side. Each level change
arrives with its tap's measured rising or falling edge, which the block run takes through the retime flops,
because mainb follows main by 25 to 43 ps. The driver gives no differential voltage until it is enabled.

The sampling phase is the one with the largest inner eye, searched every 1/16 UI and then every 1/64 UI
around the best. Each bit's margin at that phase is set against 2 mV rms of noise at the termination and
4 ps rms of random jitter times the waveform's slope there, and the error-rate estimate is the mean of the
Gaussian tail probabilities of all bits. It is an estimate at that noise and jitter, and no low error rate
is proved by a short transistor run. The model picks the code with the largest eye over codes 0 to 31.

The block runs (`romux/blocks.py`) are short ngspice runs that each bench makes again at its own corner:
the driver's levels at every code from one transient that holds each state for 3 ns, its impedances with
the pads forced to 0.75 and 0.25 of the supply, the pad capacitance from a differential probe at 1.244 GHz,
the edges through the retime flops, and the clock path's wake latency. The model bench calibrates first, on
the replica curves of its corner, so the model runs at the codes the logic would reach.

`make model BITS=1000000 CORNER=x` prints the error-rate estimate with the noise and jitter it assumes, the
eye and the code it picked. It then scans the sampling phase over one UI at that code and prints the
bathtub's opening at 1e-12.

| Corner | Eye (mV) | log10 BER estimate | Opening at 1e-12 (UI) | Code picked | Impedance codes (ohm) | Pad (fF) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 318.28 | -540.7 | 0.656 | 27 (9.67 dB) | 33 and 33 (49.5, 49.8) | 542 | 278 |
| ss | 286.86 | -463.6 | 0.625 | 28 (10.33 dB) | 48 and 55 (49.1, 49.1) | 451 | 239 |
| ss_cold | 285.51 | -400.8 | 0.562 | 28 (10.32 dB) | 45 and 39 (48.6, 49.2) | 491 | 250 |
| ff | 343.53 | -532.2 | 0.688 | 27 (9.68 dB) | 24 and 26 (49.2, 49.7) | 562 | 245 |
| ff_cold | 345.39 | -551.3 | 0.688 | 27 (9.68 dB) | 20 and 16 (49.2, 49.6) | 599 | 274 |

The table comes from the model bench of the CI run named in Results: the model over 1,000,000 bits of
PRBS31 after a 64-bit preamble, at 2 mV rms of noise and 4 ps rms of jitter, built on block runs of each
corner whose edge run steps the drawn retime flop. The opening is the width of sampling phase over which
the estimate stays at or below 1e-12, from a bathtub scan in steps of 1/32 UI (`bathtub.png` and
`bathtub.csv` in the run folder; the datasheet shows the one at ss_cold). The pad capacitance is the
effective value at 1.244 GHz, which includes the driver's own units and trim legs as well as pad_esd. The
CPU column includes the replica sweep, the block runs and the bathtub scan.

## Logic

The logic runs on two clocks. clk_word (77.76 MHz) comes from the framer and always runs. clk_par (155.52
MHz, ck/16 from mux16to4) is exactly twice clk_word at an arbitrary phase and stops in idle. The registers,
sequencer, calibration loop, PRBS source and mode table are on clk_word, so they keep working while the
serialiser clocks are stopped. The RTL is in `rtl/`, one module a file, and its testbench in `dv/`.

Words cross into clk_par through a four-word asynchronous FIFO with Gray pointers. The gearbox starts
reading once two words are in, and then reads one word every two clk_par cycles. It sends word[31:16] first
as data[15:0], and data[15] is the first bit. The write side never waits for room, because its view of the
read pointer lags by up to three words. The read side, whose view of the write pointer can only lag, flags
a read at a level of zero or above four.

The de-emphasis and impedance codes cross as one 17-bit bundle. A clk_word holding register stays still
while a load toggle passes two clk_par flops, and the clk_par code register then loads from it at a word
boundary and answers with a toggle of its own, so the driver only ever sees a whole bundle.

Every flop in both domains has an asynchronous power-on reset. Entering idle resets only the FIFO
pointers, their synchronisers and the 32:16 phase. The read side is reset asynchronously, and the write
side holds its pointer at zero until the released read side has been seen through two clk_word flops.

The sequencer runs reset, a bias wait of 256 word clocks, the pull-up step and the pull-down step, then wake
into data, or idle. A calibration step times out after 255 word clocks and wake after 63, and a time-out
leads to fail. Wake raises ck_en, waits until a two-edge clk_par count (cleared while ck_en is low) has been
seen through two flops, releases the FIFO, waits until reading has started and no code bundle is pending,
and raises drv_en.

The calibration loop is a 6-bit successive approximation ended by one more comparison, which fails only
when that comparison, at a code limit, still asks to go further. When either step fails, the loop codes, the
clk_word holding register and the driver codes keep the values they had before the step (the reset values
at power-on, the calibrated codes on a recalibration), and the sequencer stops in fail with ck_en, drv_en
and rep_en low. Each comparison takes a slot of 16 word clocks: the replica codes and select are set at its
start, rep_en is high for 8 word clocks, the comparator clock rises 4 word clocks after rep_en, and cmp_out
passes two flops before it is used.

In data mode the background loop runs one comparison in every four slots, so the replicas are on 12.5% of
the time. It cycles through four tests, the pull-up and the pull-down each at its code and at that code
plus one, and after every round of four it takes one bracket comparison, with the pull-up replica at code 0,
then at 63, then the pull-down replica at 0 and at 63. Both replicas are therefore bracketed once every 20
comparisons (1280 word clocks), about the time that a code needs for one step. A code moves one step only
after four answers in a row from the same test call for it, at a word boundary. Background updates stop
when idle is entered and resume when wake is complete.

A working replica and comparator answer differently at codes 0 and 63, while an open or shorted rext or a
stuck comparator gives one answer at both. A step count could not tell such a fault from drift, because
drift over the temperature range moves the pull-down 16 steps while the impedance leaves 10% about 10
steps from mid code. When a bracket pair gives one answer, or four answers in a row ask to move a code past
0 or 63, the loop raises status bit 8, stops comparing and walks both codes back, one step a slot, to the
last codes at which a code and the next one gave different answers. A pull-down pair counts only when it
was stacked on that pull-up code. The data keeps running with drv_en high, and the flag and the freeze are
cleared when a recalibration starts.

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
| dem | out | 5 | clk_par | de-emphasis code to the driver |
| pu, pd | out | 6 each | clk_par | driver impedance codes |
| ck_en | out | 1 | clk_word | clock gate enable |
| drv_en | out | 1 | clk_word | driver enable (0 is high impedance) |
| rep_en | out | 1 | clk_word | replica power |
| cmp_clk | out | 1 | clk_word | comparator clock, clk_word/8 inside a comparison window |
| cmp_sel | out | 1 | clk_word | 0 selects the rext node (pull-up step), 1 the stack node (pull-down step) |
| rep_pu, rep_pd | out | 6 each | clk_word | replica codes |
| cmp_out | in | 1 | asynchronous | comparator output latch, synchronised by two flops |

Registers accept writes from the third clk_word edge after rst_n rises. The driver codes reset to
de-emphasis 0 and impedance 32 and 32.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | mode | read/write | [1:0] 0 data (framer), 1 PRBS7, 2 PRBS31, 3 idle | 0 |
| 0x1 | deemph | read/write | [4:0] de-emphasis code, 0 to 31 | 0 |
| 0x2 | override_up | read/write | [6] enable, [5:0] pull-up code to the driver | 0x20 |
| 0x3 | override_down | read/write | [6] enable, [5:0] pull-down code to the driver | 0x20 |
| 0x4 | control | write | [0] writing 1 recalibrates; reads as 0 | |
| 0x5 | status | read | [2:0] state (0 reset, 1 bias, 2 cal_up, 3 cal_down, 4 data, 5 idle, 6 wake, 7 fail), [4] calibration done, [5] calibration failed, [6] wake time-out, [7] FIFO error, [8] background calibration failed, codes frozen | |
| 0x6 | codes | read | [5:0] loop pull-up code, [13:8] loop pull-down code | 0x2020 |

### Logic flow

`make flow` runs the logic through the stock sky130hd OpenROAD flow in `$FLOW_HOME` (`flow/config.mk`,
constraints in `flow/romux_logic.sdc`) and writes every result under `build/flow`. The flow repairs timing
with the slow library (ss, -40 C, 1.60 V) and the fast library (ff, -40 C, 1.95 V) loaded together and a 5%
derate on cell and net delays, early and late. Synthesis maps against the slow library without the kit's
full adders. The flow bench (`python3 -m romux.flow_bench`, bench `flow`) reads the routed result and its
parasitics, times it with one library loaded at a time, and fails on any unconstrained endpoint, any
crossing timed as a synchronous path, a loaded net without parasitics or a tool warning. Clocks, budgets and
crossings are in doc/flow.rst. Placement pads every cell by two sites, pin access runs once, in global routing, with one access
point a pin, and the flow runs on one thread, which brought detailed routing from eight iterations to four
(doc/flow.rst, Run time).

data[15:0] are timed against the falling edge of clk_par at mux16to4, on which mux16to4 stores them. The
output delay holds the clk_par wire from mux16to4 to the logic, the data wire back, and the setup and hold of
mux16to4's latches and flops, which `make latch-timing` (`python3 -m romux.latch_timing`) bisects on
mux16to4's schematic at ss, ss_cold, ff and ff_cold and writes into `flow/mux16to4_timing.sdc`, with a
digest of the mux16to4 netlists it was made from. The flow bench fails when that digest does not match the
current netlists, so the file must be rebuilt after any change to mux16to4. The tree's
insertion delay is counted by the timer, because the clock is propagated. Every crossing between clk_word
and clk_par, and the asynchronous inputs cmp_out and rst_n, are held to one clk_par period with the clocks'
insertion delays left out, and have no hold check, because the two clocks have no fixed phase.

| Figure | Value | Run |
|---|---|---|
| cells without tap cells, area | 2236, 27191 um2 (483 flops) | `make flow`, routed layout |
| die | 266.4 by 266.4 um | same |
| flow time | 753 s of wall time and 514 CPU s on one thread, beside the benches of the CI run named in Results | same |
| setup slack, slow and fast library | 0.212 and 2.147 ns | flow bench of the CI run named in Results |
| hold slack, slow and fast library | 0.179 and 0.151 ns | same |
| setup slack of data[15:0] at mux16to4, slow library | 0.401 ns | same |
| mux16to4 setup and hold, slow and fast (schematic) | 322.6 and -92.9 ps, 205.8 and -50.9 ps | `make latch-timing` |

The planted case `tests/faults/flow_output_constraint.patch` drops the output delays of data[15:0], and
`tests/test_flow_fault.py` checks that the flow bench then reports sixteen unconstrained outputs and fails.

### Logic bench

`make cal` (`python3 -m dv.bench`, bench `logic`) runs the RTL in Icarus under cocotb, two cases at a time,
against the model's stand-ins: the replica curves of each locked corner from the zcal sweep (moving with
temperature between the swept points), the comparator with a given offset, the clocks' wake latency from a
run of the clock path, and the link model's far-end checker. Every clock-crossing flop is modelled with a
random resolution window of 100 ps, from a fixed seed. Every case checks at each read that the FIFO held two
or three words and that the word read was not written inside the capture window.

| Case | What it checks | Result |
|---|---|---|
| calibration_tt, _ss, _ss_cold, _ff, _ff_cold | codes equal the reference search, impedance within 10%, data correct | codes 33/33, 48/55, 45/39, 24/26, 20/16, at most 2.7% from 50 ohm |
| rext_open, rext_shorted, pull_down_weak, pull_down_strong | a failed pull-up step (rext open or shorted) or pull-down step (pull-down replica 25% beyond code 63 or code 0) at power-on, a recalibration once mended, then the same failure on a recalibration; each failure must end flagged in fail with the outputs off, and the loop codes, holding register and driver bundle must keep their earlier values on every word clock | all four flagged with every code held at power-on and on the recalibration, recalibration passes |
| background_rext_open, _rext_shorted, _stuck_low, _stuck_high | rext opened or shorted, or the comparator stuck at 0 or 1, 512 word clocks into data at 33/33; then 6144 and 2048 more word clocks | all four flagged after 99 to 1379 word clocks, at most 1 step away before the freeze, frozen at 33/33 (0.93% from 50 ohm), drv_en high and data correct throughout |
| end_step_low, end_step_high | target in the first or last step, which must pass | codes 0/0 and 62/62, passed |
| temperature_drift | -40 to 85 C over 16384 word clocks, then 4096 more | at most 2.0% from 50 ohm, 16 code moves, ends equal to a fresh calibration at 85 C, not flagged |
| steady, steady_offset (+15 mV) | 8192 word clocks at 27 C | 0 code changes in 128 background comparisons, replicas on 12.5% of the time, not flagged |
| deemph_write | codes 24, 26, 31 and 18 written in data mode, far-end checker on every bit | 0 errors in 20704 bits |
| idle_write_pointer | idle entered at all eight write-pointer values, codes and data after each wake | 8 of 8, wake in 11 word clocks, 0 codes changed |
| phase_sweep | 24 clk_par phases, fine steps around edge coincidence, random code writes | 2670 random resolutions, no mixed bundle, wake in 13 word clocks |
| wake_patterns | PRBS7, then idle and wake into PRBS31, then into PRBS7, each stream checked bit by bit | 0 PRBS errors, wake in 10 word clocks, 0 codes changed |
| reset | every output bit during and after reset, clk_par stopped | 0 bits X or Z |

These results come from one run of the bench with one case at a time (`python3 -m dv.bench --jobs 1`, RTL
in Icarus, stand-ins from schematic runs), which took 2048 CPU s with its stand-ins. The bench prints
cal_fail_missed (row logic_cal_fail_missed) and background_fail_missed (row logic_background_fail), the
failure cases of each kind that did not end as their row requires. The planted fault
`tests/faults/pull_down_sense.patch` reads the comparator with the pull-up sense in the pull-down step,
and turns logic_bench into a miss. `tests/faults/pull_down_fail_ignored.patch` lets a failed pull-down
step go on to wake, and turns logic_cal_fail_missed into a miss.

The bench records every comparator decision with the codes under test and the driver's codes, and draws
the bring-up search of calibration_tt and the background loop of temperature_drift into
`calibration_trace.png` in its run folder, which the datasheet shows.

## Lane bench

The lane bench (`python3 -m romux.lane`, bench `lane` in `signoff/romux.toml`) runs the whole data path on
transistors at one corner with the codes that the logic finds. At its corner it sweeps the replicas
(`romux.zcal`), runs the clock path for the wake latency and the phase of clk_par, builds the link model at
the codes of the reference search, takes the model's de-emphasis code, and runs the logic in Icarus against
those curves from reset through calibration into PRBS7 data. The transistor lane then runs at the logic's
impedance codes and the model's de-emphasis code, and the sixteen inputs of mux16to4 are fed with the
data[15:0] recorded from the logic's gearbox, through kit inverters (sky130_fd_sc_hd__inv_1, the size of a
dfxtp_1's output stage) whose inputs switch on every rising edge of the lane's own clk_par, taken from the
clock path's run. clk_par keeps the 29 fF of the sixteen flop clock pins that the logic puts on it. The far end is compared with the logic's original 32-bit words, so the lane also
checks the order of the bits from word to pad.

The bench clock is a 2.488 GHz differential source of 400 mVppd and 50 ohm per side, a sine clipped by a
tanh to 41 ps edges (10 to 90%), which sets no breakpoints (doc/lane_step.rst). It is AC-coupled through
100 nF a side and starts at its mean, so the terminated pads see about 200 mVppd about
the on-chip bias. The run is timed from the first rising edge of clk_par. The driver is held at high
impedance until 14 UI after it, once the first word has reached the driver, then sends a 32-bit preamble and
one 127-bit period of PRBS7, and the run stops 175 UI after the enable, which leaves the compared bits at
least 3 UI inside the record. From 32 bits after the first driven bit, each far-end bit of the CI run on
ae6d718 differed from the same bit one PRBS7 period later by no more than well-settled bits did (at most
2.95 mV, at ss_cold), so the compared bits start on a settled baseline (doc/lane_step.rst). The bench receiver (`romux/receiver.py`)
finds the latency by correlation and the sampling phase with the fewest errors and then the largest eye.
It rejects a record with a time step of more than twice the maximum step or one that ends within a UI of
the compared bits, and counts a sample within 1 mV of the threshold as an error. The lane also measures the
model's eye on exactly its own 127 bits at the same codes and prints the difference as model_error_pct.

Energy per bit is the average supply power of clock_input, mux16to4, fullrate_stage, code_register and
driver over the compared bits, divided by the bit rate, and includes the termination current. The bench also prints each
block's share (energy_BLOCK_pj_per_bit). At tt in the CI run named in Results the driver with the
termination and the code register took 40.8 mW against the 34 mW of its budget share, while clock_input
(12.9 mW against 16), mux16to4 (0.3 against 3) and the full-rate stage (2.7 against 6) stayed under theirs,
so the lane's 56.8 mW
is inside the 59 mW budgeted for these blocks. The datasheet sets each share against the budget.

The replica and driver sweeps, the clock path's wake run and the driver's level and edge runs are the same
decks at a corner in the zcal, model, lane and logic benches, so each runs once. `romux/spice_runs.py`
keeps every ngspice run of the Python benches under `build/spice_runs`, keyed by a hash of the simulator's
version, its `.spiceinit` and the deck with every project file that it includes written in place (the kit's
model files stay as their paths). A bench that meets a run already made copies its outputs in and prints
the run folder whose CPU it reused. Comments and the title line do not enter the key, and neither does the
seed of a deck that draws no random number. `make clean` empties the store.

The stand-in lane (bench `lane_standin`, `python3 -m romux.lane --standin all`) runs behavioural stand-ins
(`spice/standin/`) at fixed codes, from bring-up, and no row uses it.

The transient runs with KLU and a maximum step of 12 ps, where the clock path's own run keeps 9 ps. The deck
at tt (logic's codes and data, the T-line channel, the clipped-sine bench clock) was run again by hand at
2.5 ps on cdebaba, and the far end moved by at most 2.57 mV at the centres of the compared bits, against the
4 mV allowed, with 0 errors in both runs (doc/lane_step.rst, which also records where a UI's CPU goes). The
pads' ESD diodes are the kit's ESD variants, without the picoohm series
resistance of the plain diodes that had stopped the lane at ff.

| Corner | Model code | Impedance codes | Transistor eye (mV) | Model eye on the same bits (mV) | Energy (pJ/bit) | Block runs, model and logic (CPU s) | Lane (CPU s) | Lane UI | Lane alone (CPU s a UI) | Whole bench (CPU s a UI) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 33, 33 | 354.37 | 356.96 | 22.82 | 423 | 792 | 203 | 3.91 | 5.99 |
| ss | 28 | 48, 55 | 313.90 | 319.74 | 20.67 | 366 | 805 | 203 | 3.96 | 5.77 |
| ss_cold | 28 | 45, 39 | 301.41 | 323.03 | 19.85 | 409 | 876 | 206 | 4.24 | 6.24 |
| ff | 27 | 24, 26 | 378.58 | 382.97 | 27.47 | 375 | 910 | 200 | 4.54 | 6.42 |
| ff_cold | 27 | 20, 16 | 381.48 | 384.84 | 25.80 | 464 | 999 | 202 | 4.94 | 7.24 |

The figures are from the lane bench of the CI run named in Results, on the extracted full-rate stage with
the other blocks on their schematics. The block runs include the clock-path run whose first clk_par edge
also sets the data source's phase, and the corner's replica and driver sweeps, which the lane made first and
the zcal, model and logic benches then reused. The lane alone took 3.91 to 4.94 CPU s a UI in that run,
with the other benches of CI running beside it, and 3.40 to 4.15 in the CI run on 432708c, which ran fewer
benches at a time. Energy at tt is 22.82 pJ/bit, of which the code register takes 0.17.

![Far-end eye at tt](doc/eye_tt.png)

The eye above is the far end of the lane bench at tt in that CI run (extracted full-rate stage, other
blocks on their schematics, 127 compared bits, de-emphasis code 27, impedance codes 33 and 33), which the
lane writes into its run folder.

## Idle

In idle the logic lowers ck_en and drv_en and holds every code at its calibrated value. clock_gate stops
ck low and ckb high behind its own synchroniser, so mux16to4 and the full-rate stage stop with every flop
static, while the input clock, clock_input and the gate's synchroniser keep running. With drv_en low the
predrivers hold every SST unit and trim leg off, so the pads are held only by leakage and the far-end
termination. impedance_cal's divider keeps drawing its current, and the replicas stay off because no
comparison runs.

The idle deck (`benches/idle.sp`, bench `idle`) gives row idle_current, the supply current of the driver and
the drawn full-rate stage. ck and ckb are held by clock_gate itself, with ck_en low and the gate's inputs at
the levels of a stopped input clock, and carry the lane's 12 fF route estimates. No bench clock runs.
d[3:0] is held at 1010, the codes at the lane's calibrated values at tt (de-emphasis 27, pull-up and
pull-down 33), and the far end is 100 ohm across the pads with 200 fF a side. The channel is left out,
because at DC it only adds 31 ohm to the loop and both pads idle at one voltage. Every flop of the stage,
and the gate's synchroniser and enable latches, start from a stopped state set by `.ic`, because an
operating point can leave a latch at its metastable point. The transient runs for 110 us with no maximum
step, and the figure is the mean over the last 10 us. gmin is 1e-15 S, because at the default 1e-12 S its
currents exceed the devices' own leakage at ss_cold. clock_gate's own supply is printed but is not part of
the row.

| Corner | Driver and stage (uA) | Driver (uA) | Full-rate stage (uA) | clock_gate, not counted (uA) |
|---|---|---|---|---|
| tt | 0.630 | 0.606 | 0.0238 | 0.0082 |
| ss | 1.964 | 1.901 | 0.0636 | 0.0172 |
| ss_cold | 0.00145 | 0.00139 | 0.0000594 | 0.0000189 |
| ff | 90.81 | 86.58 | 4.23 | 2.43 |
| ff_cold | 0.0927 | 0.0884 | 0.00434 | 0.0020 |

These figures come from the idle bench of the CI run named in Results, with the full-rate stage extracted
and the driver and clock_gate on their schematics. The driver's share is about three times that of the
first built slice (26.69 uA at ff), because its code chains' last stages (m=150 on each pull-up bit, m=30
on each pull-down bit) and the spare inverters that equalise their loads leak. The operating point at
ff_cold needs gmin stepping, which is why that corner costs more.

The idle current of the whole slice, with the input clock running, comes from `make idle-slice`, which runs
one deck of every block (`benches/idle_slice.sp`) for 240 UI at each locked corner, about 860 to 1040 CPU s
a corner with five corners at once, and records the results in doc/idle_slice.rst. On ed77b15 (the
extracted stage, every other block on its schematic, the code register included with the driver) it is 3.44
to 5.80 mA, almost all of it clock_input's three CML stages and bias, with 37 to 57 uA in impedance_cal's
divider and 0.0015 to 89 uA in the driver and the code register. The logic's own power is not included.

## Crossed corners

Each block's shortest bench was run once, outside CI, with `make crossed` at ff transistors at 1.71 V and
85 C, and at ss transistors with low R and C and ff transistors with high R and C at both ends of the
temperature range (`signoff/crossed/romux_crossed.toml`). The results are in doc/crossed_corners.rst.
Every bench ran to the end at every crossed corner and met every row it prints. The tightest figures were
a ck duty of 53.5% at ss transistors with low R and C at -40 C (clock_input), a comparator offset of -8.6 mV
at 3 sigma with ff transistors at 1.71 V and 85 C, and a calibrated pull-up of 46.1 ohm at ss with low R and C
at -40 C.

## Running it

The project needs the tools of this machine on PATH: ngspice 45, xschem, Magic, Netgen, KLayout (its Python
module under `$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the pending list. Python
packages are listed in `requirements.txt`.

On a fresh machine, one command sets up and runs the lane at a corner, and one sets up and passes the tests:

```
make setup lane CORNER=tt
make setup test
```

`make lane` prints the bits sent, the bits compared, the errors, the far-end eye, the model's agreement and
the codes, and writes the far-end eye to `build/lane/CORNER/eye.png`. CORNER must be one of the locked
corners (tt, ss, ss_cold, ff, ff_cold). `make test` runs `signoff run` on every configuration in `signoff/` at once, each with its output held until all have ended (the slice's on every core and the full-rate stage's on one), while the logic's flow is built beside them under a lock that the flow bench waits on, then runs pytest, and
records in each configuration's run folder the commit that it ran on. `make lane` and `make model` print
the netlist of every block (schematic or extracted, and the file). Other targets: `make cal` (logic bench), `make model BITS=1000000 CORNER=x`, `make synth` (Yosys),
`make layout` (the full-rate stage in Magic and netgen), `make flow` (the logic in OpenROAD), `make datasheet`
(doc/datasheet.md from the last signoff run in `build/signoff`), and the recorded runs outside CI: `make
overspeed`, `make replica-mismatch`, `make lane-step`, `make crossed`, `make latch-timing` and `make
idle-slice`. `make test` ends by building the datasheet into `build/datasheet`, so a run that leaves a figure
out fails there.

## Benchmark

| CI run (`.ci/run` under `/usr/bin/time`, clean clone, empty HOME, 8 cores, nothing else running) | Wall time | CPU s (user and system) |
|---|---|---|
| 81f73f5, the run named in Results: the slice's configuration on 8 cores and the stage's on one | 2973 s | 18,103 (17,744 and 359) |
| 432708c: the slice's on 6 cores and the stage's on 2, the flow built inside its bench | 3244 s | 15,227 (14,949 and 278) |
| ae6d718, before the benches were cut | 4050 s | 26,318 (25,955 and 362) |

In the run on 81f73f5 the slice's benches took 1964 s of wall time and its four planted faults 889 s after
them, and the stage's configuration ran beside them on one core. The lanes set the length of the benches
(about 20 minutes at each corner, all five side by side), and the planted faults on the model and the
driver, which rerun those benches at five corners on two cores each, set the length of the faults. The lane
took 6,419 CPU s over its five corners (2,037 of block runs, model and logic, and 4,382 for the transients,
3.91 to 4.94 CPU s a UI), and the flow 514 CPU s. More benches at a time cost more CPU for the same runs:
the lane alone took 3.40 to 4.15 CPU s a UI in the run on 432708c, with six benches at a time, and 3.2 at tt
with two other runs beside it (doc/lane_step.rst).

CI is still over the 45 minutes that it should take here and over the 10,000 CPU s within which a
two-core machine stays inside CI's 120 minutes. What remains is mostly the lane's transients (about 4,000
CPU s), its block runs (about 2,000), the planted faults on the model and the driver (each about a
thousand), and the fullrate bench in both configurations. The shortfall stands on signoff/pending as
ci_budget. These are measurements on this machine and gate nothing.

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

## Channel

The channel is the project's own model, a package (12 mm, 85 ohm differential), a connector (8 mm, 110 ohm),
50 cm of 100 ohm differential stripline and a second connector. One table (`channel/backplane.toml`) feeds
both the SPICE ladder (`romux/channel.py --spice`) and the scikit-rf model. The ladder lumps the skin-effect
(series R-L) and dielectric (shunt G-C) branches every 12 mm, and each lossless stretch between the lumps is
one T line a conductor with the odd mode's impedance and delay (doc/lane_step.rst). The far
end is 100 ohm differential with 200 fF per side, and the near-end pad capacitance is the driver's pad_esd.
No compliance with a standard is claimed.

![Channel loss](doc/channel_loss.png)

| Figure (from `tests/test_channel.py` and the channel's own runs) | Value |
|---|---|
| trace loss at 1.244 GHz, scikit-rf | 14.00 dB |
| trace loss at 1.244 GHz, ladder | 13.98 dB |
| whole channel loss at 1.244 GHz, scikit-rf | 14.35 dB |
| ladder against scikit-rf, up to 2.5 GHz | within 0.20 dB |
| ladder against scikit-rf, up to 5 GHz | within 0.81 dB |
| ladder's phase against scikit-rf, at 1.244 and 2.5 GHz | 0.57 and 0.17 degrees |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, netlisted by `make netlist` into `build/xschem/` |
| `layout/` | the full-rate stage in Magic Tcl with its leaves, the extraction script and the layout picture |
| `spice/` | hand-written SPICE levels above the leaf cells, one block a file, and behavioural stand-ins for the debug lane |
| `benches/` | ngspice decks for signoff and for block development |
| `channel/` | the channel's RLGC table |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file |
| `flow/` | the logic's OpenROAD configuration, constraints and timing script |
| `dv/` | the logic's cocotb testbench, its bench command and the logic run that feeds the lane |
| `romux/` | the lane, the link model and its block runs, the replica sweep, the bench receiver, the channel model, the PRBS sources, the flow bench and the datasheet generator |
| `tests/` | pytest, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, and the crossed-corner configuration |
| `doc/` | design review, design failures, recorded sweeps, plots |
