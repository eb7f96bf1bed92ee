.subckt code_register ck ckb clk_par pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3
+ pd2 pd1 pd0 dem4 dem3 dem2 dem1 dem0
+ pu5_held pu4_held pu3_held pu2_held pu1_held pu0_held pd5_held pd4_held pd3_held pd2_held pd1_held pd0_held
+ dem4_held dem3_held dem2_held dem1_held dem0_held vdd vss
rpu5 pu5 pu5_held 1
rpu4 pu4 pu4_held 1
rpu3 pu3 pu3_held 1
rpu2 pu2 pu2_held 1
rpu1 pu1 pu1_held 1
rpu0 pu0 pu0_held 1
rpd5 pd5 pd5_held 1
rpd4 pd4 pd4_held 1
rpd3 pd3 pd3_held 1
rpd2 pd2 pd2_held 1
rpd1 pd1 pd1_held 1
rpd0 pd0 pd0_held 1
rdem4 dem4 dem4_held 1
rdem3 dem3 dem3_held 1
rdem2 dem2 dem2_held 1
rdem1 dem1 dem1_held 1
rdem0 dem0 dem0_held 1
.ends
