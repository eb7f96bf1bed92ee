Design failures
===============

Each entry is a failure met while building the slice: what failed and why, the fix that was kept, and the
run that showed it. Runs are on the schematic unless an entry says otherwise.

clock_input
-----------

First CML tail in triode
   The tail sat at 0.37 V, because a narrow lvt pair needed 0.89 V of gate drive with body effect. The pair
   is 32 um wide and the tail units 12 um (clock_input deck).

CML load 375 ohm instead of 500 ohm
   The poly length left out the contact heads' 115 ohm. It went from 2.03 to 3.13 um (clock_input deck).

Converter stuck near one rail
   The cross-coupled pair on cml_to_cmos's first inverters was as strong as the inverters, which swung 0.02
   to 0.73 V. A weak pair now sits on the second stage's outputs (clock_input deck).

Runts and 42% duty in the first nanosecond
   A 20 kohm bias resistor in cml_to_cmos settled in 1.5 ns. 5 kohm settles in 0.55 ns (clock_input deck).

CML swing 572 mVppd at ff
   The stage's gain was about 1.7 at high overdrive. The pair is 32 um with a 1.2 mA tail and 0.6 V a side
   (clock_input deck at ff).

Gated duty of 60% and 72% at ss_cold
   ck went through a NAND and ckb through a NOR, whose stacked PMOS is slow cold. Both now have identical
   gated paths with their own stop devices and a matching dummy (clock_input deck at ss_cold).

Enable stuck high, and slow at ss_cold
   The second enable latch read a slave node of the synchroniser by charge sharing, and the latch drove the
   large stop devices directly (a 140 ps runt on ckb). It is fed through its own inverter, and gating happens
   at small devices before a three-inverter taper (clock_input deck).

Inverted clock phase
   The converter's outputs were swapped, so ck followed clk_n (clock_input deck).

Clock path failed at 100 mVppd at ss_cold
   Two CML stages still gave 906 mVppd, but the converter's AC-coupled first inverter was not driven through
   its trip point, so ck's duty followed the swing (58.6%, 64% in the design review's run, B2). A third
   cml_stage keeps the converter saturated, and its replica PMOS is 8 um against 6 um to centre the duty at
   47.5 to 53.5% (clock_input bench, CI run on 81f73f5).

Runt on ckb at a swing step
   A deck that stepped the source from 100 to 800 mVppd in one run gave a 106 ps ckb pulse, because the
   path's delay changes within a cycle. Each swing runs from its own operating point (clock_input deck).

Dead clock at the cold corners with the code register's pins
   With one inverter on each of ck and ckb for the code register, the operating point failed at ss_cold and
   ff_cold and the transient fallback left the CML chain at 70 mVppd. The deck loads each phase with the
   pins' 5 fF instead (clock_input deck, fixed in ae6d718).

Crossings interpolated one point late
   Each crossing was interpolated over the pair of points after it, which a 3 ps step hid and a 10 ps step
   turned into a counted gate error. The index now points at the crossing's own pair
   (tests/test_clock_input_deck.py).

Channel
-------

Ladder too slow, with a stop band
   1.5 mm cells cost 591 CPU s per 100 ns, and lumps repeating every 30 to 60 mm put a stop band between 1.25
   and 5 GHz. The loss is lumped every 12 mm with every branch in each (the channel's own runs).

Skin fit wrong at low frequency, dielectric pole lost
   A fit to Ks (1 + j) sqrt(f) was 0.6 dB off at 10 MHz, and a single-start fit left a Debye pole at zero
   weight. The conductor impedance has a DC limit, and the fit starts from several points
   (tests/test_channel.py).

Ladder phase lag against the line
   4 mm LC cells lagged 20 degrees at 2.5 GHz, and the model read the eye 7.3 to 13.9% above the lane. 2 mm
   cells brought the agreement to 3.3% at tt and 9.7% at ss_cold, and T lines between the lumps later to
   0.67% at tt (lane bench on 66d2754, doc/lane_step.rst).

Coarser ladder moved the eye
   4 mm cells with the loss every third cell met the frequency bounds, but the pulse was 3.5% of the cursor
   off and the eye at tt fell by 13.5 mV (lane bench on 58e94f4 against b8e5cde). The ladder stays fine.

mux16to4
--------

First group late
   With sixteen flops, d[3] and d[2] had 138 ps of setup at tt. data[15:8] are in latches closing on the same
   clk_par edge (mux16to4 deck).

NMOS-only selector and skewed divider
   An NMOS pass device lagged the select by 150 ps, and a qb made after q lagged 60 to 130 ps. The selectors
   are transmission gates, and the divider's flop takes q and qb from the two sides of its slave (mux16to4
   deck).

