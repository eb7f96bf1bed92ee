.subckt fullrate_stage ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb vdd vss

* divide4
xcount_a count_bb ck ckb count_a count_ab vdd vss dff
xcount_b count_a ck ckb count_b count_bb vdd vss dff

* shadow counter
* four copies of the counter flops, in both phases, carry the first rank and ck4
* the loop then sees one more flop input a node, and no gate stands between the count and the first rank
xshadow_a count_bb ck ckb shadow_a vdd vss flop
xshadow_an count_b ck ckb shadow_an vdd vss flop
xshadow_b count_a ck ckb shadow_b vdd vss flop
xshadow_bn count_ab ck ckb shadow_bn vdd vss flop

* ck4 buffers
xck4_first shadow_a ck4_inverted vdd vss inv
xck4_out1 ck4_inverted ck4 vdd vss inv
xck4_out2 ck4_inverted ck4 vdd vss inv
xck4_out3 ck4_inverted ck4 vdd vss inv
xck4b_first shadow_an ck4b_inverted vdd vss inv
xck4b_out1 ck4b_inverted ck4b vdd vss inv
xck4b_out2 ck4b_inverted ck4b vdd vss inv
xck4b_out3 ck4b_inverted ck4b vdd vss inv

* first rank, one flop for each nor input
xfirst_1a shadow_a ck ckb timing_1a vdd vss flop
xfirst_1b shadow_bn ck ckb timing_1b vdd vss flop
xfirst_2a shadow_a ck ckb timing_2a vdd vss flop
xfirst_2b shadow_b ck ckb timing_2b vdd vss flop
xfirst_3a shadow_an ck ckb timing_3a vdd vss flop
xfirst_3b shadow_b ck ckb timing_3b vdd vss flop
xfirst_4a shadow_an ck ckb timing_4a vdd vss flop
xfirst_4b shadow_bn ck ckb timing_4b vdd vss flop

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
* output flops, because a plain flop's q sagged under the selector's shared node at ss_cold
xdata_1 d3 ck4b ck4 data_1 data_1b vdd vss output_flop
xdata_2 d2 ck4b ck4 data_2 data_2b vdd vss output_flop
xdata_3 d1 ck4 ck4b data_3 data_3b vdd vss output_flop
xdata_4 d0 ck4 ck4b data_4 data_4b vdd vss output_flop

* selector and retiming
xselect data_1 data_2 data_3 data_4 select_1 select_2 select_3 select_4 serial vdd vss selector4
* the retime flops take ck one inverter late, from ckb, to centre the capture on the shared node's slow rise
xretime_ck ckb retime_ck vdd vss inv
xretime_ckb ck retime_ckb vdd vss inv
xretime_main serial retime_ck retime_ckb main mainb vdd vss output_flop
xretime_post main retime_ck retime_ckb post postb vdd vss output_flop
.ends
