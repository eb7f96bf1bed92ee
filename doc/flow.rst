Logic flow and constraints
==========================

The logic (``romux_logic``) is placed and routed by the kit's stock OpenROAD flow for sky130hd, and the
routed result is timed with a slow and a fast library, one at a time, with a 5% derate. The sixteen data
outputs to mux16to4 are constrained against the falling edge of clk_par at mux16to4, on which mux16to4
stores them, and the setup and hold of mux16to4's own latches and flops come from simulations of that
block.

Flow
----

``make flow`` runs the stock flow in ``$FLOW_HOME`` on ``flow/config.mk`` and writes every result, log,
report and object under ``build/flow``. It fails when the routed database or its parasitics are missing.
Synthesis reads the RTL with Yosys's read_slang and maps it against the slow library without the kit's
full adders. Timing is repaired with both libraries loaded. Repair after the clock tree is skipped in
the stock step and done in ``flow/post_cts.tcl`` instead, which reads the constraints again with the
tree built, because the outputs are timed from the built tree. Global and detailed placement keep two
free sites on each side of every cell, which keeps the met1 of neighbouring pins apart, so that detailed
routing converges in four iterations. Pin access runs once, in global routing, where
``flow/pre_global_route.tcl`` wraps the stock pin_access call to look for one access point a pin instead
of three. Detailed routing takes those access points from the database (``-no_pin_access``) rather than
computing them again. Detailed routing uses a fixed seed (OR_SEED 7), and the flow runs on one thread,
because in CI it runs beside the simulations.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - slow library
     - sky130_fd_sc_hd__ss_n40C_1v60
     - 1.60 V is the nearest library at or below the 1.71 V minimum supply. At 1.60 V the cells are
       slower at -40 C than at 100 C (1.02 against 0.96 ns over a short flop-to-flop path timed once in
       OpenSTA with each library), and -40 C is inside the range.
   * - fast library
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 1.95 V is the nearest library at or above the 1.89 V maximum supply, and -40 C is its faster end
       (0.277 against 0.293 ns at 100 C over the same path).
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35%, 0.60
     -
   * - CORE_MARGIN
     - 4 um
     - keeps the pins on the die's edge clear of the rails' via stacks
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 2, 2 sites
     - keeps the met1 of neighbouring pins apart, so that detailed routing needs fewer iterations
   * - PRE_GLOBAL_ROUTE_TCL
     - ``flow/pre_global_route.tcl``
     - pin access with one access point a pin (``-min_access_points 1``) instead of the default three
   * - DETAILED_ROUTE_ARGS
     - the stock arguments (OR_SEED, 64 iterations at most, verbose 1, a report every 5 iterations) and
       ``-no_pin_access``
     - detailed routing reuses the access points of global routing
   * - NUM_CORES
     - 1
     - the flow runs beside the simulations in CI
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.05 ns, 0.15 ns
     - margin for the difference between the flow's two-library session and the timing bench
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - repair after the constraints are read with the tree built

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Source
     - Input transition (20-80%)
     - Uncertainty
   * - clk_par
     - 6.430 ns (155.52 MHz)
     - mux16to4, ck/16, stopped in idle
     - 0.197 ns slow, 0.138 ns fast, from the mux16to4 simulation
     - 0.050 ns, for the jitter of ck/16 and supply noise on mux16to4's clock chain
   * - clk_word
     - 12.860 ns (77.76 MHz)
     - framer, always running
     - 0.200 ns, estimated
     - 0.100 ns, for the framer's clock

clk_par runs at exactly twice clk_word's frequency at an arbitrary phase. Every path between the two
clocks is therefore a crossing with its own bound (Crossings below), and the timing bench fails when a
path between them is timed as a synchronous path. Before the clock tree exists both clocks carry an
estimated insertion delay of 0.8 ns, and after it they are propagated. The derate is 0.95 early and 1.05
late on cell and net delays.

Data to mux16to4
----------------

The logic launches data[15:0] on the rising edge of clk_par, and mux16to4 stores them on the falling edge
at its own clk_par pin, data[15:8] in latches and data[7:0] in flops. The rising edge reaches the logic
late by the clk_par wire from mux16to4 and then by the logic's clock tree, and the data return over their
own wires. The output delay against the falling edge is therefore the sum of the two wires, the setup of
mux16to4's inputs, and the part of the half period that clk_par's high time falls short by. The clock
tree's insertion delay is counted by the timer, because the clock is propagated. The wires are Elmore
delays scaled by 1.11 squared at the slow library and 0.89 squared at the fast one, for the extraction
corners of R and C.

