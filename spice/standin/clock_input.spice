.subckt clock_input clk_p clk_n ck_en ck ckb vdd vss
rterm_p clk_p cm 50
rterm_n clk_n cm 50
ccm cm vss 10p
benable enable vss v = 0.5*(1 + tanh(20*(v(ck_en, vss) - 0.5*v(vdd, vss))))
bck ck vss v = 0.5*v(vdd, vss)*(1 + tanh(40*v(clk_p, clk_n)))*v(enable)
bckb ckb vss v = v(vdd, vss) - v(ck, vss)
cck ck vss 5f
cckb ckb vss 5f
.ends
