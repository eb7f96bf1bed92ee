Driver and code register
========================

The driver (``spice/driver.spice``) has 80 SST units of 4 kohm a side in six slices, with 1, 2, 4, 8 and 16
units that the 5-bit de-emphasis code moves to the post tap and 49 units on main. Each slice is one instance
with m and one trim cell of six binary legs sized to that slice, so every slice scales alike and the
de-emphasis ratio does not move with the trim codes. Predrivers pick main or inverted post for each slice
and turn every unit off while drv_en is low. pad_esd is the kit's ESD diode variants with the pad's
estimate, 199 fF in all. Every pull-up code bit drives the same three-stage chain into about 820 fF and every
pull-down bit the same two-stage chain into about 210 fF, with the lower bits' switches topped up by spare
inverters, so the bits of one update switch together.

The code register (``spice/code_register.spice``) sits between the logic's code bundle and the driver. Two
dff cells sample clk_par on a local copy of ck's rising edge, a nor2 finds clk_par's falling edge, and a
third dff makes a load clock one UI wide, during which 17 mux_latch cells take the pull-up, pull-down and
de-emphasis codes. The logic launches the codes on clk_par's rising edge, so they have been still for half a
clk_par period when the latches open.

==============================  =========  =======================================================
Port                            Direction  Function
==============================  =========  =======================================================
ck, ckb                         in         full-rate clock, one m=1 inverter on each
clk_par                         in         the logic's code clock, sampled on ck
pu5..pu0, pd5..pd0, dem4..dem0  in         codes from the logic, launched on clk_par's rising edge
pu5_held..dem0_held             out        codes to the driver, loaded once a clk_par period
vdd, vss                                   supply, the driver's in the lane
==============================  =========  =======================================================

Design
------

A step across the major carry (31 to 32) switches bits 0 to 4 against bit 5, and while they disagree a
side sits at code 0 (-10.4%) or 63 (+6.6%). With one minimum inverter on about 1 pF of pub5 gate, a one-step
update dipped the level by 7.1% for 11 UI at ss_cold (design review, B3). Loaded on ck's rising edge, an
update now reaches the switches between 0.25 UI before a data transition and 0.05 UI after it at ss_cold and
ff_cold, because the code path tracks the data path. The first repair, code flops on the falling edge of ck,
split updates at the capture edge (doc/code_update_attempts.rst).

Bench
-----

The driver bench (``benches/driver.sp``) takes the settled transition and repeated levels at every
de-emphasis code from one transient that holds each state, and gives rows deemph_zero, deemph_range and
deemph_step. It then steps the pull-up code 31 to 32 and back and the pull-down code 32 to 31 and back with
data running (0110 on main, de-emphasis code 27), one update a clk_par period, at eight instants an eighth of
a UI apart, and reads the level at every bit centre against the band between the settled levels of the old
and new codes (row code_update_dip). clk_par runs at 8 UI a period, which the register does not see, and the
update run takes a 40 ps maximum step. The level part is ``benches/driver_levels.inc``, which the driver
bench includes and which ``benches/driver_levels.sp`` runs alone as bench driver_levels. Its project row
deemph_range_levels is judged at tt only, and the planted fault post_not_inverted must fail it. At tt the zcal bench reads 50.0 ohm pull-up and 50.4 ohm pull-down at
mid code and 73.8 to 38.1 ohm over the trim range, and the driver gives 12.86 dB at code 31 (CI run on
81f73f5, schematic).

Open
----

code_update_dip tests one landing against the data. With the data path skewed 0.1 UI early against the
register's clock the dip reached 2.8% at ss in the design review's run (C5), so the register will load from a
buffered branch of the retime clock and row code_update_skew will sweep -0.1 to +0.1 UI about that landing
(Q2). The code chains' last stages leak in idle (C13, row idle_current).
