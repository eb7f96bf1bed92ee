.subckt clock_input clk_p clk_n ck_en ck ckb vdd vss
xterm clk_p clk_n vss cml_term
xbias nbias vdd vss cml_bias
xstage1 clk_p clk_n stage1_p stage1_n nbias vdd vss cml_stage
xstage2 stage1_p stage1_n stage2_p stage2_n nbias vdd vss cml_stage
xconvert stage2_p stage2_n cmos_p cmos_n vdd vss cml_to_cmos
xgate cmos_p cmos_n ck_en ck ckb vdd vss clock_gate

* est. wire
* ck and ckb carry no estimate here, because their route to the full-rate stage is estimated at the level above both blocks
cw_clk_p clk_p vss 4f
cw_clk_n clk_n vss 4f
cw_nbias nbias vss 6f
cw_stage1_p stage1_p vss 3f
cw_stage1_n stage1_n vss 3f
cw_stage2_p stage2_p vss 4f
cw_stage2_n stage2_n vss 4f
cw_cmos_p cmos_p vss 4f
cw_cmos_n cmos_n vss 4f
cw_ck_en ck_en vss 20f
.ends
