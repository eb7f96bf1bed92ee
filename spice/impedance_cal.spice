.subckt impedance_cal rep_en cmp_clk sel pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 rext cmp_out vdd vss

* three replicas of the driver's 16-unit slice, each with its own trim cell on the driver's codes and
* 250 ohm at the target, conduct only while rep_en is high
* the pull-up replicas hold the nmos half of every leg off, and the pull-down replica the pmos half

* replica enable
xenable_inverted rep_en rep_enb vdd vss driver_inverter m=4
xenable rep_enb rep_on vdd vss driver_inverter m=2
cw_rep_en rep_en vss 10f
cw_rep_enb rep_enb vss 40f
cw_rep_on rep_on vss 20f

* pull-up code, inverted for the static pmos switches
xcode_up5 pu5 pub5 vdd vss driver_inverter m=2
xcode_up4 pu4 pub4 vdd vss driver_inverter m=2
xcode_up3 pu3 pub3 vdd vss driver_inverter m=2
xcode_up2 pu2 pub2 vdd vss driver_inverter m=2
xcode_up1 pu1 pub1 vdd vss driver_inverter m=2
xcode_up0 pu0 pub0 vdd vss driver_inverter m=2
cw_pu5 pu5 vss 10f
cw_pu4 pu4 vss 10f
cw_pu3 pu3 vss 10f
cw_pu2 pu2 vss 10f
cw_pu1 pu1 vss 10f
cw_pu0 pu0 vss 10f
cw_pub5 pub5 vss 20f
cw_pub4 pub4 vss 20f
cw_pub3 pub3 vss 20f
cw_pub2 pub2 vss 20f
cw_pub1 pub1 vss 20f
cw_pub0 pub0 vss 20f
cw_pd5 pd5 vss 20f
cw_pd4 pd4 vss 20f
cw_pd3 pd3 vss 20f
cw_pd2 pd2 vss 20f
cw_pd1 pd1 vss 20f
cw_pd0 pd0 vss 20f

* first pull-up replica, hard-wired to the rext pad
xunit_rext rep_enb vss rext vdd vss sst_unit m=16
xtrim_rext rep_enb vss pub5 pub4 pub3 pub2 pub1 pub0 vss vss vss vss vss vss rext vdd vss trim_sixteen
xesd_rext rext vdd vss pad_esd
cw_rext rext vss 20f

* second pull-up replica over the pull-down replica, on a node of their own
xunit_stack_up rep_enb vss stack vdd vss sst_unit m=16
xtrim_stack_up rep_enb vss pub5 pub4 pub3 pub2 pub1 pub0 vss vss vss vss vss vss stack vdd vss trim_sixteen
xunit_stack_down vdd rep_on stack vdd vss sst_unit m=16
xtrim_stack_down vdd rep_on vdd vdd vdd vdd vdd vdd pd5 pd4 pd3 pd2 pd1 pd0 stack vdd vss trim_sixteen
cw_stack stack vss 15f

* threshold, select and comparator
xdivider ref vdd vss cal_divider
xselect rext stack sel cmp_in vdd vss cal_select
xcomparator cmp_in ref cmp_clk cmp_out vdd vss cal_comparator
cw_ref ref vss 10f
cw_cmp_in cmp_in vss 10f
cw_sel sel vss 10f
cw_cmp_clk cmp_clk vss 15f
cw_cmp_out cmp_out vss 20f
.ends
