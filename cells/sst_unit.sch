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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=yf}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {w for 35% of a 5.9k leg} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=0.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=yf}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {w for 35% of a 5.9k leg} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=2.592 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9 sig_type=std_logic lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l10 sig_type=std_logic lab=yf}
C {lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {fixed leg, 0.68 of the unit} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M3 L=0.15 W=3.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l12 sig_type=std_logic lab=pub5}
C {lab_pin.sym} 520 -430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -370 0 0 {name=l14 sig_type=std_logic lab=up5}
C {lab_pin.sym} 520 -400 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {static trim switch} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M4 L=0.15 W=1.22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l16 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 520 -230 0 0 {name=l17 sig_type=std_logic lab=up5}
C {lab_pin.sym} 520 -170 0 0 {name=l18 sig_type=std_logic lab=y5}
C {lab_pin.sym} 520 -200 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {data switch} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l20 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 520 170 0 0 {name=l21 sig_type=std_logic lab=y5}
C {lab_pin.sym} 520 230 0 0 {name=l22 sig_type=std_logic lab=down5}
C {lab_pin.sym} 520 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {data switch} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M6 L=0.152 W=0.49 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l24 sig_type=std_logic lab=pd5}
C {lab_pin.sym} 520 370 0 0 {name=l25 sig_type=std_logic lab=down5}
C {lab_pin.sym} 520 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {static trim switch} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R2 W=0.35 L=6.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l28 sig_type=std_logic lab=pad}
C {lab_pin.sym} 700 30 0 0 {name=l29 sig_type=std_logic lab=y5}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {trim leg 32} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M7 L=0.15 W=1.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l31 sig_type=std_logic lab=pub4}
C {lab_pin.sym} 1020 -430 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l33 sig_type=std_logic lab=up4}
C {lab_pin.sym} 1020 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {static trim switch} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M8 L=0.15 W=0.61 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 -230 0 0 {name=l36 sig_type=std_logic lab=up4}
C {lab_pin.sym} 1020 -170 0 0 {name=l37 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1020 -200 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {data switch} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 170 0 0 {name=l40 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1020 230 0 0 {name=l41 sig_type=std_logic lab=down4}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {data switch} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=M10 L=0.7 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l43 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 1020 370 0 0 {name=l44 sig_type=std_logic lab=down4}
C {lab_pin.sym} 1020 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {static trim switch} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R3 W=0.35 L=13.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l47 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1200 30 0 0 {name=l48 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1180 0 0 0 {name=l49 sig_type=std_logic lab=vss}
T {trim leg 16} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M11 L=0.15 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 sig_type=std_logic lab=pub3}
C {lab_pin.sym} 1520 -430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -370 0 0 {name=l52 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1520 -400 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {static trim switch} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l54 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 -230 0 0 {name=l55 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1520 -170 0 0 {name=l56 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1520 -200 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {data switch} 1560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1520 170 0 0 {name=l59 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1520 230 0 0 {name=l60 sig_type=std_logic lab=down3}
C {lab_pin.sym} 1520 200 0 0 {name=l61 sig_type=std_logic lab=vss}
T {data switch} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M14 L=1.983 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 1520 370 0 0 {name=l63 sig_type=std_logic lab=down3}
C {lab_pin.sym} 1520 430 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l65 sig_type=std_logic lab=vss}
T {static trim switch} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R4 W=0.35 L=26.94 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l66 sig_type=std_logic lab=pad}
C {lab_pin.sym} 1700 30 0 0 {name=l67 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1680 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {trim leg 8} 1740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l69 sig_type=std_logic lab=pub2}
C {lab_pin.sym} 2020 -430 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -370 0 0 {name=l71 sig_type=std_logic lab=up2}
C {lab_pin.sym} 2020 -400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {static trim switch} 2060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l73 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -230 0 0 {name=l74 sig_type=std_logic lab=up2}
C {lab_pin.sym} 2020 -170 0 0 {name=l75 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2020 -200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {data switch} 2060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l77 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2020 170 0 0 {name=l78 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2020 230 0 0 {name=l79 sig_type=std_logic lab=down2}
C {lab_pin.sym} 2020 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {data switch} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M18 L=2.077 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l81 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 2020 370 0 0 {name=l82 sig_type=std_logic lab=down2}
C {lab_pin.sym} 2020 430 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {static trim switch} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R5 W=0.35 L=77.17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l85 sig_type=std_logic lab=pad}
C {lab_pin.sym} 2200 30 0 0 {name=l86 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2180 0 0 0 {name=l87 sig_type=std_logic lab=vss}
T {trim leg 4} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -400 0 0 {name=l88 sig_type=std_logic lab=pub1}
C {lab_pin.sym} 2520 -430 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -370 0 0 {name=l90 sig_type=std_logic lab=up1}
C {lab_pin.sym} 2520 -400 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {static trim switch} 2560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l92 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 -230 0 0 {name=l93 sig_type=std_logic lab=up1}
C {lab_pin.sym} 2520 -170 0 0 {name=l94 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2520 -200 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {data switch} 2560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l96 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2520 170 0 0 {name=l97 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2520 230 0 0 {name=l98 sig_type=std_logic lab=down1}
C {lab_pin.sym} 2520 200 0 0 {name=l99 sig_type=std_logic lab=vss}
T {data switch} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 400 0 0 {name=M22 L=2.081 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 400 0 0 {name=l100 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 2520 370 0 0 {name=l101 sig_type=std_logic lab=down1}
C {lab_pin.sym} 2520 430 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 400 0 0 {name=l103 sig_type=std_logic lab=vss}
T {static trim switch} 2560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R6 W=0.35 L=178.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l104 sig_type=std_logic lab=pad}
C {lab_pin.sym} 2700 30 0 0 {name=l105 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2680 0 0 0 {name=l106 sig_type=std_logic lab=vss}
T {trim leg 2} 2740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=l107 sig_type=std_logic lab=pub0}
C {lab_pin.sym} 3020 -430 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -370 0 0 {name=l109 sig_type=std_logic lab=up0}
C {lab_pin.sym} 3020 -400 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {static trim switch} 3060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -200 0 0 {name=l111 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3020 -230 0 0 {name=l112 sig_type=std_logic lab=up0}
C {lab_pin.sym} 3020 -170 0 0 {name=l113 sig_type=std_logic lab=y0}
C {lab_pin.sym} 3020 -200 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {data switch} 3060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l115 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3020 170 0 0 {name=l116 sig_type=std_logic lab=y0}
C {lab_pin.sym} 3020 230 0 0 {name=l117 sig_type=std_logic lab=down0}
C {lab_pin.sym} 3020 200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {data switch} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=M26 L=2.083 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l119 sig_type=std_logic lab=pd0}
C {lab_pin.sym} 3020 370 0 0 {name=l120 sig_type=std_logic lab=down0}
C {lab_pin.sym} 3020 430 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l122 sig_type=std_logic lab=vss}
T {static trim switch} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R7 W=0.35 L=379.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l123 sig_type=std_logic lab=pad}
C {lab_pin.sym} 3200 30 0 0 {name=l124 sig_type=std_logic lab=y0}
C {lab_pin.sym} 3180 0 0 0 {name=l125 sig_type=std_logic lab=vss}
T {trim leg 1} 3240 -10 0 0 0.2 0.2 {}
