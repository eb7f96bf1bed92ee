.subckt fullrate_stage ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb vdd vss
.model full_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model full_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30p t_fall=30p)
.model full_flop d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p ic=0)
.model full_and d_and(rise_delay=5p fall_delay=5p)
.model full_or d_or(rise_delay=5p fall_delay=5p)
aadc [ck d3 d2 d1 d0] [dck dd3 dd2 dd1 dd0] full_adc

* johnson divider, state (a, b): 10 11 01 00
adiva nb dck null null a na full_flop
adivb a dck null null b nb full_flop

* d1, d0 on ck4 rising, d3, d2 on ck4 falling
alatch1 dd1 a null null q1 null full_flop
alatch0 dd0 a null null q0 null full_flop
alatch3 dd3 na null null q3 null full_flop
alatch2 dd2 na null null q2 null full_flop

* selection two and three ui after each latching edge
asel1 [a nb q3] y1 full_and
asel2 [a b q2] y2 full_and
asel3 [na b q1] y3 full_and
asel4 [na nb q0] y4 full_and
aor [y1 y2 y3 y4] y full_or

* retime
amain y dck null null m mb full_flop
apost m dck null null p pb full_flop
adac [m mb p pb a na] [main mainb post postb ck4 ck4b] full_dac
.ends
