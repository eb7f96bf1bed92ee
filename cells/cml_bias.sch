v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=19.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {9.8 k, 100 ua at tt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {one tail unit, l 0.5 for matching} 360 40 0 0 0.2 0.2 {}
C {opin.sym} -200 320 0 0 {name=p1 lab=nbias}
C {iopin.sym} -200 350 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 380 0 0 {name=p3 lab=vss}