NOR stack node charged on every switch
   The switching input sat on the outer PMOS. It now drives the device next to the output (mux16to4 deck).

fullrate_stage
--------------

Mid-level highs and a weak PMOS pass device
   An NMOS-only selector left main at mid level (22 errors at ss), and 0.84 um PMOS pass devices let the
   shared node creep for 200 ps at ss_cold. The selector uses transmission gates with 2.1 um PMOS (fullrate
   bench).

Counter divided by five
   The counter's inverter also drove first-rank flops and took 250 ps to rise at ss_cold. It feeds only the
   counter loop (fullrate bench at ss_cold).

main and mainb skewed
   A qb made after q gave 63 to 86 ps of skew. Each output comes from its own slave node (fullrate bench).

Counter failed first at overspeed
   At 115% at ss_cold ck4 ran with a period of five UI, because count_a carried five flop inputs and the ck4
   buffers. Four shadow flops now carry the first rank and the ck4 buffers (``make overspeed``, schematic).

Isolated ones lost at 125%
   The data flop's q sagged to 1.37 V when its pass gate opened onto the shared node. The data flops are
   output flops, whose larger stages hold the node (``make overspeed``, schematic).

Retime pair at its limit
   main to post needed 320 ps at ss_cold, with q and qb inverters sized for 35 fF. They are smaller, and the
   retime flops are clocked one inverter late (``make overspeed``, schematic).

Bench data edges 0.9 UI early
   ngspice pasted {21*ui+tdata} without parentheses into a behavioural source. The sources name ui and tdata
   bare (a run of the sources alone, tests/test_fullrate_bench.py).

Timing figures off by a step at 20 ps
   Without breakpoints a 20 ps step moved nor_ps by 3 ps and 15 ps moved setup_ps by 11 ps. The line-rate
   run takes 12 ps (doc/fullrate_bench.rst).

fullrate_stage layout
---------------------

ck and ckb at minimum spacing
   Neighbouring met3 tracks put 27 fF between ck and ckb and the first-rank clock-to-Q at tt went from 87 to
   158 ps. ck runs on its own track 2.4 um below ckb (fullrate bench, extracted).

Met3 stub under the minimum area
   Two pins in one column got a 0.34 um met3 square (met3.6). They are joined on met2 alone (DRC).

Selector strap over the pfets
   The output y carried 2.30 fF against 2 fF assumed. The pass pairs sit side by side, and y carries 1.77 fF
   (extraction of selector4).

Poly contacts, short drain and notches
   A poly contact 0.17 um from p+ (licon.9), a 0.235 um drain beside a wide gate (poly.7) and bridges
   narrower than their pads (poly.2) were moved or widened (DRC).

Procedure returned to the placed leaf
   Magic's ``cellname list self`` names the selected instance's cell, so a procedure ended in the leaf. The
   procedures clear the selection first (``make layout``).

Drawn retime flops slow
   With the extracted output_flop the stage held only the line rate at ss_cold against 130% on the schematic,
   from about 2 fF of wiring on slave and slaveb. The retime clock inverters are three wide and clock_gate's
   output stage doubled (fullrate bench, extracted).

Counter routing costs the overspeed margin
   On the five-row drawing the stage holds 105% at ss and ss_cold. The counter's routing, the clock pair and
   the output block share the shortfall (``make overspeed``, recorded in de527d9). Not mended
   (doc/overspeed_attempts.rst).

Flop layouts
------------

Every device at twice its size
   Magic read ``box values`` in lambda, so LVS found W 1.68 and L 0.30. Coordinates carry the ``um`` suffix
   (``make layout``, netgen).

The kit's SRAM dff written in place of the flop
   The search path holds an SRAM ``dff``, so ``load dff`` read it. The cell is created in memory and its
   paint cleared before drawing (DRC and LVS).

Drawn flops too slow at ss and ss_cold
   1.5 to 1.9 fF of wiring on each internal node and clock pin, from gate columns and straps across the
   2.6 um channel between the rows, slow the clock-to-Q from 134 to 185 ps at ss. Open, because it needs a new
   drawing of the cell (fullrate bench with the flops extracted, doc/overspeed_attempts.rst).

li1 notch at the d strap
   Two rectangles overlapped by 0.10 um and left a stub under 0.17 um. The overlap is 0.175 um (DRC).

driver
------

Trim legs inside every unit
   The smallest legs needed 400 kohm of poly in each unit, about 1 pF a pad. Each slice has one trim cell
   (driver bench).

Slow tail and slow pull-down gate
   Shared data switches left a floating node with an 80 ps tail, and the pull-down gate crept to the rail
   (1% tail). The units are plain SST legs with a wider final PMOS (driver bench).

De-emphasis read from unsettled levels
   A transient read of the bit centre gave -0.05 dB at code 0. The bench takes settled levels of each state
   (driver bench).

