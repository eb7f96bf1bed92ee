.subckt code_register ck ckb clk_par pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 dem4 dem3 dem2 dem1 dem0
+ pu5_held pu4_held pu3_held pu2_held pu1_held pu0_held pd5_held pd4_held pd3_held pd2_held pd1_held pd0_held
+ dem4_held dem3_held dem2_held dem1_held dem0_held vdd vss

* the logic launches the codes on a rising edge of clk_par, so they are still for half a clk_par period
* before its falling edge and long after it. The latches open for one UI once that falling edge has passed
* two flops on the rising edge of ck, so an update never takes bits from two codes, whatever the phase at
* which the codes arrive against ck.

* local clock, taken from both phases so that its duty cycle follows ck's
* ck and ckb each see one m=1 inverter, about 2 fF
xck_inverted ck rise_b vdd vss driver_inverter m=1
* m=4 drives three dff clock pins and the wire
xck_local rise_b rise vdd vss driver_inverter m=4
xckb_inverted ckb fall_b vdd vss driver_inverter m=1
xckb_local fall_b fall vdd vss driver_inverter m=4
cw_ck ck vss 3f
cw_ckb ckb vss 3f
cw_rise rise vss 3f
cw_fall fall vss 3f

* clk_par sampled twice
xsample_first clk_par rise fall first firstb vdd vss dff
xsample_second first rise fall second secondb vdd vss dff
cw_clk_par clk_par vss 5f

* one UI of load clock after clk_par has fallen (second high, first low), from a flop so that its width
* does not depend on the duty cycle of ck
xload secondb first load vdd vss nor2
xload_clock load rise fall load_clock load_clockb vdd vss dff
* m=6 drives the 17 latches' clock pins (0.84 um of gate each) and 20 fF of wire on each phase
xcode_ck load_clockb code_ck vdd vss driver_inverter m=6
xcode_ckb load_clock code_ckb vdd vss driver_inverter m=6
cw_code_ckb code_ckb vss 20f
cw_code_ck code_ck vss 20f

* code latches, open for the UI of the load clock, each with an inverter that restores the code
* latches rather than flops, because the codes are still while the latches are open
* each m=3 output drives the m=9 or m=10 first stage of its bit's chain in the driver, a fan-out of about 3
xpu5 pu5 code_ckb code_ck pu5_heldb vdd vss mux_latch
xpu5_out pu5_heldb pu5_held vdd vss driver_inverter m=3
xpu4 pu4 code_ckb code_ck pu4_heldb vdd vss mux_latch
xpu4_out pu4_heldb pu4_held vdd vss driver_inverter m=3
xpu3 pu3 code_ckb code_ck pu3_heldb vdd vss mux_latch
xpu3_out pu3_heldb pu3_held vdd vss driver_inverter m=3
xpu2 pu2 code_ckb code_ck pu2_heldb vdd vss mux_latch
xpu2_out pu2_heldb pu2_held vdd vss driver_inverter m=3
xpu1 pu1 code_ckb code_ck pu1_heldb vdd vss mux_latch
xpu1_out pu1_heldb pu1_held vdd vss driver_inverter m=3
xpu0 pu0 code_ckb code_ck pu0_heldb vdd vss mux_latch
xpu0_out pu0_heldb pu0_held vdd vss driver_inverter m=3
xpd5 pd5 code_ckb code_ck pd5_heldb vdd vss mux_latch
xpd5_out pd5_heldb pd5_held vdd vss driver_inverter m=3
xpd4 pd4 code_ckb code_ck pd4_heldb vdd vss mux_latch
xpd4_out pd4_heldb pd4_held vdd vss driver_inverter m=3
xpd3 pd3 code_ckb code_ck pd3_heldb vdd vss mux_latch
xpd3_out pd3_heldb pd3_held vdd vss driver_inverter m=3
xpd2 pd2 code_ckb code_ck pd2_heldb vdd vss mux_latch
xpd2_out pd2_heldb pd2_held vdd vss driver_inverter m=3
xpd1 pd1 code_ckb code_ck pd1_heldb vdd vss mux_latch
xpd1_out pd1_heldb pd1_held vdd vss driver_inverter m=3
xpd0 pd0 code_ckb code_ck pd0_heldb vdd vss mux_latch
xpd0_out pd0_heldb pd0_held vdd vss driver_inverter m=3
xdem4 dem4 code_ckb code_ck dem4_heldb vdd vss mux_latch
xdem4_out dem4_heldb dem4_held vdd vss driver_inverter m=3
xdem3 dem3 code_ckb code_ck dem3_heldb vdd vss mux_latch
xdem3_out dem3_heldb dem3_held vdd vss driver_inverter m=3
xdem2 dem2 code_ckb code_ck dem2_heldb vdd vss mux_latch
xdem2_out dem2_heldb dem2_held vdd vss driver_inverter m=3
xdem1 dem1 code_ckb code_ck dem1_heldb vdd vss mux_latch
xdem1_out dem1_heldb dem1_held vdd vss driver_inverter m=3
xdem0 dem0 code_ckb code_ck dem0_heldb vdd vss mux_latch
xdem0_out dem0_heldb dem0_held vdd vss driver_inverter m=3
.ends
