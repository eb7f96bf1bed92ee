.subckt driver main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn vdd vss

* a side is 80 units in six slices (1, 2, 4, 8 and 16 units that can move to the post tap, and 49 on main)
* the units and predrivers of a slice are one instance with m, so the netlist holds 6 slices a side
* impedance trim is one cell for each slice holding six binary legs sized to that slice, each a poly
* resistor fed by its own data switches behind static pull-up and pull-down switches on the codes, so every
* slice scales alike and the de-emphasis ratio does not move with the trim codes

* enable
xenable_inverted drv_en enb vdd vss driver_inverter m=4
xenable enb en vdd vss driver_inverter m=8
cw_enb enb vss 60f
cw_en en vss 60f

* pull-up code, three stages to the static pmos switches, inverting them
* pub5 carries 486 um of pmos gate and 40 fF of wire, about 820 fF; every bit drives the same chain into
* the same load, the lower bits topped up with spare inverters, so that all six switch together
xpu5_first pu5 pu5_first vdd vss driver_inverter m=10
xpu5_second pu5_first pu5_second vdd vss driver_inverter m=40
xpu5_third pu5_second pub5 vdd vss driver_inverter m=150
xpu4_first pu4 pu4_first vdd vss driver_inverter m=10
xpu4_second pu4_first pu4_second vdd vss driver_inverter m=40
xpu4_third pu4_second pub4 vdd vss driver_inverter m=150
xpu3_first pu3 pu3_first vdd vss driver_inverter m=10
xpu3_second pu3_first pu3_second vdd vss driver_inverter m=40
xpu3_third pu3_second pub3 vdd vss driver_inverter m=150
xpu2_first pu2 pu2_first vdd vss driver_inverter m=10
xpu2_second pu2_first pu2_second vdd vss driver_inverter m=40
xpu2_third pu2_second pub2 vdd vss driver_inverter m=150
xpu1_first pu1 pu1_first vdd vss driver_inverter m=10
xpu1_second pu1_first pu1_second vdd vss driver_inverter m=40
xpu1_third pu1_second pub1 vdd vss driver_inverter m=150
xpu0_first pu0 pu0_first vdd vss driver_inverter m=10
xpu0_second pu0_first pu0_second vdd vss driver_inverter m=40
xpu0_third pu0_second pub0 vdd vss driver_inverter m=150
xpu4_spare pub4 pub4_spare vdd vss driver_inverter m=193
xpu3_spare pub3 pub3_spare vdd vss driver_inverter m=290
xpu2_spare pub2 pub2_spare vdd vss driver_inverter m=338
xpu1_spare pub1 pub1_spare vdd vss driver_inverter m=361
xpu0_spare pub0 pub0_spare vdd vss driver_inverter m=373
cw_pub5 pub5 vss 40f
cw_pub4 pub4 vss 40f
cw_pub3 pub3 vss 40f
cw_pub2 pub2 vss 40f
cw_pub1 pub1 vss 40f
cw_pub0 pub0 vss 40f

* pull-down code, two stages to the static nmos switches
* pd5 carries 105 um of nmos gate and 40 fF of wire, about 210 fF; the lower bits are topped up as above
xpd5_first pd5 pd5_first vdd vss driver_inverter m=9
xpd5_second pd5_first pd5_gate vdd vss driver_inverter m=30
xpd4_first pd4 pd4_first vdd vss driver_inverter m=9
xpd4_second pd4_first pd4_gate vdd vss driver_inverter m=30
xpd3_first pd3 pd3_first vdd vss driver_inverter m=9
xpd3_second pd3_first pd3_gate vdd vss driver_inverter m=30
xpd2_first pd2 pd2_first vdd vss driver_inverter m=9
xpd2_second pd2_first pd2_gate vdd vss driver_inverter m=30
xpd1_first pd1 pd1_first vdd vss driver_inverter m=9
xpd1_second pd1_first pd1_gate vdd vss driver_inverter m=30
xpd0_first pd0 pd0_first vdd vss driver_inverter m=9
xpd0_second pd0_first pd0_gate vdd vss driver_inverter m=30
xpd4_spare pd4_gate pd4_spare vdd vss driver_inverter m=42
xpd3_spare pd3_gate pd3_spare vdd vss driver_inverter m=62
xpd2_spare pd2_gate pd2_spare vdd vss driver_inverter m=72
xpd1_spare pd1_gate pd1_spare vdd vss driver_inverter m=77
xpd0_spare pd0_gate pd0_spare vdd vss driver_inverter m=79
cw_pd5_gate pd5_gate vss 40f
cw_pd4_gate pd4_gate vss 40f
cw_pd3_gate pd3_gate vss 40f
cw_pd2_gate pd2_gate vss 40f
cw_pd1_gate pd1_gate vss 40f
cw_pd0_gate pd0_gate vss 40f