Lane stops at ff
   The plain pad diodes' picoohm series resistance left a high-impedance pad at 2.18 V against a 1.89 V supply
   and stopped the transient. pad_esd uses the kit's ESD variants with the area divided by 1.54, and the lane
   at tt went from 10.3 to 3.0 CPU s a UI (lane and driver benches at ff, design review L1).

Code updates split and dipped
   Code flops on ck's falling edge split updates at the edge (7 to 11% at tt), a NOR-gated load clock never
   loaded at tt and ss_cold, chains scaled to each bit switched 0.38 UI apart (7.3%), and updates at the bit
   centres dipped 1.1 to 1.9%. The code register loads for one UI after clk_par falls, on ck's rising edge,
   into equal chains (driver bench, doc/code_update_attempts.rst).

impedance_cal
-------------

Comparator decided by its kickback
   The pair's gate charge pulled the input down by 160 mV. Each input carries 1 pF of MIM (comparator bench).

Latch undecided at ss_cold
   A regular-threshold cross pair left 10 of 30 samples undecided after 6 ns. It is nfet_01v8_lvt, read after
   10 ns (comparator bench at ss_cold).

Select slow at ss_cold
   A 1 and 2 um select was 14 kohm, so the input settled in 14 ns. It is 4 and 8 um (impedance_cal deck).

Divider ratio over its budget
   1.41 by 85.5 um resistors gave 1.03% against 1.0%. They are 2.85 by 173.1 um, 0.50% (``make
   replica-mismatch``, recorded in a04939e).

Cold operating points at 4 CPU s each
   Below about -32 C some kit NMOS bins stop Newton at the driver's operating points. Cold points go straight
   to source stepping on KLU with reltol 1e-5 (zcal sweep, 205 to 47 CPU s at tt).

Idle current read from a metastable latch
   The operating point left the comparator's NOR latch at its balance, reading 162 uA at ff_cold. A first
   decision sets the latch before the current is averaged (impedance_cal deck).

Closed loop one step under the sweep
   At ss, ff and ff_cold the comparator's own offset of about -2 mV ends the search one step low, inside the
   budget. The row allows one step (impedance_cal deck, CI run on 81f73f5).

Bench receiver
--------------

Phase pulled onto an edge
   The largest eye alone let two wrong bits move the phase onto an edge (62 errors for 2). The fewest errors
   are chosen first (tests/test_receiver.py).

Compared bits cut off by the record's end
   At ss the last compared bit fell within a UI of the end, and the search settled on an edge with 40 errors.
   The receiver fails such a record (lane bench at ss).

Damaged records passed
   A record missing a UI of points, or stuck at the threshold, gave a healthy eye. Gaps and samples within
   1 mV of the threshold now fail or count as errors (design review L5, tests/test_receiver.py).

Logic
-----

Words dropped after the FIFO started
   The write side held a word back at a level of four against a read pointer that lags by up to three words
   (193 of 197 half-words wrong at ff). The write side no longer waits (logic bench).

De-emphasis write lost after reset
   A write on the first clk_word edge after rst_n met the reset synchroniser, and the far end counted 166
   errors. Writes are taken from the third edge (logic bench).

Background loop followed a wrong answer
   With rext opened in data mode the codes walked to 0 (74 ohm) unflagged. Brackets at codes 0 and 63 freeze
   the loop and raise status bit 8 (logic bench, design review B4).

Rail rule flagged a good part
   A freeze at any code of 0 or 63 flags a part whose target is in the end step. A rail fails only when four
   answers ask past it (logic bench end_step_low).

Bring-up failures the bench could not see
   Both failure cases failed the pull-up step, and the held check read a register that cannot load. Cases now
   fail the pull-down step at both ends, checked every word clock (logic bench, design review B5).

Bursty calibration stopped tracking
   cal_loop cleared its agreement counters on every idle, so with data in bursts between idles only 3 of 16
   steps were taken and the pull-down ended 10.25% off after heating, unflagged. The counters and the bracket
   phase are kept across idle (design review's run, C2, then the logic bench's bursty_drift case).

Lost clock faked by the crossing model
   The bench's crossing model let a synchroniser's second flop take the first flop's new value at the same
   edge, so one random resolution could swallow a beat and fake a lost clock in phase_sweep. This was a
   fault of the bench, not of the logic. ``dv/cdc_flop.sv`` no longer takes a change made at the edge's own
   instant or by another flop's late capture, as no flop in silicon would (logic bench phase_sweep).

Link model
----------

Model eye above the lane
   With edges from kit inverters the model was 17.7% above the lane at ss_cold, and with schematic retime
   flops 15.9% above the extracted lane. The edge run goes through the drawn output_flop behind the stage's
   retime clock, which gave 9.1% (``signoff sim signoff/romux.toml lane --corner ss_cold``, extracted stage).

