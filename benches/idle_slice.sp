idle current of the whole slice with the input clock running, ck_en low and the driver at high impedance

.include spice/clock_input.spice
.include spice/mux16to4.spice
.include spice/fullrate_stage.spice
.include spice/driver.spice
.include spice/code_register.spice
.include spice/impedance_cal.spice

.param ui=401.93p

* supplies
vbench vdd 0 {vdd}
vclock clock_vdd 0 {vdd}
vmux mux_vdd 0 {vdd}
vstage stage_vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}
vcal cal_vdd 0 {vdd}

* bench clock, 400 mvppd of source emf, 50 ohm a side, ac-coupled through the board
* the coupling capacitors take about 1.3 ms to charge, so the pads start at the on-chip bias and the board side
* at the waveform's mean
vclk_p source_p 0 pwl(0 0 20p 0.1 {ui/2-20p} 0.1 {ui/2+20p} -0.1 {ui-20p} -0.1 {ui+20p} 0.1) r=20p
vclk_n source_n 0 pwl(0 0 20p -0.1 {ui/2-20p} -0.1 {ui/2+20p} 0.1 {ui-20p} 0.1 {ui+20p} -0.1) r=20p
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p clk_p 100n
ccouple_n board_n clk_n 100n
.ic v(clk_p)={2*vdd/3} v(clk_n)={2*vdd/3} v(board_p)=0 v(board_n)=0

* clock input with ck_en low, its synchroniser clocked by the running clock
vck_en ck_en_source 0 0
rck_en ck_en_source ck_en 1k
xclock clk_p clk_n ck_en ck ckb clock_vdd 0 clock_input

* route from clock_gate to the stage's clock pins, as in the lane
cwire_ck ck 0 12f
cwire_ckb ckb 0 12f

* data[15:0] held by the logic at aaaa
vdata15 data15_source 0 {vdd}
vdata14 data14_source 0 0
vdata13 data13_source 0 {vdd}
vdata12 data12_source 0 0
vdata11 data11_source 0 {vdd}
vdata10 data10_source 0 0
vdata9 data9_source 0 {vdd}
vdata8 data8_source 0 0
vdata7 data7_source 0 {vdd}
vdata6 data6_source 0 0
vdata5 data5_source 0 {vdd}
vdata4 data4_source 0 0
vdata3 data3_source 0 {vdd}
vdata2 data2_source 0 0
vdata1 data1_source 0 {vdd}
vdata0 data0_source 0 0
rdata15 data15_source data15 1k
rdata14 data14_source data14 1k
rdata13 data13_source data13 1k
rdata12 data12_source data12 1k
rdata11 data11_source data11 1k
rdata10 data10_source data10 1k
rdata9 data9_source data9 1k
rdata8 data8_source data8 1k
rdata7 data7_source data7 1k
rdata6 data6_source data6 1k
rdata5 data5_source data5 1k
rdata4 data4_source data4 1k
rdata3 data3_source data3 1k
rdata2 data2_source data2 1k
rdata1 data1_source data1 1k
rdata0 data0_source data0 1k

* serialiser, stopped because ck is gated
xmux data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ ck4 ck4b d3 d2 d1 d0 clk_par mux_vdd 0 mux16to4
xstage ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb stage_vdd 0 fullrate_stage

* clk_par to the logic
cload_clk_par clk_par 0 20f

