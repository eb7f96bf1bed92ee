Design review
=============

The plan and the built slice were reviewed by reading them against the specification and working
concrete cases through them. Each finding below was shown by a failing case, and the plan was changed to
remove it. No limit was eased. A finding marked open has no repair yet, and the rows that will cover it
stand on signoff/pending or are named in the datasheet's open findings.

Review of the plan
------------------

The first plan was read against the specification in three passes (ordinary operation, limits and mode
changes, budgets), and each case was checked against the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - Pull-down calibration never converges, because rext still loads the node in the pull-down step (0.60 to
       0.65 V against 0.9 V at every code).
     - A second pull-up replica stacked on the pull-down replica on its own node, with a 2:1 select at the
       comparator.
     - rows z_cal_up and z_cal_down, the logic bench's calibration cases
   * - R2
     - serious
     - The critical path did not fit a UI at ss (390 to 407 ps plus 40 ps of skew against 401.9 ps).
     - Budget in FO1, one NOR input per first-rank flop, nfet_01v8_lvt with pfet_01v8 at 0.15 um, ss_cold
       locked.
     - row fullrate with its path delays, fullrate_overspeed, prbs_corners
   * - R3
     - serious
     - The final stage's decode phase was open, and the natural choice leaves negative setup at ss.
     - Each pair selected two and three UI after its own latching edge, the 16:4 path budgeted at 640 ps.
     - fullrate bench at ss and ss_cold, prbs_corners
   * - R4
     - serious
     - Bring-up calibration alone cannot hold 10% from -40 to 85 C (57.2 ohm hot after +7.5% cold).
     - Background calibration in data mode, one step per update, stopped from idle entry until wake.
     - the logic bench's temperature_drift case, row wake_codes
   * - m1
     - minor
     - The impedance budget counted half a code step, and a divider error doubles through the bridge.
     - 6-bit codes, a final comparison, budget redone.
     - rows z_cal_up and z_cal_down
   * - m2
     - minor
     - A code at a rail taken as failure flags good parts whose target is in the end step.
     - Fail only when one more comparison at the limit asks to go further.
     - logic bench cases rext_open, rext_shorted, end_step_low and end_step_high
   * - m3
     - minor
     - The energy budget assumed no de-emphasis and left out predrivers and replicas.
     - Budget at code 28 with PRBS density (59.5 mW, 23.9 pJ/bit).
     - row energy
   * - m4
     - minor
     - A ladder of tenth-wavelength sections reads about 5% more loss, and a second package had crept in.
     - One package, sections short enough for 0.3 dB to 2.5 GHz and 1 dB to 5 GHz.
     - tests/test_channel.py
   * - m5
     - minor
     - A lane started from a static de-emphasised level drifts 7 to 10 mV over the compared bits.
     - Driver at high impedance until the preamble, the model started the same way.
     - lane bench, row model_agreement
   * - m6
     - minor
     - A FIFO that starts reading with one word in hand slips a word at an exact 2:1 clock ratio.
     - Reading starts at two words.
     - logic bench phase_sweep
   * - m7
     - minor
     - On wake a synchronous FIFO reset cannot reach a stopped read side, and a toggle detector on a 2:1 clock
       reads constant.
     - Asynchronous read-side reset at idle entry, released through two clk_par flops, a two-cycle count for
       clk_par.
     - logic bench idle and wake cases, row wake
   * - m8
     - minor
     - Code writes in data mode reach the full-rate path asynchronously.
     - Writes retimed into clk_par and applied at a word boundary.
     - logic bench deemph_write
   * - m9
     - minor
     - Dynamic flops left floating while gated draw short-circuit current.
     - Static flops, the idle deck measured after 100 us gated.
     - row idle_current
   * - s1
     - serious
     - Idle entry resets the read pointer but not the write pointer, so a word can go out torn after wake.
     - The write pointer is reset too and held until the read side is released.
     - logic bench idle_write_pointer
   * - s2
     - serious
     - The bit order from word to pad was never stated, and no bench ran the logic and the serialiser on one
       word.
     - word[31] and data[15] first, d[3] first of each group, the lane compared with the logic's words.
     - rows prbs_typical and prbs_corners
   * - s3
     - serious
     - The flow was constrained by clock period alone while mux16to4 captures on the opposite clk_par edge.
     - data[15:0] constrained against that edge with wires, insertion delay and the latch's setup and hold.
     - row flow_setup_slow, tests/test_flow_fault.py

Review of the landed lane
-------------------------