Levels at ff_cold through gmin stepping
   Each driver operating point took 4 s of gmin stepping at ff_cold. The levels come from one transient that
   holds each state (block runs, 270 to 18 CPU s).

Code 16 read before it settled, code 0 read as a post tap
   At ss code 16 still moved 6.8 mV at the end of a 1.5 ns hold, and at ff code 0's two equal states differed
   by 1 uV. States are held 3 ns, and levels within 0.5 mV are one (model and lane benches).

Edge run started from an arbitrary state
   The retime flops' operating point can hold either level. The first event comes 10 UI after the clock's
   first edge (model bench at ss_cold).

Pulse tail folded into the period
   A 128-UI period left the first bin 5% below the channel's DC transfer. The period is 512 UI (model bench).

Logic flow
----------

FIFO read path short of setup
   Mapped against the typical library with full adders, the read enable was 0.28 ns late at the slow library.
   Synthesis maps against the slow library without full adders (``make flow``).

Comparator synchroniser unconstrained
   cmp_out had no input delay, so its first flop was unconstrained. cmp_out and rst_n are referenced to
   clk_word (flow bench).

Detailed route slow to converge
   A spacing violation at the die edge held routing for 20 iterations, and crowded met1 took eight. A 4 um
   core margin, two sites of padding and one pin access bring it to four (``make flow`` on ddc9348).

Flop setup of 1.43 ns at ff, and no reference edge
   A negative clock-to-output failed the 10% rule at every point, and an operating point already holding the
   new value gave no edge. Clock-to-output is taken from latch_clock, and each flop starts from an initial
   condition (``make latch-timing``).

Timing run stopped by a segmentation fault
   A list of timing paths was read after a later search freed it. Each list is read first (flow bench).

Reroute stopped at an antenna diode
   On the logic with the clock detector, ``make flow`` failed in the post-route antenna repair. The repair
   inserted a diode on mode[1], which had no access points because detailed routing runs with
   -no_pin_access, and its reroute stopped with DRT-0218. ``flow/pre_detail_route.tcl`` finds access points
   again after a repair that inserted diodes (``make flow`` on 6a30bce, recorded in ec48541).

Idle
----

Cold idle current set by gmin
   The default gmin read 3.9 nA at ss_cold against 0.33 nA of leakage. The deck sets 1e-15 S (idle bench).

Cold idle figures taken for a unit slip
   0.0039 uA against 150 uA looked like a missing prefix, so the row went unmeasured. The bench names
   current_ua in as_printed (idle bench).

Whole-slice idle run too slow for CI
   240 UI with the clock running took 526 CPU s at tt. It is ``make idle-slice``, and CI keeps the static deck.

Lane
----

Customer's commands ran the schematic stage
   ``make lane`` and ``make model`` included the schematic stage outside signoff, which gave 317.84 mV where
   signoff gave 305.17 mV at ss. Both include ``make layout``'s extraction and print every netlist (``make
   lane CORNER=ss``, design review m12).

LC cells in the channel cost time steps
   One time point in ten was rejected on truncation error. Each lossless stretch is one T line, and the
   transient's CPU fell by 18% (lane deck at tt on 66d2754).

Lane stopped at ss_cold on a clean clone
   On ``make layout``'s extraction the wake deck's operating point failed at ss_cold, and ngspice's transient
   fallback left the clock's coupling capacitors uncharged, so clk_par never toggled. The lane, wake,
   clock_input and idle_slice decks set the capacitors' state by .ic (pads at 2/3 vdd, board side at the
   source's mean), and every deck runs ``optran 1 1 1 0 10u 0`` so that a failed operating point ends the
   run. The wake deck then converged by true gmin stepping (wake latency 3.707 ns), and ``make lane
   CORNER=ss_cold`` gave 0 errors of 127, 301.41 mV and 0.719 UI (design review C10, on 3a99b50's decks,
   extracted stage).

Logic bench hung under a planted fault
   With pull_down_sense planted, bring-up failed and the loop never bracketed, and the background cases
   waited for the bracket counter with no bound, so the fault's run of the logic bench could only end at
   signoff's time-out, and the CI run on 4b97df9 was stopped after 53 minutes. Every wait of a case is now bounded in
   word clocks (the bracket counter within 16,384, fifo_hold within 64 of an idle request), and with the fault
   planted four cases failed within 256 s of the bench's own run.

Dividers free to start in another state
   Only the slave latches are pinned, so the lane's clk_par ran whole UI off the clock path's run at three
   corners, with 0 errors. Not repaired (CI run on ae6d718, doc/lane_step.rst).
