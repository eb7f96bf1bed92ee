Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete
cases through it. Each fault below was shown by a failing case, and the plan was changed to remove it. No
limit was eased. The last column names the run or test that covers the case.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Pull-down calibration against rext never converges. With the pull-up replica trimmed to 500 ohm, rext
       still loads the node in the pull-down step, which then sits at 0.60 to 0.65 V against a 0.9 V
       threshold at every code, so the loop rails and bring-up fails.
     - A second pull-up replica on the same code is stacked on the pull-down replica on a node of its own,
       and a 2:1 select feeds the comparator. rext stays on the first replica. Comparator offset and divider
       error cancel in the pull-down step.
     - zcal bench rows z_cal_up and z_cal_down at every corner, and the normal calibration case of the
       logic bench (cases calibration_tt to calibration_ff_cold)
   * - R2
     - The full-rate critical path did not fit one UI at ss. With an FO1 of about 45 ps at 1.71 V the
       reference's flop, NOR and setup path grows to 390 to 407 ps, plus 40 ps of skew, against 401.9 ps.
     - Delays are budgeted in FO1. Every first-rank flop drives one NOR input, the NOR may merge into its
       capture flop, speed paths use nfet_01v8_lvt with pfet_01v8 at 0.15 um, and ss_cold is a locked
       corner because cold is slower on PMOS-limited edges.
     - fullrate bench (row fullrate) at every corner, with clock-to-Q, NOR and setup printed, stretch row
       fullrate_overspeed, and prbs_corners
   * - R3
     - The decode phase of the final stage was left open, and the obvious choice fails. D1 and D2 settle
       0.65 to 0.9 UI after their latching edge at ss, so a select one UI after that edge sees negative
       setup. The path from mux16to4 to the D1 and D2 flops had no budget.
     - Each pair is selected two and three UI after its own latching edge (about 350 ps of setup at ss), and
       the mux16to4 path gets 640 ps within 2 UI, with full-rate-class flops in mux16to4.
     - fullrate bench at ss and ss_cold, and prbs_corners
   * - R4
     - Calibration at bring-up alone cannot hold 50 ohm within 10% from -40 to 85 C. res_high_po moves 6.4%
       over that range (res_generic_po 11.7%), so a part trimmed cold at +7.5% reads 57.2 ohm hot. A bench
       that calibrates and measures at one temperature cannot show it.
     - Calibration continues in the background in data mode on the replicas, at most one code step per
       update at a word boundary, stopped from idle entry until wake completes, with 1% of drift budgeted.
     - drift case of the logic bench with replica curves moving from -40 to 85 C, the drift figure of the
       zcal bench, and row wake_codes

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - m1
     - The impedance budget counted half a code step, but a successive approximation truncates to a whole
       step, and a divider ratio error doubles through the bridge. The pull-up reached 9.1 to 9.6% at ss.
     - 6-bit codes with steps of at most 1% and a final comparison. The budget is 8.6% for the pull-up and
       6.1% for the pull-down.
     - zcal rows at every corner
   * - m2
     - Treating a code at a rail as failure flags good parts whose target falls in the end step.
     - Failure is flagged only when one more comparison at the code limit still asks to go further, and the
       range is 30% plus one step of guard each way.
     - logic bench cases with rext open, rext shorted, and a target in the end step, and row
       logic_cal_fail_case
   * - m3
     - The energy budget assumed no de-emphasis. At the expected codes (26 to 31) repeated bits draw 17 mA
       against 9 mA on transitions, and the pull-up predrivers and a replica left powered were missing.
     - SST line at code 28 with PRBS bit density, predrivers sized for 0.15 um pull-ups and replicas
       powered only during a comparison: 59.5 mW, 23.9 pJ/bit.
     - row energy at tt, from the lane
   * - m4
     - A ladder of tenth-wavelength sections at 5 GHz reads about 5% more loss than the line it models, and
       a second package had crept into the channel.
     - One package, and sections short enough to hold the ladder within 0.3 dB of the scikit-rf line to
       2.5 GHz and within 1 dB to 5 GHz.
     - the channel tests: ladder S21 from ngspice against scikit-rf, the trace's 14.0 dB at 1.244 GHz, and
       the ladder's pulse against an FFT of its S21
   * - m5
     - A lane started from a static de-emphasised level lets the far-end baseline drift 7 to 10 mV over the
       compared bits, and needed about 235 UI instead of 200.
     - The driver is held at high impedance until the preamble, the model starts the same way, and a run is
       240 UI.
     - the lane bench, and row model_agreement
   * - m6
     - A FIFO from clk_word to clk_par that starts reading with one word in hand slips a word when a
       synchroniser resolves late at an exact 2:1 clock ratio.
     - Reading starts at two words.
     - logic bench over a sweep of clk_word to clk_par phase, with the FIFO occupancy checked at every read
   * - m7
     - At wake, a synchronous FIFO reset cannot reach a read side whose clock is stopped, a "clk_par
       running" flag goes stale, and a toggle detector on an exact 2:1 clock reads constant.
     - The read side is reset asynchronously at idle entry and released through two clk_par flops, writes
       wait for that release, and a two-cycle count cleared at idle entry shows that clk_par runs.
     - logic bench idle and wake cases at several phases, and row wake
   * - m8
     - De-emphasis and code writes in data mode reach the full-rate path asynchronously, so a code can be
       applied for part of a UI.
     - Writes are retimed into clk_par and applied at a word boundary.
     - logic bench case writing de-emphasis in data mode with the model's checker running
   * - m9
     - Dynamic flops left floating while the clock is gated drift to mid-rail and draw short-circuit
       current far over the idle budget.
     - Static flops throughout, and the idle deck measures after at least 100 us gated.
     - row idle_current at every corner (idle bench), from a stopped state of every flop