The first landed lane was read with its netlists, benches and waveforms, with short runs of the driver and the
lane at tt and ff, and with cases that the benches had not seen.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - L1
     - serious
     - The lane stops at ff, because the plain ESD diodes' picoohm series resistance leaves a high-impedance
       pad's operating point at numerical noise.
     - The kit's ESD diode variants with the drawn area divided by 1.54.
     - prbs_corners, eye_height at ff, row idle_current
   * - L2
     - serious
     - The lane cost 10.3 CPU s a UI, so CI would pass its 120 minutes.
     - L1's fix, an explicit maximum step, 4 CPU s a UI budgeted, checked once at 2.5 ps.
     - the README's Benchmark, `make lane-step`
   * - L3
     - minor
     - The trim step reaches 1.5% at the high-impedance end against 1% budgeted.
     - Budget redone with 1.5%.
     - rows z_cal_up and z_cal_down
   * - L4
     - serious
     - At ss_cold the stage was error-free only to 110 to 112.5%, limited by its counter.
     - The counter's loop carries only its own flops, the first rank takes the count through shadow flops.
     - `make overspeed` (doc/overspeed.rst), row fullrate
   * - L5
     - minor
     - The receiver reported a healthy eye for a record with missing time points or a far end stuck at the
       threshold.
     - Gaps of more than twice the maximum step fail, a sample within 1 mV of the threshold is an error.
     - tests/test_receiver.py
   * - U1
     - serious
     - One clk_par reset cannot serve both idle and power-on.
     - Asynchronous power-on reset on every flop, idle entry resets only the FIFO pointers and the 32:16
       phase.
     - rows logic_reset and wake_codes
   * - U2
     - serious
     - An idle deck with the clock running for 100 us costs about 200,000 CPU s a corner.
     - ck and ckb held through the gate's output stage with no clock, the whole slice from a short run.
     - row idle_current, `make idle-slice`
   * - U3
     - serious
     - Codes crossing into clk_par bit by bit can apply any code for 16 UI, which Icarus never shows.
     - One bundle through a holding register and a load toggle, four agreeing comparisons a step.
     - logic bench phase_sweep and steady
   * - U4
     - serious
     - Once the stage is drawn, the clock route to it would carry no load.
     - The route's estimate moves to the level above both blocks.
     - the lane deck's top-level wire loads
   * - U5
     - minor
     - Two 8-unit replicas differ by 3.0% at 3 sigma against 1% budgeted.
     - 16-unit replicas of 250 ohm, rext 250 ohm.
     - `make replica-mismatch` (doc/replica_mismatch.rst)
   * - U6
     - minor
     - A layout fault that only lengthens a clock wire cannot fail with capacitance-only extraction.
     - The fault changes a node a row can see.
     - fault selector_node_detour
   * - U7
     - minor
     - The flow's output constraint omitted the clk_par wire back to the logic.
     - Included.
     - row flow_setup_slow

Review of the built slice
-------------------------

