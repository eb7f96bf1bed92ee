impedance_cal: decision polarity in both steps, supply current with the replicas off and on

.include spice/impedance_cal.spice

* supplies
vbench vdd 0 {vdd}
vcal cal_vdd 0 {vdd}

* external precision resistor, off chip
rext rext 0 250

* the logic's slot of 16 word clocks: codes change 5 ns before a slot starts, the replicas are on for
* its first 8 word clocks, and the comparator clock rises 4 word clocks in, from a kit inverter
.param word=12.86n slot={16*word}
vclock clock_source 0 pulse({vdd} 0 {20n + 4*word} 100p 100p {4*word} {slot})
xclock clock_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__inv_4

* slot 0 leaves the replicas off: its decision sets the output latch, which the operating point leaves
* at its metastable point, and the idle current is averaged after it, with the clock low, because the
* trapezoidal rule rings in the current of a supply that charges capacitance
* slots 1 and 2 are the pull-up step at pu codes 20 and 50, slots 3 and 4 the pull-down step at pu code 33
* with pd codes 20 and 50
vrep_en rep_en_source 0 pwl(0.00n 0 225.76n 0 225.86n {vdd} 328.64n {vdd} 328.74n 0 431.52n 0 431.62n {vdd} 534.40n {vdd} 534.50n 0 637.28n 0 637.38n {vdd} 740.16n {vdd} 740.26n 0 843.04n 0 843.14n {vdd} 945.92n {vdd} 946.02n 0)
rrep_en rep_en_source rep_en 1k
vsel sel_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd})
rsel sel_source sel 1k
vpu5 pu5_source 0 pwl(0.00n 0 426.52n 0 426.62n {vdd})
vpu4 pu4_source 0 pwl(0.00n {vdd} 632.28n {vdd} 632.38n 0)
vpu3 pu3_source 0 0
vpu2 pu2_source 0 pwl(0.00n {vdd} 426.52n {vdd} 426.62n 0)
vpu1 pu1_source 0 pwl(0.00n 0 426.52n 0 426.62n {vdd} 632.28n {vdd} 632.38n 0)
vpu0 pu0_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd})
vpd5 pd5_source 0 pwl(0.00n {vdd} 632.28n {vdd} 632.38n 0 838.04n 0 838.14n {vdd})
vpd4 pd4_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd})
vpd3 pd3_source 0 0
vpd2 pd2_source 0 pwl(0.00n 0 632.28n 0 632.38n {vdd} 838.04n {vdd} 838.14n 0)
vpd1 pd1_source 0 pwl(0.00n 0 838.04n 0 838.14n {vdd})
vpd0 pd0_source 0 pwl(0.00n {vdd} 632.28n {vdd} 632.38n 0)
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
tran 0.1n 953n 0 0.5n
meas tran idle_current avg i(vcal) from=140.00n to=220.00n
meas tran active_current avg i(vcal) from=255.76n to=275.76n
meas tran reference find v(xcal.ref) at=275.76n
meas tran decision_up_weak find v(cmp_out) at=302.16n
meas tran decision_up_strong find v(cmp_out) at=507.92n
meas tran decision_down_weak find v(cmp_out) at=713.68n
meas tran decision_down_strong find v(cmp_out) at=919.44n
meas tran supply find v(vdd) at=275.76n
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
