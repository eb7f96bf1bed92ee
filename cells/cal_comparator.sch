v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p7 lab=inn}
C {ipin.sym} -400 -540 0 0 {name=p8 lab=clk}
C {opin.sym} -400 -510 0 0 {name=p9 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1 pf on each input, equal, so that the pair's gate charge kicks both alike (1 pf of imbalance moved the offset by 5 mV)} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {one kit gate load on the logic's clock} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -30 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tail and four precharge gates, about 25 ff} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1520 -30 0 0 {name=l18 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail, pulls the pair's source down in about 50 ps at tt} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 -30 0 0 {name=l26 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2120 30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {input pair 8/1: 1.2 mV of vth sigma a device (3.36 mV um), sets most of the offset} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 170 0 0 {name=l30 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M8 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} 320 170 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 320 230 0 0 {name=l35 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {cross pair lvt 4/0.5: regular vt barely turns on at 0.67 V at ss_cold and left the latch undecided for 5 ns} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M9 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 170 0 0 {name=l38 sig_type=std_logic lab=o2}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M10 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l41 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 170 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 0 {name=l43 sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {cross pair 4/0.5, as the nmos pair} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 170 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l49 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1520 170 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l51 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1520 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {precharge, off while deciding} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l53 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1820 170 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l55 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1820 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l57 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 170 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 230 0 0 {name=l59 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2120 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {precharge of the pair's drains, no memory of the last decision} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l61 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 370 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l65 sig_type=std_logic lab=o1}
C {lab_pin.sym} 320 370 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l67 sig_type=std_logic lab=set}
C {lab_pin.sym} 320 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {equal loads on o1 and o2 whatever the latch holds} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l69 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 370 0 0 {name=l70 sig_type=std_logic lab=set}
C {lab_pin.sym} 620 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l73 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 370 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l75 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l77 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 370 0 0 {name=l78 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1220 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l81 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 370 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l83 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1520 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nor latch holds the decision through the reset phase} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 370 0 0 {name=l86 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1820 430 0 0 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l89 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2120 370 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 570 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l97 sig_type=std_logic lab=set}
C {lab_pin.sym} 320 570 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l99 sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 320 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 570 0 0 {name=l102 sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 620 630 0 0 {name=l103 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l105 sig_type=std_logic lab=set}
C {lab_pin.sym} 920 570 0 0 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 570 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M28 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 570 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 630 0 0 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {drives the wire to the logic's synchroniser} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 570 0 0 {name=l118 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 630 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l120 sig_type=std_logic lab=vss}