The built slice, with every row met, was read with its netlists, benches, logic and documents, with runs of
blocks at their worst corners on copies, and with cases its benches never saw.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - B1
     - serious
     - The clock pins had no pad, ESD or series resistor, and an AC-coupled clock left the input pair
       unbiased.
     - pad_esd, 200 ohm before each gate, a centre tap held at 2/3 vdd.
     - clock_input bench with an AC-coupled source, the lane
   * - B2
     - serious
     - At 100 mVppd at the pads the clock path failed at ss_cold (duty 64%, 29 gate errors).
     - A third cml_stage and a lifted converter replica.
     - row clock_low_swing_duty
   * - B3
     - serious
     - A one-step update across the major carry dipped the level 7.1% for 11 UI at ss_cold.
     - A code register at the driver and equal code chains (doc/code_update_attempts.rst).
     - row code_update_dip
   * - B4
     - serious
     - Background calibration had no failure path, so an opened rext walked the codes to 74 ohm unflagged.
     - Brackets at codes 0 and 63 every cycle, freeze and status bit 8.
     - row logic_background_fail
   * - B5
     - serious
     - Both bring-up failure cases failed the pull-up step, and the held-codes check read a register that
       could not load.
     - Cases failing the pull-down step at both ends, every code register checked every word clock.
     - row logic_cal_fail_missed with fault pull_down_fail_ignored
   * - B6
     - serious
     - The drawn stage holds only 105% of the line rate at ss and ss_cold, against 140% and 135% on its
       schematic.
     - Local counter inverters and clock drivers, or another flop, chosen by simulation.
     - open, rows fullrate_margin and fullrate_mismatch, `make overspeed`
   * - B7
     - serious
     - No calibrated figure had its decisions made by the transistor comparator.
     - The successive approximation run on the transistor replicas, select, divider and StrongARM.
     - row cal_closed_loop
   * - B8
     - serious
     - selector4 switches the incoming data on about 100 ps before the outgoing data is off.
     - Complements from the second rank's qb, or break-before-make gates.
     - open, the stage's redraw, rows fullrate_margin and fullrate_mismatch
   * - B9
     - serious
     - Every bench feeds each block from an ideal supply, and with one die supply through 0.3 nH and 50 mohm
       the die's rail spans 1.52 to 2.16 V.
     - Supply domains with on-die decoupling and a package model in the lane.
     - open, the top level, a ripple figure per domain
   * - m4
     - minor
     - The clock deck loaded ck and ckb with 60 fF and measured while the converter settled.
     - The drawn stage and the route as load, measured after 6 ns.
     - clock_input bench
   * - m5
     - minor
     - The slice has no top-level netlist, and the clock-route estimate stands in four files.
     - spice/romux_tx.spice in the lane, idle and whole-slice decks.
     - open, the top level
   * - m6
     - minor
     - main runs between retime_ck and retime_ckb at minimum spacing.
     - Space the retime pair like ck and ckb.
     - open, the stage's redraw
   * - m7
     - minor
     - The planted layout fault needs a far end point that no designer would draw.
     - A slip a designer could make, kept as a listed miss if no row catches it.
     - open, the stage's redraw
   * - m8
     - minor
     - The flow's latch timing came from a file that CI never rebuilds.
     - The file carries a digest of the netlists, and the flow bench fails on a mismatch.
     - tests/test_flow_bench.py, tests/test_latch_timing.py
   * - m9
     - minor
     - The channel tests skipped when ngspice was missing, and pytest passed.
     - They fail instead.
     - tests/conftest.py
   * - m10
     - minor
     - The datasheet named HEAD at build time, not the commit of the signoff run.
     - `make test` records the commit in each run folder.
     - tests/test_datasheet.py
   * - m11
     - minor
     - The README mixed a record of the work with the reference manual.
     - Reference manual only, each figure once with its run.
     - README, see C11
   * - m12
     - minor
     - `make lane` and `make model` ran the stage's schematic while signoff runs the extracted stage.
     - Both use the extraction of `make layout` and print each block's netlist.
     - `make lane CORNER=ss`

Review of the plans for the repairs, the loopback and the top level
-------------------------------------------------------------------

The plan's repairs, its loopback and its top level were read with the specification and the earlier findings,
by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - P1
     - serious
     - A freeze after a step count acts only outside the limit, because drift alone moves the pull-down 16
       steps.
     - Bracket each replica at codes 0 and 63 every cycle.
     - row logic_background_fail, temperature_drift unflagged
   * - P2
     - serious
     - A circular run over 16 delay codes picks the loopback eye's edge.
     - 32 monotonic codes, the longest run in code order.
     - open, the loopback
   * - P3
     - serious
     - The loopback checker locks on all zeros, so a dead path counts no errors.
     - Never lock on zeros, long zero runs count as errors.
     - open, the loopback
   * - P4
     - serious
     - The whole loopback in the lane would take CI past its limit.
     - Only the delay line, sampler and four flops in the lane.
     - open, the loopback
   * - P5
     - serious
     - Buffering the code bits alone cannot meet code_update_dip.
     - Retime the code bits at the driver.
     - row code_update_dip
   * - P6
     - serious
     - Decoupling sized for ripple alone rings with the package (354 MHz, Q of 17).
     - A target impedance with part of the decoupling behind a damping resistor.
     - open, the top level
   * - P7
     - serious
     - The CPU table could not hold three ripple transients at five corners.
     - Ripple from the lane's run and .ac runs, one driver-domain transient.
     - open, the top level
   * - P8
     - serious
     - With only the domains as ports, the idle row would include impedance_cal's divider.
     - Each block keeps its own supply sense point.
     - open, the top level, row idle_current

Second review of the built slice
--------------------------------

