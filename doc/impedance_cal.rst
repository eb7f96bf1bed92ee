Impedance calibration
=====================

impedance_cal (``spice/impedance_cal.spice``) trims the driver's codes against an external 250 ohm, 0.1%
resistor on pad rext. Each of its three replicas is the driver's own 16-unit slice (sst_unit with m=16 and
trim_sixteen) on the codes that the logic gives it, with the other half of each leg held off, so that it is
250 ohm at the target. The first pull-up replica drives rext. The second sits on the pull-down replica on a
node of its own, so the pull-down is trimmed against a pull-up replica and the comparator's offset and the
divider's error cancel in that step. A res_high_po divider sets the threshold at vdd/2, a transmission-gate
select picks the node, and a StrongARM comparator decides on the rising edge of cmp_clk into a NOR latch
that holds cmp_out. The replicas conduct only while rep_en is high.

==================  =========  =========================================================================
Port                Direction  Function
==================  =========  =========================================================================
rep_en              in         replicas on
cmp_clk             in         comparator clock from the logic (clk_word/8), deciding on its rising edge
sel                 in         0 selects the rext node (pull-up step), 1 the stack node (pull-down step)
pu5..pu0, pd5..pd0  in         replica codes
rext                pad        external 250 ohm to ground
cmp_out             out        1 when the selected node is above vdd/2, held between decisions
vdd, vss                       supply
==================  =========  =========================================================================

Design
------

Each comparator input carries 1 pF of MIM, equal on both sides, because without it the pair's kickback
pulled the 1.3 kohm input down by 160 mV at every edge. The latch's cross pair is nfet_01v8_lvt, because a
regular-threshold pair left both outputs undecided at ss_cold. The select devices are 4 and 8 um (1.9 kohm
at ss_cold), so the input settles between a code change and the next decision. Divider resistors of 2.85 by
173.1 um hold its ratio to 0.50% at 3 sigma (``make replica-mismatch``, doc/replica_mismatch.rst).

Benches
-------

The zcal bench (``python3 -m romux.zcal``) sweeps the replicas and the driver through every code at its
corner and at both ends of the temperature range, finds the codes that the successive approximation reaches
with the comparator offset at +15 mV and at -15 mV, and reads the driver's impedance of each side there
(rows z_cal_up, z_cal_down, z_raw_up and z_raw_down). The comparator bench finds the input offset of each of
30 mismatch samples by a search outward from the threshold and bisection to 0.2 mV, each decision read 10 ns
after the clock edge (row comparator_offset). The impedance_cal deck runs the successive approximation of
the logic on the transistor replicas, select, divider and StrongARM, and compares its codes with its own
sweep's crossing (row cal_closed_loop). It ends one step under the crossing at ss, ff and ff_cold, because
the comparator's own offset there is about -2 mV, inside the budget.

==============================================================  ===================  ============================================================
Figure (schematic)                                              Value                Run
==============================================================  ===================  ============================================================
largest driver step over the codes that calibration reaches     1.21% (ff, ff_cold)  zcal bench, CI run on 81f73f5
replica copies, replica against driver, divider, 3 sigma at tt  1.79%, 1.44%, 0.50%  ``make replica-mismatch``, recorded in a04939e
replicas on, at tt                                              6.7 mA               ``signoff sim signoff/romux.toml impedance_cal --corner tt``
divider, always on                                              37 to 57 uA          ``make idle-slice``, recorded in ed77b15
==============================================================  ===================  ============================================================

The replicas are on 12.5% of the time in data mode, about 1.5 mW at tt against the 0.5 mW that the energy
budget gives them. impedance_cal is not in the lane, so row energy leaves it out, and it would add about
0.6 pJ/bit at tt. With the codes held, the pull-down would drift to 42.7 ohm at ss and -40 C and to 56.6 ohm
at ss_cold and 85 C (the zcal bench's drift figures), so the background calibration is what holds the impedance over
temperature. The impedance budget with the measured figure of each line is in the datasheet.
