Overspeed margin of the drawn full-rate stage
=============================================

The drawn stage must be error-free to at least 115% of the line rate at ss and ss_cold (row
fullrate_margin), and its schematic holds 140% and 135% there (``make overspeed``, doc/overspeed.rst). The
extracted stage holds 105% at ss and ss_cold, with no error at the line rate at any corner. The figures
below are bit errors of the fullrate bench on the extracted stage (capacitance only), from ``signoff sim
signoff/fullrate_stage.toml fullrate`` unless an attempt says otherwise.

Cause
-----

The drawn flop carries 1.5 to 1.9 fF of wiring on every internal node and on each clock pin, mostly gate
columns and li1 straps that cross the gap between its nfet and pfet rows. At ss its slow clock-to-Q rose from
128 to 158 ps in a lone-flop bench, and 18 flops put 32 to 35 fF of their own wiring on ck and ckb. The
counter's loop fails first: at 110% at ss_cold count_b falls 163 ps after ck, count_bb crosses half supply
about 100 ps later, and count_a takes the count one edge late, so the counter divides by five.

Attempts
--------

1. Four rows, dff counter flops and one retime clock inverter a phase. ck and ckb carried 51 and 52 fF (31
   and 34 fF inside the flops), and the stage failed at the line rate at ss (41 errors) and ss_cold (50).
   The counter's inversion became an inverter pair, the retime clock inverters three wide and clock_gate's
   output stage twice as strong. With only the leaves' own wiring this netlist holds 115% at ss_cold and
   120% at ss.
2. Five rows on that netlist, with the counter between its shadow flops and each shadow beside its
   first-rank flops. Over 100, 105, 110 and 115% it counted 0, 0, 0, 41 errors at ss and 0, 0, 38, 51 at
   ss_cold. count_b carried 4.2 fF of routing, count_bb 3.4, count_a 2.3 and count_ab 1.8.
3. The final drawing, with the counter's routing cut to 1.8, 3.0, 1.5 and 1.2 fF and driver_inverter loads on
   the bench: 0, 0, 0, 21 at ss and
   0, 0, 38, 51 at ss_cold, and 0, 0, 4, 26 and 0, 0, 38, 50 with the bench's loads as kit inverters
   (``make overspeed``). On scratch copies of the extracted ss_cold deck a third inverter on count_bb gave 45
   errors at 110%, and doubling the counter flops' q inverters gave errors at the line rate. Scaling every
   net's capacitance down to the leaves' own gives 0 errors at 115%, and restoring the counter's routing
   alone gives 38.

Still open
----------

The margin needs a flop drawn with a shorter gap between its rows and fewer gate columns across it, which
moves its pins and every placement of the stage. The shortfall stands on the pending list as
overspeed_extracted.