The slice at 73acf87 was read with its netlists, benches, logic and documents, with a clean-clone CI run (exit
0, 304 tests, 1614 s of wall time and 9,827 CPU s on 8 cores), with runs of blocks on copies at their worst
corners and skews, and with cases its benches never saw.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - serious
     - Benches shared results through a store of ngspice runs keyed by a hash of the deck, so zcal, the model,
       the logic and the faults reused the lane's runs, and a changed kit at the same path reused stale ones.
     - No store. Each bench makes every run it needs, and faults aim at short benches.
     - CI with no store, its CPU in lane UI (README, Benchmark)
   * - C2
     - serious
     - Background calibration stops tracking with data in bursts, because cal_loop clears its agreement
       counters on every idle (pull-down 10.25% off after heating, unflagged).
     - Keep the counters and bracket phase across idle.
     - row logic_bursty_drift
   * - C3
     - serious
     - logic_background_fail cannot see whether the freeze restores the right code, and no fault targets it.
     - Compare the frozen codes with the last good pair, include a failure after drift.
     - row logic_background_fail with the planted fault background_no_walk_back
   * - C4
     - serious
     - The clock input cannot start from a cold reference. The coupling settles in 1.1 to 1.4 ms and ck runs
       at ss_cold only above about 0.64 V of common mode, while the sequencer leaves its bias wait after 3.3
       us and ends in fail.
     - A clock detector with a long time-out, and the start-up time and lowest common mode in the datasheet.
     - row logic_cold_start (logic half), and a start-up deck with the lowest usable common mode in the
       datasheet (circuit half, later work on the clock input)
   * - C5
     - serious
     - code_update_dip tests one landing instant, and 0.1 UI of skew against the register's clock gives 2.8%
       at ss.
     - Load the register from the data path's own retime clock and sweep the skew.
     - row code_update_skew, later work on the code register
   * - C6
     - serious
     - The clock buffer has three CML stages where the specification names two.
     - Two stages with a converter made independent of its input swing.
     - later work on the clock input, rows clock_low_swing_duty and clock_duty_mismatch
   * - C7
     - minor
     - The clock pads' series resistors reach the input gates with no secondary clamp, and the slice has no
       rail clamp.
     - A secondary diode pair at the gates, a rail clamp in the top level.
     - later work on the clock input, the top level
   * - C8
     - serious
     - The duty cycle is set open loop and moves with mismatch (48.59 to 58.61% over 10 samples at ss, 100
       mVppd).
     - A duty-cycle corrector or larger converter devices.
     - later work on the clock input, row clock_duty_mismatch
   * - C9
     - minor
     - The flow bench's --sdc switch served only a test, and its patch moved no row.
     - A row on unconstrained endpoints with the patch as its fault.
     - row flow_unconstrained with the planted fault flow_output_constraint
   * - C10
     - serious
     - `make lane CORNER=ss_cold` fails on a clean clone, because the operating point fails on `make layout`'s
       extraction and the transient fallback leaves the coupling capacitors uncharged.
     - Set the coupling state explicitly and fail on a transient fallback.
     - `make lane CORNER=c` on a clean clone at every corner (README, Results)
   * - C11
     - minor
     - The README was 698 lines of record, with figures that disagreed, and the datasheet did not state its
       sources or the ideal supply.
     - README as a reference manual, short design notes, conditions in the datasheet.
     - README, datasheet
   * - C12
     - minor
     - CPU seconds do not carry between machines (18,103 against 9,827 CPU s for the same CI).
     - Budget CI in lane UI.
     - README, Benchmark, in lane UI
   * - C13
     - minor
     - idle_current reads 90.81 uA at ff against 30.9 uA before the code chains, whose last stages leak.
     - Longer-channel or higher-threshold last stages, or stages held off in idle.
     - row idle_current at ff, later work on the driver's code chains

C1, C2, C3, C9, C10 and C12 are repaired, and so is the logic half of C4. The circuit half of C4 (a start-up
deck and the lowest usable common mode), C5, C6, C7, C8 and C13 are open. C11 is answered by the README and
the datasheet.

Review of the plan for the second repairs
-----------------------------------------

The plan's fixes for C1 to C12 were read against the specification by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - Q1
     - serious
     - The code register samples once a UI while its seventeen inputs arrive with a spread no row bounds.
     - None, because the load window opens one UI after clk_par falls and the codes are constrained to settle
       within half a clk_par period.
     - the code register's netlist, the flow's output constraints
   * - Q2
     - serious
     - A skew sweep of -0.2 to +0.2 UI fails whatever the clock, and seventeen latches on the retime net slow
       it unseen.
     - A buffered branch of the retime driver's input, swept -0.1 to +0.1 UI about the landing.
     - row code_update_skew, later work on the code register
   * - Q3
     - serious
     - An analog duty corrector starts at its rail after every idle and needs about 250 UI.
     - A trim held through clock gating that converges at bring-up.
     - later work on the clock input, rows clock_duty_mismatch and clock_low_swing_duty
   * - Q4
     - serious
     - A reference clock that stops in data mode goes unflagged, and the FIFO slips when it returns.
     - The detector stays armed in data, takes the idle path and sets a sticky bit.
     - row logic_clock_loss_missed
   * - Q5
     - serious
     - The CI table did not add up, with faults rerunning whole benches at five corners.
     - Faults on short benches or one-corner rows, a start-up deck without the clock.
     - CI in lane UI (README, Benchmark), planted faults on short benches

Q4 and Q5 are repaired, and Q1 needs no repair. Q2 and Q3 are open.
