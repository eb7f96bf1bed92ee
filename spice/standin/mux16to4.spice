.subckt mux16to4 data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0 ck4 ck4b d3 d2 d1 d0 clk_par vdd vss
.model mux_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model mux_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=40p t_fall=40p)
.model mux_flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p ic=0)
.model mux_and d_and(rise_delay=10p fall_delay=10p)
.model mux_or d_or(rise_delay=10p fall_delay=10p)
aadc [ck4 data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4
+ data3 data2 data1 data0] [dck4 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] mux_adc

* divider on ck4, state (a, b): 01 00 10 11, clk_par = a
adiva nb dck4 null null a na mux_flop
adivb a dck4 null null b nb mux_flop

* all sixteen latched on clk_par falling
alatch15 w15 na null null l15 null mux_flop
alatch14 w14 na null null l14 null mux_flop
alatch13 w13 na null null l13 null mux_flop
alatch12 w12 na null null l12 null mux_flop
alatch11 w11 na null null l11 null mux_flop
alatch10 w10 na null null l10 null mux_flop
alatch9 w9 na null null l9 null mux_flop
alatch8 w8 na null null l8 null mux_flop
alatch7 w7 na null null l7 null mux_flop
alatch6 w6 na null null l6 null mux_flop
alatch5 w5 na null null l5 null mux_flop
alatch4 w4 na null null l4 null mux_flop
alatch3 w3 na null null l3 null mux_flop
alatch2 w2 na null null l2 null mux_flop
alatch1 w1 na null null l1 null mux_flop
alatch0 w0 na null null l0 null mux_flop

* group select, first group right after the latch edge
as0 [na b] s0 mux_and
as1 [na nb] s1 mux_and
as2 [a nb] s2 mux_and
as3 [a b] s3 mux_and
ax30 [s0 l15] x30 mux_and
ax31 [s1 l11] x31 mux_and
ax32 [s2 l7] x32 mux_and
ax33 [s3 l3] x33 mux_and
ax20 [s0 l14] x20 mux_and
ax21 [s1 l10] x21 mux_and
ax22 [s2 l6] x22 mux_and
ax23 [s3 l2] x23 mux_and
ax10 [s0 l13] x10 mux_and
ax11 [s1 l9] x11 mux_and
ax12 [s2 l5] x12 mux_and
ax13 [s3 l1] x13 mux_and
ax00 [s0 l12] x00 mux_and
ax01 [s1 l8] x01 mux_and
ax02 [s2 l4] x02 mux_and
ax03 [s3 l0] x03 mux_and
aor3 [x30 x31 x32 x33] y3 mux_or
aor2 [x20 x21 x22 x23] y2 mux_or
aor1 [x10 x11 x12 x13] y1 mux_or
aor0 [x00 x01 x02 x03] y0 mux_or
adac [y3 y2 y1 y0 a] [d3 d2 d1 d0 clk_par] mux_dac
.ends