* de-emphasis select, demb first and the select one stage later
* sel and selb each carry 1.9 um a predriver, 61 um (about 120 fF with wire) for dem4 on 32 predrivers
xselect4_inverted dem4 demb4 vdd vss driver_inverter m=12
xselect4 demb4 dem4_sel vdd vss driver_inverter m=15
xselect3_inverted dem3 demb3 vdd vss driver_inverter m=6
xselect3 demb3 dem3_sel vdd vss driver_inverter m=6
xselect2_inverted dem2 demb2 vdd vss driver_inverter m=4
xselect2 demb2 dem2_sel vdd vss driver_inverter m=4
xselect1_inverted dem1 demb1 vdd vss driver_inverter m=3
xselect1 demb1 dem1_sel vdd vss driver_inverter m=3
xselect0_inverted dem0 demb0 vdd vss driver_inverter m=3
xselect0 demb0 dem0_sel vdd vss driver_inverter m=3
cw_dem4_sel dem4_sel vss 20f
cw_demb4 demb4 vss 20f
cw_dem3_sel dem3_sel vss 20f
cw_demb3 demb3 vss 20f
cw_dem2_sel dem2_sel vss 20f
cw_demb2 demb2 vss 20f
cw_dem1_sel dem1_sel vss 20f
cw_demb1 demb1 vss 20f
cw_dem0_sel dem0_sel vss 20f
cw_demb0 demb0 vss 20f

* input wires from the retiming flops
cw_main main vss 5f
cw_mainb mainb vss 5f
cw_post post vss 5f
cw_postb postb vss 5f

* txp data lines, three stages for main and two for post, whose third is in each predriver
xmain_p1 mainb main_p1 vdd vss driver_inverter m=2
xmain_p2 main_p1 main_p2 vdd vss driver_inverter m=8
xmain_p3 main_p2 line_main_p vdd vss driver_inverter m=32
xpost_p1 post post_p1 vdd vss driver_inverter m=2
xpost_p2 post_p1 line_post_p vdd vss driver_inverter m=8
cw_main_p1 main_p1 vss 1f
cw_main_p2 main_p2 vss 2f
cw_line_main_p line_main_p vss 60f
cw_post_p1 post_p1 vss 1f
cw_line_post_p line_post_p vss 30f

* txp slices
xpre_p0 line_main_p line_post_p dem0_sel demb0 en enb pgate_p0 ngate_p0 vdd vss predriver m=1
xunit_p0 pgate_p0 ngate_p0 txp vdd vss sst_unit m=1
xtrim_p0 pgate_p0 ngate_p0 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txp vdd vss trim_one
xpre_p1 line_main_p line_post_p dem1_sel demb1 en enb pgate_p1 ngate_p1 vdd vss predriver m=2
xunit_p1 pgate_p1 ngate_p1 txp vdd vss sst_unit m=2
xtrim_p1 pgate_p1 ngate_p1 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txp vdd vss trim_two
xpre_p2 line_main_p line_post_p dem2_sel demb2 en enb pgate_p2 ngate_p2 vdd vss predriver m=4
xunit_p2 pgate_p2 ngate_p2 txp vdd vss sst_unit m=4
xtrim_p2 pgate_p2 ngate_p2 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txp vdd vss trim_four
xpre_p3 line_main_p line_post_p dem3_sel demb3 en enb pgate_p3 ngate_p3 vdd vss predriver m=8
xunit_p3 pgate_p3 ngate_p3 txp vdd vss sst_unit m=8
xtrim_p3 pgate_p3 ngate_p3 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txp vdd vss trim_eight
xpre_p4 line_main_p line_post_p dem4_sel demb4 en enb pgate_p4 ngate_p4 vdd vss predriver m=16
xunit_p4 pgate_p4 ngate_p4 txp vdd vss sst_unit m=16
xtrim_p4 pgate_p4 ngate_p4 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txp vdd vss trim_sixteen
xpre_pmain line_main_p vss vss vdd en enb pgate_pmain ngate_pmain vdd vss predriver m=49
xunit_pmain pgate_pmain ngate_pmain txp vdd vss sst_unit m=49
xtrim_pmain pgate_pmain ngate_pmain pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txp vdd vss trim_main