Second review
-------------

A second reading of the plan against the specification found three more cases. Nothing was simulated in
that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - s1
     - serious
     - Idle entry resets the FIFO's read pointer but not its write pointer. Entered with the write pointer
       at 6, wake finds six words in a four-word FIFO, and reader and writer then share one slot, so a word
       can be sent half old and half new until the next idle. Write pointers of 4 or 5 recover, so a bench
       with one idle entry can pass.
     - Idle entry resets the write pointer as well, and holds it at zero until the read side is released.
     - logic bench entering idle at each of the eight write-pointer values and checking the data after
       every wake
   * - s2
     - serious
     - The transmission order of word[31:0], data[15:0] and d[3:0] was never stated. A framer sends the
       most significant bit first while a serialiser naturally sends data[0] first, so each half-word goes
       out reversed, and every row can still pass because no bench runs the logic and the serialiser on
       the same word.
     - word[31] is sent first, data[15] is sent first, and d[3] carries the first bit of every group of
       four (the order table in the README). The lane feeds mux16to4 with data[15:0] recorded from the
       logic's gearbox and compares the far end with the logic's original 32-bit words.
     - the lane bench at every corner (rows prbs_typical and prbs_corners)
   * - s3
     - serious
     - The flow is constrained by clock period alone, yet mux16to4 latches data[15:0] half a clk_par
       period (3.2 ns) after the launching edge. Data arriving 4.0 ns after the edge at the slow corner
       still shows positive slack, and the latch takes the previous half-word or a mixture.
     - data[15:0] is constrained in the flow against the opposite clk_par edge at mux16to4, counting clock
       insertion delay, wire delay and the latch's simulated setup and hold, and the flow bench fails on
       any unconstrained output.
     - flow bench (``signoff sim signoff/romux.toml flow`` on the routed logic, Logic flow and
       constraints), and the planted case tests/faults/flow_output_constraint.patch, which leaves
       data[15:0] unconstrained and fails the bench in tests/test_flow_fault.py

Review of the landed lane
-------------------------

