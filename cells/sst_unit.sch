v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=pgate}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=ngate}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=2.58 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=leg}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {a quarter of the 5.9k fixed leg} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=leg}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {a quarter of the 5.9k fixed leg} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=3.344 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 sig_type=std_logic lab=pad}
C {lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=leg}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {fixed leg, 0.68 of the unit at mid code} 340 -10 0 0 0.2 0.2 {}
