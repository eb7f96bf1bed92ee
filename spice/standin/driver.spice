.subckt driver main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn vdd vss
bcode code vss v = (16*v(dem4, vss) + 8*v(dem3, vss) + 4*v(dem2, vss) + 2*v(dem1, vss) + v(dem0, vss))/v(vdd, vss)
bsource_p source_p vss v = (1 - v(code)/80)*v(main, vss) + v(code)/80*(v(vdd, vss) - v(post, vss))
bsource_n source_n vss v = (1 - v(code)/80)*v(mainb, vss) + v(code)/80*(v(vdd, vss) - v(postb, vss))
rseries_p source_p switch_p 50
rseries_n source_n switch_n 50
senable_p switch_p txp drv_en vss enable_switch
senable_n switch_n txn drv_en vss enable_switch
.model enable_switch sw(vt=0.9 vh=0.1 ron=1m roff=1g)
cpad_p txp vss 200f
cpad_n txn vss 200f
.ends
