Full-rate stage
===============

fullrate_stage (``spice/fullrate_stage.spice``) is the pipelined phase-shift 4:1 stage. divide4 is a
two-flop counter with an inverter pair, and four shadow flops copy the two counter flops in both phases, so
that the first rank and the ck4 buffers take the count outside the counter's loop. Each first-rank flop
drives one NOR input, the NORs feed the second-rank flops (S1 to S4), and output_flop data flops hold D1 to
D4 for selector4, a transmission-gate selector. Two output_flop retime flops, clocked one inverter late from
ckb, give main and post one UI apart. D3 and D4 are latched on the rising edge of ck4 and D1 and D2 on its
falling edge, and each pair is selected two and three UI after its own latching edge.

Design
------

The counter's loop carries only its own two flops, because a loaded counter failed first at overspeed
(ck4 with a period of five UI at 115% at ss_cold on the schematic). The selector uses transmission gates with
2.1 um PMOS pass devices, because an NMOS-only selector left mid-level highs at ss (22 errors). Its shared
node (serial) carries about 10.5 fF on the schematic, of which about 4 fF is pass-device junction. The retime
flops take each output from its own slave node, because a qb made by an inverter after q gave 63 to 86 ps
of skew. The schematic is error-free to 140% of the line rate at ss and 135% at ss_cold (``make overspeed``,
recorded in de527d9, doc/overspeed.rst).

Layout
------

``layout/fullrate_stage.tcl`` draws the stage in Magic from the leaf procedures of ``layout/flops.tcl`` and
``layout/gates.tcl``. Leaves are 7.40 um tall, abut on a 0.46 um column grid and are never mirrored, and the
five rows are 7.68 um apart. Each pin leaves on met2 to a met3 track, and two pins in one column are joined
on met2 alone. The counter sits in the middle row with each shadow flop straight above or below the counter
pin that it copies. The output block is on the right, with selector4 between the data rows and its output
straight into xretime_main's d. ck runs 2.4 um below ckb in every clocked row, and the two spines are nine
columns apart, so that ck and ckb never share neighbouring tracks. The stage's bounding box is 68.5 by
38.2 um (2616.5 um2, the figure fullrate_stage.area_um2), and its rows span 38.12 um.

=========================  ===================  =====
Port                       Edge                 Layer
=========================  ===================  =====
ck, ckb                    bottom (clock side)  met2
d3, d2, d1, d0, ck4, ck4b  top (mux16to4)       met2
main, mainb, post, postb   right (driver)       met3
vdd, vss                   straps at both ends  met2
=========================  ===================  =====

``make layout`` writes ``build/layout/fullrate_stage.gds``, extracts the stage flat with capacitance only,
matches it in netgen against the schematic netlist and writes ``doc/fullrate_stage_layout.png``.
``signoff run signoff/fullrate_stage.toml`` checks the stage and each leaf with Magic's full rules and the
kit's KLayout deck, matches them, runs the fullrate bench on the extracted stage and plants the layout fault
selector_node_detour (serial taken out to the left end of the stage), which counts 1 error at the line rate
at ss_cold.

==========================  ==============  ======================  =============  =======================================================
Net                         Extracted (fF)  Inside the leaves (fF)  Routing (fF)   Estimate before drawing (fF)
==========================  ==============  ======================  =============  =======================================================
ck, ckb                     53.8, 55.7      32.7, 35.3              21.1, 20.4     12, 12 (the route's 12 fF each is now in the lane deck)
serial                      4.1             2.4                     1.7            2
count_a, count_b, count_bb  5.0, 5.2, 5.7   3.6, 3.5, 2.7           1.5, 1.8, 3.0  5, 4, 1
ck4, ck4b                   26.1, 25.6      12.0, 12.0              14.1, 13.6     4, 4
retime_ck, retime_ckb       16.8, 16.3      6.7, 7.3                10.1, 9.0      none
main                        6.7             2.0                     4.6            2
==========================  ==============  ======================  =============  =======================================================

The figures are from the extraction of the final drawing (86f048f). The part inside the leaves is the sum of
the pin nets in each leaf extracted alone. The clock spine carries four to five times its estimate, most of
it 1.7 to 1.9 fF on each clock pin of each flop, so clock_gate's output stage was doubled and the retime
clock inverters are three wide.

Open
----

The extracted stage is error-free to 105% at ss and ss_cold, against the 115% that row fullrate_margin asks
(doc/overspeed.rst, doc/overspeed_attempts.rst, design review B6). The drawn flop's wiring slows its
clock-to-Q by about a quarter at ss, and the counter's loop fails first. A flop drawn with a shorter gap
between its rows, local clock drivers a row, and a selector that breaks before it makes (B8) are still to
come, with the retime pair spaced away from main (m6) and a layout fault that a designer could make (m7).
