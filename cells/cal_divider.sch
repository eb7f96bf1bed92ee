v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -600 0 0 {name=p6 lab=ref}
C {iopin.sym} -400 -570 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=173.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {22 kohm at tt over 490 um2 with 0.1% sigma, so that a ratio error costs the pull-up 0.4% at 3 sigma after the bridge doubles it, always on (41 uA at tt)} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=2.85 L=173.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=ref}
C {lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {equal to the top, so the ratio is 0.5 at every corner} 340 -10 0 0 0.2 0.2 {}
