v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=pgate}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=ngate}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=pub5}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=pub4}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=pub3}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=pub2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=pub1}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=pub0}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=pd5}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=pd4}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=pd3}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=pd2}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=pd1}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=pd0}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=pad}
C {iopin.sym} -400 -150 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=24.32 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=pub5}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=up5}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {static switch, 10% of the leg} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=16.21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -230 0 0 {name=l6 sig_type=std_logic lab=up5}
C {lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {data switch, 15% of the leg} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=down5}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M4 L=0.15 W=5.25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l13 sig_type=std_logic lab=pd5}
C {lab_pin.sym} 20 370 0 0 {name=l14 sig_type=std_logic lab=down5}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=2.476 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=pad}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {32 steps of 8 units} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 L=0.15 W=12.16 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l20 sig_type=std_logic lab=pub4}
C {lab_pin.sym} 620 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l22 sig_type=std_logic lab=up4}
C {lab_pin.sym} 620 -400 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {static switch, 10% of the leg} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=0.15 W=8.11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l24 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -230 0 0 {name=l25 sig_type=std_logic lab=up4}
C {lab_pin.sym} 620 -170 0 0 {name=l26 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 620 -200 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {data switch, 15% of the leg} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M7 L=0.15 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l28 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 620 230 0 0 {name=l30 sig_type=std_logic lab=down4}
C {lab_pin.sym} 620 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M8 L=0.15 W=2.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 620 370 0 0 {name=l33 sig_type=std_logic lab=down4}
C {lab_pin.sym} 620 430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2 W=0.35 L=3.618 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 900 -30 0 0 {name=l36 sig_type=std_logic lab=pad}
C {lab_pin.sym} 900 30 0 0 {name=l37 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {16 steps of 8 units} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 L=0.15 W=6.08 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l39 sig_type=std_logic lab=pub3}
C {lab_pin.sym} 1220 -430 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -370 0 0 {name=l41 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1220 -400 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {static switch, 10% of the leg} 1260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 L=0.15 W=4.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l43 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -230 0 0 {name=l44 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1220 -170 0 0 {name=l45 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1220 -200 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {data switch, 15% of the leg} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M11 L=0.15 W=0.87 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l47 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 170 0 0 {name=l48 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1220 230 0 0 {name=l49 sig_type=std_logic lab=down3}
C {lab_pin.sym} 1220 200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M12 L=0.15 W=1.31 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l51 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 1220 370 0 0 {name=l52 sig_type=std_logic lab=down3}
C {lab_pin.sym} 1220 430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R3 W=0.35 L=3.531 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l55 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1500 30 0 0 {name=l56 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1480 0 0 0 {name=l57 sig_type=std_logic lab=vss}
T {8 steps of 8 units} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M13 L=0.15 W=3.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l58 sig_type=std_logic lab=pub2}
C {lab_pin.sym} 1820 -430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -370 0 0 {name=l60 sig_type=std_logic lab=up2}
C {lab_pin.sym} 1820 -400 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {static switch, 10% of the leg} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M14 L=0.15 W=2.03 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l62 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 -230 0 0 {name=l63 sig_type=std_logic lab=up2}
C {lab_pin.sym} 1820 -170 0 0 {name=l64 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1820 -200 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {data switch, 15% of the leg} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M15 L=0.15 W=0.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l66 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 170 0 0 {name=l67 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1820 230 0 0 {name=l68 sig_type=std_logic lab=down2}
C {lab_pin.sym} 1820 200 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M16 L=0.15 W=0.66 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 1820 370 0 0 {name=l71 sig_type=std_logic lab=down2}
C {lab_pin.sym} 1820 430 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R4 W=0.35 L=7.827 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l74 sig_type=std_logic lab=pad}
C {lab_pin.sym} 2100 30 0 0 {name=l75 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 2080 0 0 0 {name=l76 sig_type=std_logic lab=vss}
T {4 steps of 8 units} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M17 L=0.15 W=1.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l77 sig_type=std_logic lab=pub1}
C {lab_pin.sym} 2420 -430 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -370 0 0 {name=l79 sig_type=std_logic lab=up1}
C {lab_pin.sym} 2420 -400 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {static switch} 2460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M18 L=0.15 W=1.01 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l81 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2420 -230 0 0 {name=l82 sig_type=std_logic lab=up1}
C {lab_pin.sym} 2420 -170 0 0 {name=l83 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 2420 -200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {data switch, smallest nmos} 2460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l85 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 170 0 0 {name=l86 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 2420 230 0 0 {name=l87 sig_type=std_logic lab=down1}
C {lab_pin.sym} 2420 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l89 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 2420 370 0 0 {name=l90 sig_type=std_logic lab=down1}
C {lab_pin.sym} 2420 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R5 W=0.35 L=17.932 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l93 sig_type=std_logic lab=pad}
C {lab_pin.sym} 2700 30 0 0 {name=l94 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 2680 0 0 0 {name=l95 sig_type=std_logic lab=vss}
T {2 steps of 8 units} 2740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=M21 L=0.15 W=0.76 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l96 sig_type=std_logic lab=pub0}
C {lab_pin.sym} 3020 -430 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -370 0 0 {name=l98 sig_type=std_logic lab=up0}
C {lab_pin.sym} 3020 -400 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {static switch} 3060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M22 L=0.15 W=0.51 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l100 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3020 -230 0 0 {name=l101 sig_type=std_logic lab=up0}
C {lab_pin.sym} 3020 -170 0 0 {name=l102 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 3020 -200 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {data switch, smallest nmos} 3060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l104 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3020 170 0 0 {name=l105 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 3020 230 0 0 {name=l106 sig_type=std_logic lab=down0}
C {lab_pin.sym} 3020 200 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l108 sig_type=std_logic lab=pd0}
C {lab_pin.sym} 3020 370 0 0 {name=l109 sig_type=std_logic lab=down0}
C {lab_pin.sym} 3020 430 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 0 0 0 {name=R6 W=0.35 L=39.137 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -30 0 0 {name=l112 sig_type=std_logic lab=pad}
C {lab_pin.sym} 3300 30 0 0 {name=l113 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 3280 0 0 0 {name=l114 sig_type=std_logic lab=vss}
T {1 steps of 8 units} 3340 -10 0 0 0.2 0.2 {}