The lane as first landed was read again with its netlists, benches and waveforms, with short runs of the
driver and the lane deck at tt and ff, and with cases that the benches had not seen. The plan was then
updated and read once more against the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - The lane stops at ff in its first time steps. The plain ESD diodes of pad_esd carry picoohms of
       internal series resistance, so a pad held only by leakage at high impedance gets an operating point
       of numerical noise (2.18 V at ff against a 1.89 V supply).
     - The kit's ESD diode variants, which call the same junction without that resistance, with the drawn
       area divided by 1.54.
     - rows prbs_corners, prbs_bits_corners and eye_height at ff in the lane bench, and row idle_current,
       whose deck reads the pads at high impedance
   * - L2
     - serious
     - The lane cost 10.3 CPU s a UI and CI 54 minutes with three benches, so the benches still to come
       would pass CI's 120-minute limit.
     - Fix L1, an explicit 10 ps maximum step, and a budget of 4 CPU s a UI at every corner, checked once
       against a 2.5 ps maximum step for accuracy.
     - the lane's CPU s a UI at every corner and CI's wall time in the README, and the recorded 2.5 ps
       comparison
   * - L3
     - minor
     - The driver's trim step reaches 1.5% at the high-impedance end against the 1% budgeted.
     - Budget redone with 1.5% steps.
     - rows z_cal_up and z_cal_down at every corner
   * - L4
     - serious
     - At ss_cold the full-rate stage is error-free only to 110 to 112.5% of the line rate, set by its
       divide-by-4 counter rather than the pipelined path.
     - The counter's loop carries only its own flops' inputs, and the first rank and the ck4 buffers take
       the count through buffers outside it.
     - ``make overspeed`` (doc/overspeed.rst), the fullrate bench from 100 to 140% at ss and ss_cold on
       the schematic and the extracted stage, and row fullrate on the extracted stage in the CI run that
       the README names
   * - L5
     - minor
     - The bench receiver reported a healthy eye for a record missing one UI of time points and for a far
       end stuck at the threshold for one UI.
     - The reader rejects gaps of more than twice the maximum step, a sample within 1 mV of the threshold
       is an error, and the analysis checks arrays given to it.
     - tests of the reader, the receiver and the lane's measurement, each with its known answer
   * - U1
     - serious
     - One reset for the clk_par domain cannot serve both idle and power-on: either wake restarts the
       driver at code 0, or data and codes stay unknown after power-on while clk_par is stopped.
     - An asynchronous power-on reset on every flop of both domains, and idle entry resets only the FIFO's
       pointers with their synchronisers and the 32:16 phase.
     - rows logic_reset and wake_codes, and the logic bench's case reading every code across idle and wake
   * - U2
     - serious
     - An idle deck with the bench clock running for 100 us costs about 200,000 CPU s a corner.
     - ck and ckb are held at their gated levels through the gate's output stage with no bench clock, and
       the whole slice's idle current comes from a separate short run.
     - row idle_current at every corner, the idle bench's CPU time in the README, and ``make idle-slice``
       (doc/idle_slice.rst)
   * - U3
     - serious
     - Background updates crossing a 6-bit code into clk_par bit by bit can apply any code for 16 UI when
       a clk_par edge falls inside the transition, and Icarus never shows it.
     - Codes cross as one bundle through a holding register and a synchronised load toggle, loaded at a
       word boundary, and an update needs four agreeing comparisons.
     - the logic bench's phase sweep with random resolution of late captures and its whole-bundle checker,
       and its count of code changes in steady data
   * - U4
     - serious
     - Once the full-rate stage is drawn, the clock route from clock_gate to the stage's pins would carry
       no load, because the stage's own estimates held the whole wire.
     - The route's estimate moves to the level above both blocks in the lane before the stage's estimates
       go.
     - the lane deck's top-level wire list (12 fF on each of ck and ckb) and the fullrate bench's clock
       route, with every lane row at ss_cold on the extracted stage in the CI run that the README names
   * - U5
     - minor
     - With res_high_po's mismatch, two 8-unit replicas differ by 3.0% at 3 sigma against 1% budgeted.
     - 16-unit replicas of 250 ohm and rext of 250 ohm, with the budget redone.
     - the 30-sample mismatch run of the replicas at tt, recorded in doc/
   * - U6
     - minor
     - A layout fault that only lengthens a clock wire cannot fail, because extraction is capacitance only.
     - The layout fault must change a node that a row can see.
     - the layout fault selector_node_detour, which routes the selector's shared node out to the end of
       the stage, in the CI run that the README names
   * - U7
     - minor
     - The flow's output constraint left out the clk_par wire from mux16to4 to the logic.
     - The constraint includes it.
     - row flow_setup_slow, met in ``signoff sim signoff/romux.toml flow`` with the wire in the output delay
       (Logic flow and constraints, Data to mux16to4)

Review of the built slice
-------------------------

