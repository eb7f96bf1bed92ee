v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {500 ohm with heads, 0.6 v swing} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=2.85 L=3.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M1 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 660 -30 0 0 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wide for gain 2.5 and tail headroom} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M2 L=0.15 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 -30 0 0 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M3 L=0.5 W=12 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {12 units, 1.2 ma at tt} 1320 40 0 0 0.2 0.2 {}
C {ipin.sym} -200 320 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 350 0 0 {name=p2 lab=inn}
C {opin.sym} -200 380 0 0 {name=p3 lab=outp}
C {opin.sym} -200 410 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 440 0 0 {name=p5 lab=nbias}
C {iopin.sym} -200 470 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 500 0 0 {name=p7 lab=vss}
