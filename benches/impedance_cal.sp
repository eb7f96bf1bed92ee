impedance_cal: decision polarity in both steps, supply current with the replicas off and on

.include spice/impedance_cal.spice

.param ui=401.93p
.param comparison_period={32*ui*8}

* supplies
vbench vdd 0 {vdd}
vcal cal_vdd 0 {vdd}

* external precision resistor, off chip
rext rext 0 250

* comparator clock at clk_word/8 from a kit inverter, rising at 60, 163, 266, 369 and 472 ns
vclock clock_source 0 pulse({vdd} 0 60n 100p 100p {comparison_period/2} {comparison_period})
xclock clock_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_4

* the first decision, with the replicas still off, sets the output latch, which the operating point
* leaves at its metastable point; the idle current is averaged after it, from 80 to 110 ns, because the
* trapezoidal rule rings in the current of a supply that charges capacitance
* replicas on at 120 ns; the pull-up step at pu codes 20 and 50, then the pull-down step at pu code 33
* with pd codes 20 and 50, each code changed 30 ns after the decision that it follows
vrep_en rep_en_source 0 pwl(0 0 120n 0 120.1n {vdd})
rrep_en rep_en_source rep_en 1k
vsel sel_source 0 pwl(0 0 296n 0 296.1n {vdd})
rsel sel_source sel 1k
vpu5 pu5_source 0 pwl(0n 0 193n 0 193.1n {vdd})
vpu4 pu4_source 0 pwl(0n {vdd} 296n {vdd} 296.1n 0)
vpu3 pu3_source 0 0
vpu2 pu2_source 0 pwl(0n {vdd} 193n {vdd} 193.1n 0)
vpu1 pu1_source 0 pwl(0n 0 193n 0 193.1n {vdd} 296n {vdd} 296.1n 0)
vpu0 pu0_source 0 pwl(0n 0 296n 0 296.1n {vdd})
vpd5 pd5_source 0 pwl(0n {vdd} 296n {vdd} 296.1n 0 399n 0 399.1n {vdd})
vpd4 pd4_source 0 pwl(0n 0 296n 0 296.1n {vdd})
vpd3 pd3_source 0 0
vpd2 pd2_source 0 pwl(0n 0 296n 0 296.1n {vdd} 399n {vdd} 399.1n 0)
vpd1 pd1_source 0 pwl(0n 0 399n 0 399.1n {vdd})
vpd0 pd0_source 0 pwl(0n {vdd} 296n {vdd} 296.1n 0)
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

xcal rep_en cmp_clk sel pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 rext cmp_out cal_vdd 0 impedance_cal

* the logic's synchroniser flop as the load, its clock held
xsync 0 cmp_out 0 0 vdd vdd cmp_sync sky130_fd_sc_hd__dfxtp_1

.control
tran 0.1n 500n 0 0.5n
meas tran idle_current avg i(vcal) from=80n to=110n
meas tran active_current avg i(vcal) from=140n to=158n
meas tran reference find v(xcal.ref) at=158n
meas tran decision_up_weak find v(cmp_out) at=182.9n
meas tran decision_up_strong find v(cmp_out) at=285.8n
meas tran decision_down_weak find v(cmp_out) at=388.6n
meas tran decision_down_strong find v(cmp_out) at=491.5n
meas tran supply find v(vdd) at=158n
let idle_current_ua = -1e6*idle_current
let active_current_ma = -1e3*active_current
let reference_ratio = reference/supply
let up_weak = decision_up_weak/supply
let up_strong = decision_up_strong/supply
let down_weak = decision_down_weak/supply
let down_strong = decision_down_strong/supply
echo idle_current_ua = $&idle_current_ua
echo active_current_ma = $&active_current_ma
echo reference_ratio = $&reference_ratio
echo cmp_out_up_weak = $&up_weak
echo cmp_out_up_strong = $&up_strong
echo cmp_out_down_weak = $&down_weak
echo cmp_out_down_strong = $&down_strong
.endc
.end
