.subckt clock_input clk_p clk_n ck_en ck ckb vdd vss
xpad_p clk_p vdd vss pad_esd
xpad_n clk_n vdd vss pad_esd
xterm clk_p clk_n gate_p gate_n vdd vss cml_term
xbias nbias vdd vss cml_bias

* gain
* a third stage keeps the converter's input at full swing from 100 mvppd at the pads, because two stages left
* it about 0.9 vppd at ss_cold there and the converter's duty cycle followed the swing
xstage1 gate_p gate_n stage1_p stage1_n nbias vdd vss cml_stage
xstage2 stage1_p stage1_n stage2_p stage2_n nbias vdd vss cml_stage
xstage3 stage2_p stage2_n stage3_p stage3_n nbias vdd vss cml_stage

xconvert stage3_p stage3_n cmos_p cmos_n vdd vss cml_to_cmos
xgate cmos_p cmos_n ck_en ck ckb vdd vss clock_gate

* est. wire
* ck and ckb carry no estimate here, because their route to the full-rate stage is estimated at the level above both blocks
cw_clk_p clk_p vss 4f
cw_clk_n clk_n vss 4f
cw_gate_p gate_p vss 3f
cw_gate_n gate_n vss 3f
cw_nbias nbias vss 8f
cw_stage1_p stage1_p vss 3f
cw_stage1_n stage1_n vss 3f
cw_stage2_p stage2_p vss 3f
cw_stage2_n stage2_n vss 3f
cw_stage3_p stage3_p vss 4f
cw_stage3_n stage3_n vss 4f
cw_cmos_p cmos_p vss 4f
cw_cmos_n cmos_n vss 4f
cw_ck_en ck_en vss 20f
.ends