.. list-table:: Setup (maximum output delay) and hold (minimum output delay) of data[15:0], in ns
   :header-rows: 1

   * - Term
     - Slow
     - Fast
     - Source
   * - half period, rising to falling edge
     - 3.215
     - 3.215
     - clk_par at 155.52 MHz
   * - clk_par high time short of the half period, for setup and for hold
     - 0.0724, 0.0536
     - 0.0403, 0.0301
     - shortest and longest high time at mux16to4's pin in the simulations (Characterisation)
   * - clk_par wire from mux16to4 to the logic
     - 0.0021
     - 0.0013
     - 300 um of met3 (the 60 fF that the mux16to4 bench hangs on clk_par) at 0.16 ohm/um and 0.2 fF/um,
       into 5 fF of the logic's clock root
   * - data wire back to mux16to4
     - 0.0004
     - 0.0002
     - 50 um of met2 at 0.89 ohm/um and 0.2 fF/um into 2 fF of latch input
   * - setup of mux16to4's latches and flops
     - 0.3226
     - 0.2058
     - worst of ss and ss_cold, and of ff and ff_cold (Characterisation)
   * - hold of mux16to4's latches and flops
     - -0.0929
     - -0.0509
     - as for setup
   * - clock uncertainty
     - 0.050
     - 0.050
     - jitter of ck/16 and supply noise on mux16to4's clock chain
   * - maximum output delay
     - 0.397
     - 0.248
     - wires, setup and high time
   * - minimum output delay
     - 0.149
     - 0.083
     - wires, high time, less the hold
   * - insertion delay to the data flops
     - 0.778
     - 0.287
     - routed clock tree (two clkbuf_16 levels)
   * - clock-to-output and output buffer
     - 1.588
     - 0.483
     - routed netlist, data[9]
   * - setup slack on data[15:0]
     - 0.401
     - 2.147
     - flow bench
   * - hold slack on data[15:0]
     - 5.229
     - 3.881
     - flow bench

The output load is 12 fF (10 fF of wire and one latch or flop input). Leaving the clk_par wire out would
overstate the setup slack by its delay.

Other ports
-----------

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Maximum
     - Minimum
     - Driver or load
   * - word, reg_request, reg_write, reg_address, reg_write_data
     - clk_word
     - input delay 5.144 ns (40% of the period)
     - input delay 0.5 ns
     - kit buf_2
   * - reg_read_data, ck_en, drv_en, rep_en, cmp_clk, cmp_sel, rep_pu, rep_pd
     - clk_word
     - output delay 5.144 ns
     - output delay 0
     - 30 fF
   * - dem, pu, pd
     - clk_par
     - output delay 3.215 ns (half the period)
     - output delay 0
     - 30 fF
   * - cmp_out, rst_n
     - clk_word, input delay 0
     - max delay 6.430 ns to every endpoint, data path only
     - no hold check
     - kit buf_2

The framer launches word with clk_word, and 40% of the period covers its clock-to-output time and the
route. The register port and the analog controls are held to the same budget. The code register at the
driver loads dem, pu and pd once clk_par's falling edge has passed two flops on ck, so they must settle
within half a clk_par period. Every output drives a wire of about 150 um and its input gates, the code
register's latches among them.

cmp_out meets a two-flop synchroniser. rst_n is released on clk_word through a two-flop synchroniser, and
on clk_par while clk_par is stopped, because ck_en is low from reset until the sequencer wakes the
clocks. It therefore needs a bound to every reset pin and no removal check.

Crossings
---------

