Logic flow and constraints
==========================

The logic is placed and routed by the kit's stock OpenROAD flow for sky130hd (``make flow``, settings in
``flow/config.mk``, constraints in ``flow/romux_logic.sdc``), and every result goes under ``build/flow``.
Synthesis reads the RTL with Yosys's read_slang and maps against the slow library without the kit's full
adders, because the FIFO's read enable mapped against the typical library reached its flops 0.28 ns late at
the slow library. Timing is repaired with the slow and fast libraries loaded together and a 5% derate early
and late. Repair after the clock tree runs in ``flow/post_cts.tcl``, which reads the constraints again with
the tree built, because the outputs are timed from it.

===========================================  ======================================  ==================================================================
Setting                                      Value                                   Reason
===========================================  ======================================  ==================================================================
slow library                                 sky130_fd_sc_hd__ss_n40C_1v60           nearest library at or below 1.71 V, slower cold than hot at 1.60 V
fast library                                 sky130_fd_sc_hd__ff_n40C_1v95           nearest library at or above 1.89 V, faster cold
CORE_UTILIZATION, PLACE_DENSITY              35%, 0.60
CORE_MARGIN                                  4 um                                    keeps the edge pins clear of the rails' via stacks
cell padding, global and detailed placement  2 sites each                            keeps neighbouring pins' met1 apart
PRE_GLOBAL_ROUTE_TCL                         flow/pre_global_route.tcl               pin access once, with one access point a pin
DETAILED_ROUTE_ARGS                          the stock arguments and -no_pin_access  detailed routing reuses those access points
PRE_DETAIL_ROUTE_TCL                         flow/pre_detail_route.tcl               pin access again after an antenna repair
NUM_CORES, OR_SEED                           1, 7                                    the flow runs beside the simulations in CI
SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN        0.05 ns, 0.15 ns                        the flow's two-library session against the timing bench
===========================================  ======================================  ==================================================================

Padding and single pin access brought detailed routing from eight iterations to four, and the flow's CPU
from 1690.6 s (CI run on ae6d718, three threads) to 309.5 s (ddc9348, one thread), most of it in detailed
routing and the two pin-access runs.

Because detailed routing takes no access points of its own, a diode inserted by the post-route antenna
repair has none, and the repair's reroute stopped at such a diode on mode[1] with DRT-0218.
``flow/pre_detail_route.tcl`` wraps repair_antennas and runs ``pin_access -min_access_points 1`` again
whenever the repair inserted a diode.

Clocks
------

========  =========  ===============  ==========================================================  ===========
Clock     Period     Source           Input transition (20 to 80%)                                Uncertainty
========  =========  ===============  ==========================================================  ===========
clk_par   6.430 ns   mux16to4, ck/16  0.197 ns slow, 0.138 ns fast, from the mux16to4 simulation  0.050 ns
clk_word  12.860 ns  framer           0.200 ns, estimated                                         0.100 ns
========  =========  ===============  ==========================================================  ===========

Both clocks carry an estimated insertion delay of 0.8 ns before the tree exists and are propagated after it.

Data to mux16to4
----------------

The logic launches data[15:0] on the rising edge of clk_par, and mux16to4 stores them on the falling edge at
its own clk_par pin. The output delay against the falling edge is the clk_par wire from mux16to4 to the logic,
the data wire back, the setup of mux16to4's inputs and the part of the half period that clk_par's high time
falls short by. The timer counts the tree's insertion delay, because the clock is propagated. Wires are
Elmore delays scaled by 1.11 squared at the slow library and 0.89 squared at the fast one.

==================================================  ===============  ===============  ========================
Term (ns)                                           Slow             Fast             Source
==================================================  ===============  ===============  ========================
high time short of the half period, setup and hold  0.0724, 0.0536   0.0403, 0.0301   ``make latch-timing``
clk_par wire from mux16to4                          0.0021           0.0013           300 um of met3 into 5 fF
data wire back                                      0.0004           0.0002           50 um of met2 into 2 fF
setup, hold of mux16to4's inputs                    0.3226, -0.0929  0.2058, -0.0509  ``make latch-timing``
clock uncertainty                                   0.050            0.050
maximum, minimum output delay                       0.397, 0.149     0.248, 0.083     sums of the lines above
==================================================  ===============  ===============  ========================

Other ports
-----------

======================================================================  =======================  ==================================  ==================  ==============
Ports                                                                   Clock                    Maximum                             Minimum             Driver or load
======================================================================  =======================  ==================================  ==================  ==============
word, reg_request, reg_write, reg_address, reg_write_data               clk_word                 input delay 5.144 ns                input delay 0.5 ns  kit buf_2
reg_read_data, ck_en, drv_en, rep_en, cmp_clk, cmp_sel, rep_pu, rep_pd  clk_word                 output delay 5.144 ns               output delay 0      30 fF
dem, pu, pd                                                             clk_par                  output delay 3.215 ns               output delay 0      30 fF
cmp_out, rst_n                                                          clk_word, input delay 0  max delay 6.430 ns, data path only  no hold check       kit buf_2
======================================================================  =======================  ==================================  ==================  ==============

