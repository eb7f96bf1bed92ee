mux16to4
========

mux16to4 (``spice/mux16to4.spice``) is four 4:1 selectors at 622 Mb/s. Its divider is two mux_counter_flop
cells on ck4 from the full-rate stage, whose q and qb each come one inverter from the two sides of the slave,
because a qb made after q lagged by 60 to 130 ps. NOR gates make the selects and NAND gates their
complements, and the selectors are transmission gates, because an NMOS pass device passed a high only to a
threshold below its gate and lagged the select by 150 ps. The divider also makes latch_clock and clk_par
(ck/16) for the logic. data[15:8] are held in latches and data[7:0] in flops, all closing on the falling edge
of clk_par, half a period after the logic launches them. The latches let the first group of a word select
stable data, because with sixteen flops d[3] and d[2] kept only 138 ps of setup at tt.

The mux16to4 deck (``benches/mux16to4.sp``) drives ck4 through three kit inv_4 on each phase and loads
clk_par with 60 fF. At tt it gives 0 errors over 80 bits, 423 ps of setup at the D1 and D2 flops of the
full-rate stage, 346 ps of hold at the D3 and D4 flops, and 0.35 mW (``signoff sim signoff/romux.toml
mux16to4``, schematic). The setup and hold that the flow constrains data[15:0] with come from ``make
latch-timing`` (doc/flow.rst).