The built slice, with every row met at every corner, was read again with its netlists, benches, logic
and documents, with runs of blocks at their worst corners on copies, and with cases that its benches had
not seen. Rows that are still open are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - clk_p and clk_n reached the termination and the input pair's gates with no pad, no ESD and no
       series resistor, and the termination's centre tap had only its MIM to vss, so an AC-coupled
       reference left the pair unbiased. No bench saw a clock pad.
     - pad_esd on both pins, 200 ohm of res_high_po in front of each gate, and a res_high_po divider that
       holds the centre tap at 2/3 vdd (61 uA at tt). The clock deck, the lane and the whole-slice idle
       deck drive the pads from AC-coupled sources.
     - clock_input bench at every corner (AC-coupled source at 100 and 800 mVppd at the pads), and the lane
       bench at every corner
   * - B2
     - serious
     - At 100 mVppd at the pads with 60 ps edges the clock path failed at ss_cold (ck duty 64%, ck falling
       in 412 ps, 29 gate errors), although the CML swing was still about 900 mVppd. The converter's first
       inverter was not driven through its trip point hard enough.
     - A third cml_stage keeps the converter's input saturated (1119 to 1281 mVppd), and cml_to_cmos's
       replica PMOS (8 um against 6 um) centres the duty.
     - row clock_low_swing_duty (47.55 to 53.55% at 100 mVppd on the clock_input deck, schematic with the
       extracted stage as load), and duty_high_swing_pct at 800 mVppd
   * - B3
     - serious
     - A one-step background update across the major carry dipped the differential level by 7.1% for
       11 UI at ss_cold while data ran, because each pull-up code bit drives about 1 pF through one
       minimum inverter and the logic drives the pd bits directly.
     - A code register at the driver loads all 17 code bits in latches for one UI once clk_par has fallen,
       on ck's rising edge, and every bit of a code drives the same buffer chain into the same load, so an
       update switches at most 0.25 UI before a data transition (doc/code_update_attempts.rst).
     - row code_update_dip on the driver bench at every corner (schematic), eight updates across a UI
   * - B4
     - serious
     - Background calibration had no failure path. With rext opened in data mode the codes walked to 0
       and 0 (74 ohm, 48% off) with no flag, and a shorted rext or a stuck comparator did the same.
     - Every background cycle also brackets each replica at codes 0 and 63. A failed bracket, or four
       agreeing answers that ask past a rail, restores the last codes where adjacent codes disagreed,
       freezes the loop and raises status bit 8 while the data runs.
     - row logic_background_fail (cases background_rext_open, background_rext_shorted,
       background_stuck_low and background_stuck_high, each frozen at 33 and 33 and flagged), and the
       temperature_drift case, which passes unflagged
   * - B5
     - serious
     - Both bring-up failure cases failed the pull-up step, and the codes-held check read a clk_par
       register that cannot load while ck_en is low, so a pull-down failure sent on to wake, or a
       committed pull-up code of a failed step, still passed.
     - Cases pull_down_weak and pull_down_strong fail the pull-down step at both ends, and every word clock
       checks the loop codes, the clk_word holding register and the driver pins against their values
       from before the failure.
     - row logic_cal_fail_missed, and the planted fault pull_down_fail_ignored (a failed pull-down step
       sent on to wake) on it. The committed-code slip (the pull-up code stored as the pull-up step ends,
       failed or not) was run on a patched copy with ``python3 -m dv.bench --only
       rext_open,rext_shorted,pull_down_weak,pull_down_strong`` and printed cal_fail_missed = 4 and
       failures = 12 (with rext open the loop codes moved from 32 and 32 to 0 and 32)
   * - B6
     - serious
     - The drawn full-rate stage holds only 105% of the line rate at ss and ss_cold, against 140% and 135%
       on its schematic, because of the counter's routing and the clock's load and wiring.
     - A local inverter for each counter flop that needs the complement, local clock drivers for every
       row or a single-phase flop, chosen by simulation.
     - open: row fullrate_margin stands on the pending list; row fullrate_mismatch (10 local-mismatch
       samples at ss_cold) runs in CI
   * - B7
     - serious
     - No calibrated-impedance figure had its decisions made by the transistor comparator, and the
       impedance_cal deck's weak case sat 6 mV from the threshold at ff_cold, inside the comparator's
       offset spread.
     - The impedance_cal deck runs the successive approximation of the logic on the transistor replicas,
       select, divider and StrongARM, and sweeps the codes against the divider's threshold.
     - row cal_closed_loop (0 steps at tt and ss_cold, 1 at ss, ff and ff_cold, on the schematic)
   * - B8
     - serious
     - selector4 switches the incoming data on about 100 ps before the outgoing data is off, because its
       pass pfets' gates come from local inverters.
     - Complements from the second rank's qb, or gates that break before they make.
     - open: the stage's redraw, rows fullrate_margin and fullrate_mismatch
   * - B9
     - serious
     - Every bench feeds each block from its own ideal supply, and the slice has no decoupling. With one
       die supply through 0.3 nH and 50 mohm the die's supply spans 1.52 to 2.16 V once the driver runs.
     - Supply domains with on-die decoupling sized to a target impedance, and a package model in the lane
       and the whole-slice decks.
     - open: the slice's top level with its supply domains
   * - m4
     - minor
     - The clock_input deck loaded ck and ckb with 60 fF capacitors and measured while the converter still
       settled.
     - The deck loads ck and ckb with the drawn full-rate stage and the 12 fF route estimates, and measures
       after 6 ns.
     - clock_input bench at every corner
   * - m5
     - minor
     - The slice has no top-level netlist, and the 12 fF clock-route estimate stands in four files.
     - spice/romux_tx.spice, instantiated by the lane, idle and whole-slice decks.
     - open: the slice's top level
   * - m6
     - minor
     - main runs between retime_ck and retime_ckb, 0.18 um from each for about 16 um.
     - Space the retime pair like ck and ckb.
     - open: the stage's redraw
   * - m7
     - minor
     - The planted layout fault needs an explicit far end point to drag serial across the stage.
     - A slip a designer could make, kept as a listed miss if no row catches it.
     - open: the stage's redraw
   * - m8
     - minor
     - The flow's output constraints took mux16to4's latch timing from a file that CI never rebuilds, so
       a slower latch would still be judged against the old figures.
     - flow/mux16to4_timing.sdc carries a digest of the mux16to4 netlists it was made from, and the flow
       bench fails when it does not match the current netlists.
     - flow bench, and tests/test_flow_bench.py and tests/test_latch_timing.py
   * - m9
     - minor
     - The channel tests skipped when ngspice was missing, and pytest then passed.
     - A fixture fails every test that needs ngspice when it is missing.
     - tests/conftest.py and its own test
   * - m10
     - minor
     - The datasheet named the HEAD at the time it was built, not the commit that the signoff run was made
       on.
     - `make test` records the commit (marked when the tree has local changes) in each configuration's run
       folder, and the datasheet reads it there and fails without it.
     - `make test`, which builds the datasheet, and tests/test_datasheet.py
   * - m11
     - minor
     - The README mixes a record of the work with the reference manual, and some of its figures disagree.
     - Reference manual only, each figure once with its run.
     - open
   * - m12
     - minor
     - `make lane` and `make model` ran the full-rate stage's schematic while signoff runs the extracted
       stage.
     - Both include the extracted stage and retime flop of `make layout` and print every block's netlist.
     - `make lane CORNER=ss` (305.18 mV with signoff's flat extraction against 303.11 mV with `make
       layout`'s hierarchical one, 0 errors in both)

Review of the plans for the repairs, the loopback and the top level
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - A freeze after a step count acts only outside the limit, because drift alone moves the pull-down
       16 steps while the impedance leaves 10% about 10 steps from mid code.
     - Bracket each replica at codes 0 and 63 every background cycle.
     - row logic_background_fail, and the temperature_drift case passing unflagged
   * - P2
     - serious
     - A circular run over 16 delay codes picks the loopback eye's edge.
     - 32 monotonic codes and the longest error-free run in code order.
     - open: the loopback
   * - P3
     - serious
     - The loopback checker locks on all zeros, so a dead path counts no errors.
     - Never lock on an all-zero register, count long zero runs as errors, saturate an unlocked window.
     - open: the loopback
   * - P4
     - serious
     - The whole loopback in the lane would take CI past its limit.
     - Only the delay line, the sampler and four flops in the lane, and CPU rebudgeted.
     - open: the loopback
   * - P5
     - serious
     - Buffering the code bits alone cannot meet code_update_dip, because bits 0 to 4 and bit 5 switch
       through different loads and the pads follow in about 14 ps.
     - Retime the code bits at the driver on the serial clock.
     - row code_update_dip, and the 32-update runs by hand in doc/code_update_attempts.rst
   * - P6
     - serious
     - Decoupling sized for ripple alone rings with the package (354 MHz, Q of 17).
     - Size each domain to a target impedance with part of it behind a damping resistor.
     - open: the slice's top level
   * - P7
     - serious
     - The CPU table could not hold three ripple transients at five corners.
     - Ripple from the lane's own run and .ac runs, with one driver-domain transient.
     - open: the slice's top level
   * - P8
     - serious
     - With only the domains as ports, the idle row would include impedance_cal's divider.
     - Each block keeps its own supply sense point in the top level.
     - open: the slice's top level
