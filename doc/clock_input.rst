Clock input
===========

clock_input (``spice/clock_input.spice``) takes the 2.488 GHz reference from the pads to rail-to-rail ck and
ckb. Each pad has pad_esd and 200 ohm of res_high_po in front of the input pair's gate. cml_term terminates
the pair by 2 x 50 ohm of res_high_po to a centre tap decoupled by 2.5 pF of MIM and held at 2/3 vdd by a
res_high_po divider (61 uA), so the clock can be AC-coupled. cml_bias sets the tails. Three NMOS
current-mirror CML stages (1.2 mA tails, 500 ohm loads) drive cml_to_cmos, whose replica bias is lifted to
centre ck's duty cycle, and clock_gate stops ck low and ckb high in idle behind a two-flop enable
synchroniser on ungated ck.

Design
------

Two CML stages still gave about 0.9 Vppd at ss_cold from 100 mVppd at the pads, and the converter's duty
cycle followed that swing (64% and 29 gate errors in the design review's run, B2). A third stage keeps the
converter's input saturated at every corner, which the specification does not name (design review, C6). The
converter's replica PMOS is 8 um against the signal inverters' 6 um, which sets the AC-coupled inputs a few
millivolts above the trip point. ck and ckb have identical gated paths, each with its own stop device and a
matching dummy, because a NAND and a NOR gave 60% and 72% duty at ss_cold.

Bench
-----

The clock_input deck (``benches/clock_input.sp``) drives the pads from an AC-coupled source (100 nF a side,
50 ohm, 60 ps edges) of 200 and 1600 mVppd, each swing from its own operating point. The coupling
capacitors are given their state by .ic (pads at 2/3 vdd, board side at 0 V), because an operating point
that falls back to a transient leaves them uncharged. It loads ck and ckb with
the drawn full-rate stage, the 12 fF route estimates and 5 fF for the code register's pins, and measures
after 6 ns with KLU and a 10 ps maximum step. The pads see less at the fast corners, whose pad capacitance
and termination are lower. Swing, edges, power and gate errors are taken at the low swing.

=======  ================================  =================  ===============================  ==================  ==========  ===========
Corner   Pads, low and high swing (mVppd)  CML swing (mVppd)  ck duty, low and high swing (%)  ck rise, fall (ps)  Power (mW)  Gate errors
=======  ================================  =================  ===============================  ==================  ==========  ===========
tt       99.8, 799.0                       1217               49.91, 50.04                     45.5, 36.4          12.87       0
ss       107.2, 858.1                      1118               53.53, 53.43                     57.2, 42.8          10.46       0
ss_cold  104.9, 840.7                      1189               47.50, 48.58                     52.9, 38.1          10.03       0
ff       93.5, 748.4                       1163               50.61, 49.77                     41.8, 35.6          16.79       0
ff_cold  91.4, 731.2                       1282               47.74, 47.96                     36.2, 30.8          15.97       0
=======  ================================  =================  ===============================  ==================  ==========  ===========

These are the clock_input bench of the CI run on 81f73f5 (clock path on its schematic, extracted full-rate
stage as its load). The duty at the low swing is row clock_low_swing_duty.

Open
----

The duty cycle is set open loop. Ten local-mismatch samples at ss and 100 mVppd gave 48.59 to 58.61% in the
design review's run (C8), and a corrector that holds its trim through clock gating is planned (Q3, rows
clock_duty_mismatch and clock_low_swing_duty), which would also allow two stages again. The gates have no
secondary clamp behind the series resistors (C7). A start from uncharged coupling capacitors takes about
1.2 ms at ss_cold before ck runs (C4). The sequencer waits for the clock, but no deck runs the start, so the
start-up time and the lowest usable common mode are not stated yet.