Each crossing ends at a first synchroniser flop, or at a register that is read only after a synchronised
flag. Its data path is held by ``set_max_delay -ignore_clock_latency`` to one clk_par period (6.430 ns),
and its hold check is removed with ``set_false_path -hold``, because the two clocks have no fixed phase.
OpenSTA has no bound on the skew between two paths. The bits of the Gray write pointer change one clk_word
period (12.86 ns) apart, and with every path between 0 and 6.430 ns their skew stays below that.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From
     - Endpoints
   * - Gray write pointer
     - clk_word
     - words.write_gray_sync1
   * - words read from the FIFO
     - clk_word (words.memory)
     - serial.data, serial.low_half
   * - code bundle
     - clk_word (codes.held)
     - serial.code_register
   * - load toggle
     - clk_word (codes.load_toggle)
     - serial.toggle_sync1
   * - FIFO hold, releasing the read side
     - clk_word (control.fifo_hold)
     - reset pins of words.reset_first and words.read_reset_n
   * - clock enable, releasing the wake count
     - clk_word (control.ck_en)
     - reset pins of serial.count
   * - read side released, first read, FIFO error, code load done, clk_par running
     - clk_par
     - words.released_sync1, words.reading_sync1, error_sync1, codes.done_sync1, control.running_sync1
   * - comparator output
     - cmp_out
     - calibration.cmp_sync1
   * - reset
     - rst_n
     - every reset and set pin

The constraints name the flops by the register names that synthesis keeps, so a renamed register leaves
its crossing timed as a synchronous path and fails the flow bench.

Characterisation of mux16to4's inputs
-------------------------------------