* codes held as idle holds them, at the lane's calibrated values at tt (de-emphasis 27, pull-up and pull-down 33)
vdem4 dem4_source 0 {vdd}
vdem3 dem3_source 0 {vdd}
vdem2 dem2_source 0 0
vdem1 dem1_source 0 {vdd}
vdem0 dem0_source 0 {vdd}
vpu5 pu5_source 0 {vdd}
vpu4 pu4_source 0 0
vpu3 pu3_source 0 0
vpu2 pu2_source 0 0
vpu1 pu1_source 0 0
vpu0 pu0_source 0 {vdd}
vpd5 pd5_source 0 {vdd}
vpd4 pd4_source 0 0
vpd3 pd3_source 0 0
vpd2 pd2_source 0 0
vpd1 pd1_source 0 0
vpd0 pd0_source 0 {vdd}
rdem4 dem4_source dem4 1k
rdem3 dem3_source dem3 1k
rdem2 dem2_source dem2 1k
rdem1 dem1_source dem1 1k
rdem0 dem0_source dem0 1k
rpu5 pu5_source pu5 1k
rpu4 pu4_source pu4 1k
rpu3 pu3_source pu3 1k
rpu2 pu2_source pu2 1k
rpu1 pu1_source pu1 1k
rpu0 pu0_source pu0 1k
rpd5 pd5_source pd5 1k
rpd4 pd4_source pd4 1k
rpd3 pd3_source pd3 1k
rpd2 pd2_source pd2 1k
rpd1 pd1_source pd1 1k
rpd0 pd0_source pd0 1k

* driver at high impedance
vdrv_en drv_en_source 0 0
rdrv_en drv_en_source drv_en 1k
xcodes ck ckb clk_par pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 dem4 dem3 dem2 dem1 dem0
+ held_pu5 held_pu4 held_pu3 held_pu2 held_pu1 held_pu0 held_pd5 held_pd4 held_pd3 held_pd2 held_pd1 held_pd0
+ held_dem4 held_dem3 held_dem2 held_dem1 held_dem0 driver_vdd 0 code_register
xdriver main mainb post postb held_dem4 held_dem3 held_dem2 held_dem1 held_dem0
+ held_pu5 held_pu4 held_pu3 held_pu2 held_pu1 held_pu0 held_pd5 held_pd4 held_pd3 held_pd2 held_pd1 held_pd0
+ drv_en txp txn driver_vdd 0 driver

* far-end termination and its pad capacitance, placed at the pads
rterm txp txn 100
cterm_p txp 0 200f
cterm_n txn 0 200f

* impedance_cal between comparisons, replicas off, comparator clock low, on the driver's codes
vrep_en rep_en_source 0 0
rrep_en rep_en_source rep_en 1k
vcmp_clk cmp_clk_source 0 0
rcmp_clk cmp_clk_source cmp_clk 1k
vsel sel_source 0 0
rsel sel_source sel 1k
xcal rep_en cmp_clk sel pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 rext cmp_out cal_vdd 0 impedance_cal
rext rext 0 250
ccmp_out cmp_out 0 5f