dem, pu and pd must settle within half a clk_par period, because the code register opens its latches once
clk_par's falling edge has passed two flops on ck. rst_n is released on clk_par while clk_par is stopped, so
it needs a bound to every reset pin and no removal check.

Crossings
---------

Every crossing ends at a first synchroniser flop, or at a register read only after a synchronised flag. Its
data path is held to one clk_par period by ``set_max_delay -ignore_clock_latency`` and its hold check
removed, because the two clocks have no fixed phase. The bits of the Gray write pointer change one clk_word
period apart, so with every path within 6.430 ns their skew stays below that. The crossings are the Gray
write pointer, the words read from the FIFO, the code bundle and its load toggle, the FIFO hold and clock
enable releases, the five flags back to clk_word, cmp_out and rst_n. The constraints name the flops by the
register names that synthesis keeps, so a renamed register leaves its crossing timed as a synchronous path
and fails the flow bench.

Characterisation of mux16to4's inputs
-------------------------------------

``make latch-timing`` (``python3 -m romux.latch_timing --write``) writes ``flow/mux16to4_timing.sdc`` from
mux16to4's schematic at ss, ss_cold, ff and ff_cold, with clk_par loaded by 60 fF and a kit clkbuf_16 and each
input driven by a kit buf_2 through 10 fF. Each input is bisected in 11 steps against the first falling edge
of clk_par. Setup is the latest data edge for which the output delay grows by at most 10%, and hold the
earliest change after which the stored output stays within 10% of the supply. Both are taken at the pin,
while the latches close on latch_clock one driver ahead, so hold comes out negative.

=======  =================  ===============================  ==============  ============  ==============
Corner   clk_par high (ns)  Latch setup, rise and fall (ps)  Latch hold      Flop setup    Flop hold
=======  =================  ===============================  ==============  ============  ==============
ss       3.1614             316.9, 159.5                     -225.5, -101.8  282.2, 108.5  -235.9, -100.9
ss_cold  3.1426             322.6, 152.6                     -230.0, -97.1   309.5, 99.6   -259.7, -92.9
ff       3.1849             205.8, 120.7                     -108.9, -58.5   170.8, 61.8   -124.8, -57.6
ff_cold  3.1747             188.3, 113.4                     -95.4, -52.1    165.7, 55.6   -107.5, -50.9
=======  =================  ===============================  ==============  ============  ==============

The file carries a SHA-256 digest of ``spice/mux16to4.spice`` and the xschem netlists of its leaves, read
without comments and spacing. The flow bench fails when the digest does not match the current netlists, so
``make latch-timing`` must be run and its file committed after any change to mux16to4. Rebuilding it in CI
would cost 303 to 806 CPU s on every run for a block that rarely changes.

Flow bench
----------

The flow bench (``python3 -m romux.flow_bench``, bench flow) builds nothing. It reads the routed database,
its OpenRCX parasitics and the detailed router's last report, and runs ``flow/timing.tcl`` in OpenROAD once
with each library alone. The script prints the report of ``check_setup -verbose -unconstrained_endpoints
-no_input_delay -no_output_delay`` between two marker lines, because check_setup prints nothing when every
path is constrained. The bench counts every name in that section once over both libraries, whether an
unconstrained endpoint, an input without an input delay or an output without an output delay, and gives the
count as unconstrained_endpoints (row flow_unconstrained). A missing or repeated marker, a count that
disagrees with its list, or any other line in the section ends the bench with no figure. The bench also
fails when a report or tool run is missing, when a loaded net has no parasitics, or when a path between the
clocks is timed as synchronous. The derate is read back from the timer as the ratio of a derated arrival to
the same arrival without derate.

===================================================  ===========================================  ===================================================
Figure                                               Value                                        Run
===================================================  ===========================================  ===================================================
setup slack, slow and fast library                   0.155 and 2.172 ns                           flow bench, CI run on 2afe6d0
hold slack, slow and fast library                    0.226 and 0.139 ns                           same
setup slack of data[15:0] at mux16to4, slow library  0.496 ns                                     same
hold slack of data[15:0], fast library               3.881 ns                                     same
cells without tap cells, flops, area                 2422, 508, 28316 um2                         same
die                                                  271.7 by 271.7 um                            same
flow time                                            684 s of wall time, 510 CPU s on one thread  ``make flow`` beside the benches of the same CI run
===================================================  ===========================================  ===================================================

The logic of this run has the clock detector, and its route needed one antenna diode (on mode[1]).

The planted fault flow_output_constraint (``tests/faults/flow_output_constraint.patch``) leaves out the
output delays of data[15:0]. Its build only touches the routed database, so that make keeps the route, and
the bench's timing runs read the patched constraints. On ace239a, by hand at tt, the clean tree gave 0
unconstrained endpoints and the patched copy 16 (data[0] to data[15]), which fails flow_unconstrained.
``tests/test_flow_fault.py`` times the slow library against a patched copy of the constraints and expects
exactly data[15:0].