``make latch-timing`` (``python3 -m romux.latch_timing --write``) writes ``flow/mux16to4_timing.sdc``,
which the constraints read. It runs mux16to4's schematic netlist (``spice/mux16to4.spice`` with its leaf
cells) at ss, ss_cold, ff and ff_cold, with ck/4 from three kit inv_4 on each phase as in the mux16to4
bench, clk_par loaded with 60 fF and a kit clkbuf_16 (the root buffer of the logic's clock tree), and each
tested input driven by a kit buf_2 through 10 fF. Four latches and four flops are tested in one run
(setup and hold, each with rising and falling data) on the first falling edge of clk_par. Every input is
bisected against that edge in 11 steps, with the model header of ``romux.corners``, one ngspice thread,
KLU and a maximum step of 10 ps. At ss the figures agreed within 1 ps with a maximum step of 3 ps.

Setup is the latest data edge for which the output delay grows by at most 10% over its value with the
data 1.5 ns early, taken from the data edge for a latch and from latch_clock's rising edge for a flop.
Hold is the earliest data change after which the stored output stays within 10% of the supply of its
waveform with the data changing 1.3 ns late. Both are 50% crossings at the data pin against clk_par
falling at mux16to4's clk_par pin, where the clock also leaves for the logic. The latches and flops close
on latch_clock, one driver ahead of that pin, so hold comes out negative.

.. list-table:: Setup and hold against clk_par falling at mux16to4's pin, in ps (schematic, ``make latch-timing``)
   :header-rows: 1

   * - Corner
     - clk_par high (ns)
     - Latch setup, rise and fall
     - Latch hold, rise and fall
     - Flop setup, rise and fall
     - Flop hold, rise and fall
   * - ss
     - 3.1614
     - 316.9, 159.5
     - -225.5, -101.8
     - 282.2, 108.5
     - -235.9, -100.9
   * - ss_cold
     - 3.1426
     - 322.6, 152.6
     - -230.0, -97.1
     - 309.5, 99.6
     - -259.7, -92.9
   * - ff
     - 3.1849
     - 205.8, 120.7
     - -108.9, -58.5
     - 170.8, 61.8
     - -124.8, -57.6
   * - ff_cold
     - 3.1747
     - 188.3, 113.4
     - -95.4, -52.1
     - 165.7, 55.6
     - -107.5, -50.9

The slow figures of the constraints are the worst of ss and ss_cold, and the fast ones the worst of ff
and ff_cold. The four corners took 303 CPU s, and 2.4 minutes of wall time with three corners running
side by side. Two later runs gave the same figures to the last digit, the second with the digest below
and 806 CPU s on one thread of a loaded machine.

The fragment carries a SHA-256 digest of the netlists it was made from: ``spice/mux16to4.spice`` and the
xschem netlist of every leaf cell that it instantiates, read without comments, blank lines or spacing, so
that the schematic paths that xschem writes into its comments do not count. The flow bench computes the
same digest from the current netlists before it times anything, and fails, naming the fragment, when the
two differ or the fragment has no digest. A changed latch or flop therefore fails the flow rows until
``make latch-timing`` has been run and its fragment committed. Rebuilding the fragment in CI instead would
cost the four corners' 303 to 806 CPU s on every run for a block that rarely changes.

Flow bench
----------

The flow bench (``python3 -m romux.flow_bench``, bench ``flow`` in ``signoff/romux.toml``) builds nothing.
It reads the routed database, its parasitics (OpenRCX, from the flow's final step) and the detailed
router's last report from ``build/flow``, and runs ``flow/timing.tcl`` in OpenROAD once with the slow
library alone and once with the fast library alone, with the committed constraints. It prints the
figures below and exits non-zero when a report or tool run is missing or fails, when any endpoint or
output is unconstrained, when a loaded net has no parasitics, or when a path between the clocks is
timed as a synchronous path. The derate is read back from the timer, as the ratio of a
register-to-register arrival with the derates applied to the same arrival without them, and the smaller
of the late and early figures is printed.

``tests/test_flow_bench.py`` checks that the bench stops on a fragment whose digest does not match the
netlists, and ``tests/test_latch_timing.py`` that the digest follows a device size but not a comment.

The planted case ``tests/faults/flow_output_constraint.patch`` leaves data[15:0] without their output
delays. ``tests/test_flow_fault.py`` applies it to a copy of the constraints and runs the bench's timing
step on the routed result, which then reports the sixteen outputs unconstrained, and the bench exits
non-zero.

Results
-------

The figures come from the flow bench (``signoff sim signoff/romux.toml flow --corner tt``) after
``make flow`` on one thread at ddc9348. Cell counts and areas are the flow's own reports.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - flow_routing
     - at most 0
     - 0 violations
   * - flow_setup_slow
     - at least 0 ns
     - 0.2124
   * - flow_hold_slow
     - at least 0 ns
     - 0.1786
   * - flow_setup_fast
     - at least 0 ns
     - 2.1471
   * - flow_hold_fast
     - at least 0 ns
     - 0.1514
   * - flow_derate
     - at least 5 %
     - 5.00
   * - unconstrained endpoints
     -
     - 0

The setup slack of data[15:0] at mux16to4 is 0.401 ns at the slow library, and their hold slack 3.881 ns
at the fast library. Synthesis gives 23371 um2 of cells. The routed logic has 2236 cells without tap cells
(483 of them flops, 27191 um2) on a die of 266.4 by 266.4 um, and the cells with the tap cells fill 43% of
the core. The flow took 313 s of wall time and 310 CPU s.

Run time
--------

With the earlier settings, detailed routing and pin access took most of the flow's CPU time. The cells'
pins sat close enough that the first detailed-routing iteration left 1052 violations, most of them shorts
and spacing on met1, and clearing them took eight iterations, the last a stubborn-tile pass of 467 CPU s.
Pin access ran twice, in global and in detailed routing, at 237 and 321 CPU s. The table compares the CI
run on ae6d718 (the earlier settings, three threads) with the run at ddc9348 (one thread). Both runs
shared the machine with simulations, which can inflate a CPU figure by up to 1.5 times, so only the large
differences count. The iteration counts do not depend on the load. Run beside a flow with the earlier
settings, both on one thread, the configuration at ddc9348 took 414 CPU s for the same routed database,
and its global routing took 65 CPU s against 336 CPU s (pin access 37 against 306 CPU s).

.. list-table:: CPU seconds (user and system) of each step
   :header-rows: 1

   * - Step
     - ae6d718, CI
     - ddc9348
   * - synthesis
     - 9.7
     - 13.9
   * - floorplan
     - 11.3
     - 11.3
   * - placement
     - 70.1
     - 28.8
   * - clock tree
     - 19.4
     - 10.4
   * - global routing, of which pin access
     - 274.0, 237
     - 57.9, 38
   * - detailed routing, of which pin access
     - 1246.6, 321
     - 137.7, none
   * - detailed-routing iterations
     - 8 (1052, 363, 351, 73, 25, 21, 21, 0 violations)
     - 4 (684, 158, 99, 0 violations)
   * - fill, final report and extraction
     - 23.2
     - 17.8
   * - whole flow
     - 1690.6
     - 309.5

Earlier runs of the flow on three threads, before the bracket checks of the calibration loop were added,
took 291.0 to 323.1 s of wall time.
