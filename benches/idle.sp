idle current of the driver and the drawn full-rate stage, ck gated low and the driver at high impedance

.include spice/driver.spice
.include spice/fullrate_stage.spice

* supplies
* current_ua counts vstage and vdriver, and clock_gate's own supply is printed apart from it
vbench vdd 0 {vdd}
vclock clock_vdd 0 {vdd}
vstage stage_vdd 0 {vdd}
vdriver driver_vdd 0 {vdd}

* cml_to_cmos outputs of a stopped input clock, cp low and cn high, from kit inverters
vstop_p stop_p 0 {vdd}
vstop_n stop_n 0 0
xcp_drive stop_p 0 0 vdd vdd cp sky130_fd_sc_hd__inv_4
xcn_drive stop_n 0 0 vdd vdd cn sky130_fd_sc_hd__inv_4
cwire_cp cp 0 4f
cwire_cn cn 0 4f

* clock gate with ck_en low, holding ck low and ckb high through its own output stage
vck_en ck_en_source 0 0
rck_en ck_en_source ck_en 1k
cwire_ck_en ck_en 0 20f
xgate cp cn ck_en ck ckb clock_vdd 0 clock_gate

* route from clock_gate to the stage's clock pins, as in the lane
cwire_ck ck 0 12f
cwire_ckb ckb 0 12f

* d[3:0] held at 1010 by a stopped mux16to4, from kit inverters
vsource_d3 source_d3 0 0
vsource_d2 source_d2 0 {vdd}
vsource_d1 source_d1 0 0
vsource_d0 source_d0 0 {vdd}
xd3_drive source_d3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_4
xd2_drive source_d2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_4
xd1_drive source_d1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_4
xd0_drive source_d0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_4
cwire_d3 d3 0 5f
cwire_d2 d2 0 5f
cwire_d1 d1 0 5f
cwire_d0 d0 0 5f

xstage ck ckb d3 d2 d1 d0 ck4 ck4b main mainb post postb stage_vdd 0 fullrate_stage

* clock pins of mux16to4
cload_ck4 ck4 0 30f
cload_ck4b ck4b 0 30f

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
xdriver main mainb post postb dem4 dem3 dem2 dem1 dem0 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 drv_en txp txn driver_vdd 0 driver

* far-end termination and its pad capacitance, placed at the pads
* the channel is left out, because at dc it only adds 31 ohm to the loop and both pads idle at one voltage
rterm txp txn 100
cterm_p txp 0 200f
cterm_n txn 0 200f

* stopped state
* the stage stopped after a ck fall with the counter at a=1 b=0, select_1 on and d[3:0] at 1010,
* every flop's slave holding and the data flops of d1 and d0 holding in their masters (ck4 high)
.ic v(xstage.xcount_a.slave)=0 v(xstage.xcount_b.slave)={vdd}
+ v(xstage.xshadow_a.slave)=0 v(xstage.xshadow_an.slave)={vdd} v(xstage.xshadow_b.slave)={vdd} v(xstage.xshadow_bn.slave)=0
+ v(xstage.xfirst_1a.slave)={vdd} v(xstage.xfirst_1b.slave)=0 v(xstage.xfirst_2a.slave)={vdd} v(xstage.xfirst_2b.slave)={vdd}
+ v(xstage.xfirst_3a.slave)=0 v(xstage.xfirst_3b.slave)={vdd} v(xstage.xfirst_4a.slave)=0 v(xstage.xfirst_4b.slave)=0
+ v(xstage.xsecond_1.slave)=0 v(xstage.xsecond_2.slave)={vdd} v(xstage.xsecond_3.slave)={vdd} v(xstage.xsecond_4.slave)={vdd}
+ v(xstage.xdata_1.slave)=0 v(xstage.xdata_2.slave)={vdd}
+ v(xstage.xdata_3.master)={vdd} v(xstage.xdata_3.slave)=0 v(xstage.xdata_4.master)=0 v(xstage.xdata_4.slave)={vdd}
+ v(xstage.xretime_main.slave)={vdd} v(xstage.xretime_post.slave)=0
* the gate's synchroniser and enable latches after ck_en fell, en low
.ic v(xgate.ma)=0 v(xgate.sa)={vdd} v(xgate.mb)=0 v(xgate.sb)={vdd} v(xgate.l)=0 v(xgate.k)={vdd}

* gmin is lowered from 1e-12 S, whose current across every junction is ten times the devices' own leakage at ss_cold
.option gmin=1e-15

.control
* a failed operating point ends the run, because ngspice's transient fallback is no operating point
optran 1 1 1 0 10u 0
* the print step of 1 us is the only limit on the time step
tran 1u 110u

* mean supply currents from 100 us to the end
let points = length(time)
let position = vector(points)
let first = points - vecmax((time ge 100u)*(points - position))
let last = points - 1
let span = time[last] - time[first]
let charge = integ(i(vstage))
let stage_ua = -1e6*(charge[last] - charge[first])/span
let charge = integ(i(vdriver))
let driver_ua = -1e6*(charge[last] - charge[first])/span
let charge = integ(i(vclock))
let gate_ua = -1e6*(charge[last] - charge[first])/span
let current_ua = stage_ua + driver_ua
let pad_p = v(txp)[last]
let pad_n = v(txn)[last]

echo "current_ua = $&current_ua"
echo "driver_ua = $&driver_ua"
echo "stage_ua = $&stage_ua"
echo "clock_gate_ua = $&gate_ua"
echo "pad_p_v = $&pad_p"
echo "pad_n_v = $&pad_n"
.endc

.end
