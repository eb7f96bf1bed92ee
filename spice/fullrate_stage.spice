.subckt fullrate_stage ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb vdd vss

* divide4
xcount_a count_bb ck ckb count_a vdd vss flop
xcount_b count_a ck ckb count_b count_bb vdd vss dff

* ck4 buffers
xck4_first count_a ck4_inverted vdd vss inv
xck4_out1 ck4_inverted ck4 vdd vss inv
xck4_out2 ck4_inverted ck4 vdd vss inv
xck4_out3 ck4_inverted ck4 vdd vss inv
xck4b_lead count_a ck4b_early vdd vss inv
xck4b_first ck4b_early ck4b_inverted vdd vss inv
xck4b_out1 ck4b_inverted ck4b vdd vss inv
xck4b_out2 ck4b_inverted ck4b vdd vss inv
xck4b_out3 ck4b_inverted ck4b vdd vss inv

* first rank, one flop for each nor input
* the inverted phases are taken by inverting flops, because an inverter behind the counter was too slow at ss_cold
xfirst_1a count_a ck ckb timing_1a vdd vss flop
xfirst_1b count_b ck ckb timing_1b vdd vss inverting_flop
xfirst_2a count_a ck ckb timing_2a vdd vss flop
xfirst_2b count_b ck ckb timing_2b vdd vss flop
xfirst_3a count_a ck ckb timing_3a vdd vss inverting_flop
xfirst_3b count_b ck ckb timing_3b vdd vss flop
xfirst_4a count_a ck ckb timing_4a vdd vss inverting_flop
xfirst_4b count_b ck ckb timing_4b vdd vss inverting_flop

* nor timing generator
xnor_1 timing_1a timing_1b decode_1 vdd vss nor2
xnor_2 timing_2a timing_2b decode_2 vdd vss nor2
xnor_3 timing_3a timing_3b decode_3 vdd vss nor2
xnor_4 timing_4a timing_4b decode_4 vdd vss nor2

* second rank
xsecond_1 decode_1 ck ckb select_1 vdd vss flop
xsecond_2 decode_2 ck ckb select_2 vdd vss flop
xsecond_3 decode_3 ck ckb select_3 vdd vss flop
xsecond_4 decode_4 ck ckb select_4 vdd vss flop

* data flops
* d3 and d2 are taken on the falling edge of ck4, half a ck4 period ahead of d1 and d0
xdata_1 d3 ck4b ck4 data_1 vdd vss flop
xdata_2 d2 ck4b ck4 data_2 vdd vss flop
xdata_3 d1 ck4 ck4b data_3 vdd vss flop
xdata_4 d0 ck4 ck4b data_4 vdd vss flop

* selector and retiming
xselect data_1 data_2 data_3 data_4 select_1 select_2 select_3 select_4 serial vdd vss selector4
xretime_main serial ck ckb main mainb vdd vss output_flop
xretime_post main ck ckb post postb vdd vss output_flop

* est. wire
cw_ck ck vss 12f
cw_ckb ckb vss 12f
cw_count_a count_a vss 5f
cw_count_b count_b vss 4f
cw_count_bb count_bb vss 1f
cw_ck4_inverted ck4_inverted vss 1f
cw_ck4b_early ck4b_early vss 1f
cw_ck4b_inverted ck4b_inverted vss 1f
cw_ck4 ck4 vss 4f
cw_ck4b ck4b vss 4f
cw_timing_1a timing_1a vss 1f
cw_timing_1b timing_1b vss 1f
cw_timing_2a timing_2a vss 1f
cw_timing_2b timing_2b vss 1f
cw_timing_3a timing_3a vss 1f
cw_timing_3b timing_3b vss 1f
cw_timing_4a timing_4a vss 1f
cw_timing_4b timing_4b vss 1f
cw_decode_1 decode_1 vss 1f
cw_decode_2 decode_2 vss 1f
cw_decode_3 decode_3 vss 1f
cw_decode_4 decode_4 vss 1f
cw_select_1 select_1 vss 2f
cw_select_2 select_2 vss 2f
cw_select_3 select_3 vss 2f
cw_select_4 select_4 vss 2f
cw_data_1 data_1 vss 2f
cw_data_2 data_2 vss 2f
cw_data_3 data_3 vss 2f
cw_data_4 data_4 vss 2f
cw_serial serial vss 2f
cw_main main vss 2f
.ends
