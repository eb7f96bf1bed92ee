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

* pull-up code, inverted for the static pmos switches
xtrim_up5 pu5 pub5 vdd vss driver_inverter
xtrim_up4 pu4 pub4 vdd vss driver_inverter
xtrim_up3 pu3 pub3 vdd vss driver_inverter
xtrim_up2 pu2 pub2 vdd vss driver_inverter
xtrim_up1 pu1 pub1 vdd vss driver_inverter
xtrim_up0 pu0 pub0 vdd vss driver_inverter
cw_pub5 pub5 vss 40f
cw_pub4 pub4 vss 40f
cw_pub3 pub3 vss 40f
cw_pub2 pub2 vss 40f
cw_pub1 pub1 vss 40f
cw_pub0 pub0 vss 40f
cw_pd5 pd5 vss 40f
cw_pd4 pd4 vss 40f
cw_pd3 pd3 vss 40f
cw_pd2 pd2 vss 40f
cw_pd1 pd1 vss 40f
cw_pd0 pd0 vss 40f

* de-emphasis select
xselect4 dem4 demb4 vdd vss driver_inverter
xselect3 dem3 demb3 vdd vss driver_inverter
xselect2 dem2 demb2 vdd vss driver_inverter
xselect1 dem1 demb1 vdd vss driver_inverter
xselect0 dem0 demb0 vdd vss driver_inverter
cw_dem4 dem4 vss 20f
cw_demb4 demb4 vss 20f
cw_dem3 dem3 vss 20f
cw_demb3 demb3 vss 20f
cw_dem2 dem2 vss 20f
cw_demb2 demb2 vss 20f
cw_dem1 dem1 vss 20f
cw_demb1 demb1 vss 20f
cw_dem0 dem0 vss 20f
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
xpre_p0 line_main_p line_post_p dem0 demb0 en enb pgate_p0 ngate_p0 vdd vss predriver m=1
xunit_p0 pgate_p0 ngate_p0 txp vdd vss sst_unit m=1
xtrim_p0 pgate_p0 ngate_p0 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txp vdd vss trim_one
xpre_p1 line_main_p line_post_p dem1 demb1 en enb pgate_p1 ngate_p1 vdd vss predriver m=2
xunit_p1 pgate_p1 ngate_p1 txp vdd vss sst_unit m=2
xtrim_p1 pgate_p1 ngate_p1 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txp vdd vss trim_two
xpre_p2 line_main_p line_post_p dem2 demb2 en enb pgate_p2 ngate_p2 vdd vss predriver m=4
xunit_p2 pgate_p2 ngate_p2 txp vdd vss sst_unit m=4
xtrim_p2 pgate_p2 ngate_p2 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txp vdd vss trim_four
xpre_p3 line_main_p line_post_p dem3 demb3 en enb pgate_p3 ngate_p3 vdd vss predriver m=8
xunit_p3 pgate_p3 ngate_p3 txp vdd vss sst_unit m=8
xtrim_p3 pgate_p3 ngate_p3 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txp vdd vss trim_eight
xpre_p4 line_main_p line_post_p dem4 demb4 en enb pgate_p4 ngate_p4 vdd vss predriver m=16
xunit_p4 pgate_p4 ngate_p4 txp vdd vss sst_unit m=16
xtrim_p4 pgate_p4 ngate_p4 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txp vdd vss trim_sixteen
xpre_pmain line_main_p vss vss vdd en enb pgate_pmain ngate_pmain vdd vss predriver m=49
xunit_pmain pgate_pmain ngate_pmain txp vdd vss sst_unit m=49
xtrim_pmain pgate_pmain ngate_pmain pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txp vdd vss trim_main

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
xpre_n0 line_main_n line_post_n dem0 demb0 en enb pgate_n0 ngate_n0 vdd vss predriver m=1
xunit_n0 pgate_n0 ngate_n0 txn vdd vss sst_unit m=1
xtrim_n0 pgate_n0 ngate_n0 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txn vdd vss trim_one
xpre_n1 line_main_n line_post_n dem1 demb1 en enb pgate_n1 ngate_n1 vdd vss predriver m=2
xunit_n1 pgate_n1 ngate_n1 txn vdd vss sst_unit m=2
xtrim_n1 pgate_n1 ngate_n1 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txn vdd vss trim_two
xpre_n2 line_main_n line_post_n dem2 demb2 en enb pgate_n2 ngate_n2 vdd vss predriver m=4
xunit_n2 pgate_n2 ngate_n2 txn vdd vss sst_unit m=4
xtrim_n2 pgate_n2 ngate_n2 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txn vdd vss trim_four
xpre_n3 line_main_n line_post_n dem3 demb3 en enb pgate_n3 ngate_n3 vdd vss predriver m=8
xunit_n3 pgate_n3 ngate_n3 txn vdd vss sst_unit m=8
xtrim_n3 pgate_n3 ngate_n3 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txn vdd vss trim_eight
xpre_n4 line_main_n line_post_n dem4 demb4 en enb pgate_n4 ngate_n4 vdd vss predriver m=16
xunit_n4 pgate_n4 ngate_n4 txn vdd vss sst_unit m=16
xtrim_n4 pgate_n4 ngate_n4 pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txn vdd vss trim_sixteen
xpre_nmain line_main_n vss vss vdd en enb pgate_nmain ngate_nmain vdd vss predriver m=49
xunit_nmain pgate_nmain ngate_nmain txn vdd vss sst_unit m=49
xtrim_nmain pgate_nmain ngate_nmain pub5 pub4 pub3 pub2 pub1 pub0 pd5 pd4 pd3 pd2 pd1 pd0 txn vdd vss trim_main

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