* txp gate wires 1f a unit
cw_pgate_p0 pgate_p0 vss 1f
cw_ngate_p0 ngate_p0 vss 1f
cw_pgate_p1 pgate_p1 vss 2f
cw_ngate_p1 ngate_p1 vss 2f
cw_pgate_p2 pgate_p2 vss 4f
cw_ngate_p2 ngate_p2 vss 4f
cw_pgate_p3 pgate_p3 vss 8f
cw_ngate_p3 ngate_p3 vss 8f
cw_pgate_p4 pgate_p4 vss 16f
cw_ngate_p4 ngate_p4 vss 16f
cw_pgate_pmain pgate_pmain vss 49f
cw_ngate_pmain ngate_pmain vss 49f

* txn data lines, three stages for main and two for post, whose third is in each predriver
xmain_n1 main main_n1 vdd vss driver_inverter m=2
xmain_n2 main_n1 main_n2 vdd vss driver_inverter m=8
xmain_n3 main_n2 line_main_n vdd vss driver_inverter m=32
xpost_n1 postb post_n1 vdd vss driver_inverter m=2
xpost_n2 post_n1 line_post_n vdd vss driver_inverter m=8
cw_main_n1 main_n1 vss 1f
cw_main_n2 main_n2 vss 2f
cw_line_main_n line_main_n vss 60f
cw_post_n1 post_n1 vss 1f
cw_line_post_n line_post_n vss 30f

* txn slices
xpre_n0 line_main_n line_post_n dem0_sel demb0 en enb pgate_n0 ngate_n0 vdd vss predriver m=1
xunit_n0 pgate_n0 ngate_n0 txn vdd vss sst_unit m=1
xtrim_n0 pgate_n0 ngate_n0 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txn vdd vss trim_one
xpre_n1 line_main_n line_post_n dem1_sel demb1 en enb pgate_n1 ngate_n1 vdd vss predriver m=2
xunit_n1 pgate_n1 ngate_n1 txn vdd vss sst_unit m=2
xtrim_n1 pgate_n1 ngate_n1 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txn vdd vss trim_two
xpre_n2 line_main_n line_post_n dem2_sel demb2 en enb pgate_n2 ngate_n2 vdd vss predriver m=4
xunit_n2 pgate_n2 ngate_n2 txn vdd vss sst_unit m=4
xtrim_n2 pgate_n2 ngate_n2 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txn vdd vss trim_four
xpre_n3 line_main_n line_post_n dem3_sel demb3 en enb pgate_n3 ngate_n3 vdd vss predriver m=8
xunit_n3 pgate_n3 ngate_n3 txn vdd vss sst_unit m=8
xtrim_n3 pgate_n3 ngate_n3 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txn vdd vss trim_eight
xpre_n4 line_main_n line_post_n dem4_sel demb4 en enb pgate_n4 ngate_n4 vdd vss predriver m=16
xunit_n4 pgate_n4 ngate_n4 txn vdd vss sst_unit m=16
xtrim_n4 pgate_n4 ngate_n4 pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txn vdd vss trim_sixteen
xpre_nmain line_main_n vss vss vdd en enb pgate_nmain ngate_nmain vdd vss predriver m=49
xunit_nmain pgate_nmain ngate_nmain txn vdd vss sst_unit m=49
xtrim_nmain pgate_nmain ngate_nmain pub5 pub4 pub3 pub2 pub1 pub0 pd5_gate pd4_gate pd3_gate pd2_gate pd1_gate pd0_gate txn vdd vss trim_main

* txn gate wires 1f a unit
cw_pgate_n0 pgate_n0 vss 1f
cw_ngate_n0 ngate_n0 vss 1f
cw_pgate_n1 pgate_n1 vss 2f
cw_ngate_n1 ngate_n1 vss 2f
cw_pgate_n2 pgate_n2 vss 4f
cw_ngate_n2 ngate_n2 vss 4f
cw_pgate_n3 pgate_n3 vss 8f
cw_ngate_n3 ngate_n3 vss 8f
cw_pgate_n4 pgate_n4 vss 16f
cw_ngate_n4 ngate_n4 vss 16f
cw_pgate_nmain pgate_nmain vss 49f
cw_ngate_nmain ngate_nmain vss 49f

* pads
cw_txp txp vss 20f
cw_txn txn vss 20f
xesd_p txp vdd vss pad_esd
xesd_n txn vdd vss pad_esd
.ends