* stopped state
* the stage as in the idle deck, after a ck fall with the counter at a=1 b=0 and d[3:0] at 1010
.ic v(xstage.xcount_a.slave)=0 v(xstage.xcount_b.slave)={vdd}
+ v(xstage.xshadow_a.slave)=0 v(xstage.xshadow_an.slave)={vdd} v(xstage.xshadow_b.slave)={vdd} v(xstage.xshadow_bn.slave)=0
+ v(xstage.xfirst_1a.slave)={vdd} v(xstage.xfirst_1b.slave)=0 v(xstage.xfirst_2a.slave)={vdd} v(xstage.xfirst_2b.slave)={vdd}
+ v(xstage.xfirst_3a.slave)=0 v(xstage.xfirst_3b.slave)={vdd} v(xstage.xfirst_4a.slave)=0 v(xstage.xfirst_4b.slave)=0
+ v(xstage.xsecond_1.slave)=0 v(xstage.xsecond_2.slave)={vdd} v(xstage.xsecond_3.slave)={vdd} v(xstage.xsecond_4.slave)={vdd}
+ v(xstage.xdata_1.slave)=0 v(xstage.xdata_2.slave)={vdd}
+ v(xstage.xdata_3.master)={vdd} v(xstage.xdata_3.slave)=0 v(xstage.xdata_4.master)=0 v(xstage.xdata_4.slave)={vdd}
+ v(xstage.xretime_main.slave)={vdd} v(xstage.xretime_post.slave)=0
* mux16to4 with ck4 high: the divider at q1=1 q2=1 holding in its masters, select 4 on, clk_par high,
* the latches open and the flops of data[7:0] holding in their slaves
.ic v(xmux.xdivider1.master)={vdd} v(xmux.xdivider1.slave)=0 v(xmux.xdivider1.slaveb)={vdd}
+ v(xmux.xdivider2.master)={vdd} v(xmux.xdivider2.slave)=0 v(xmux.xdivider2.slaveb)={vdd}
+ v(xmux.xflop7.slave)=0 v(xmux.xflop6.slave)={vdd} v(xmux.xflop5.slave)=0 v(xmux.xflop4.slave)={vdd}
+ v(xmux.xflop3.slave)=0 v(xmux.xflop2.slave)={vdd} v(xmux.xflop1.slave)=0 v(xmux.xflop0.slave)={vdd}
* the gate's synchroniser and enable latches after ck_en fell, en low
.ic v(xclock.xgate.ma)=0 v(xclock.xgate.sa)={vdd} v(xclock.xgate.mb)=0 v(xclock.xgate.sb)={vdd}
+ v(xclock.xgate.l)=0 v(xclock.xgate.k)={vdd}
* the code register with clk_par high and its latches holding the codes
.ic v(xcodes.xsample_first.slave)=0 v(xcodes.xsample_second.slave)=0 v(xcodes.xload_clock.slave)={vdd}
+ v(xcodes.xpu5.stored)={vdd} v(xcodes.xpu4.stored)=0 v(xcodes.xpu3.stored)=0 v(xcodes.xpu2.stored)=0
+ v(xcodes.xpu1.stored)=0 v(xcodes.xpu0.stored)={vdd} v(xcodes.xpd5.stored)={vdd} v(xcodes.xpd4.stored)=0
+ v(xcodes.xpd3.stored)=0 v(xcodes.xpd2.stored)=0 v(xcodes.xpd1.stored)=0 v(xcodes.xpd0.stored)={vdd}
+ v(xcodes.xdem4.stored)={vdd} v(xcodes.xdem3.stored)={vdd} v(xcodes.xdem2.stored)=0 v(xcodes.xdem1.stored)={vdd}
+ v(xcodes.xdem0.stored)={vdd}
* the comparator's output latch
.ic v(xcal.xcomparator.q)=0 v(xcal.xcomparator.qb)={vdd}

* gmin is lowered from 1e-12 S as in the idle deck, whose junction currents would swamp the cold leakage
.option gmin=1e-15
.options klu
.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
* the clock input settles from its operating point in the first 40 ui, and the mean is taken over the 200 after
let settle_ui = 40
let mean_ui = 200
let ui = 401.93e-12
let stop = (settle_ui + mean_ui)*ui
tran 5p $&stop 0 9p

let points = length(time)
let position = vector(points)
let first = points - vecmax((time ge settle_ui*ui)*(points - position))
let last = points - 1
let span = time[last] - time[first]
let charge = integ(i(vclock))
let clock_ua = -1e6*(charge[last] - charge[first])/span
let charge = integ(i(vmux)) + integ(i(vstage))
let serialiser_ua = -1e6*(charge[last] - charge[first])/span
let charge = integ(i(vdriver))
let driver_ua = -1e6*(charge[last] - charge[first])/span
let charge = integ(i(vcal))
let cal_ua = -1e6*(charge[last] - charge[first])/span
let total_ua = clock_ua + serialiser_ua + driver_ua + cal_ua
let ck_high = vecmax(v(ck)[first,last])
let ckb_low = vecmin(v(ckb)[first,last])

echo "slice_idle_ua = $&total_ua"
echo "clock_input_ua = $&clock_ua"
echo "mux16to4_and_stage_ua = $&serialiser_ua"
echo "driver_ua = $&driver_ua"
echo "impedance_cal_ua = $&cal_ua"
echo "ck_highest_v = $&ck_high"
echo "ckb_lowest_v = $&ckb_low"
.endc

.end
