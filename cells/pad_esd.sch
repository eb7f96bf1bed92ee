v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=29.22 perim=63 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=pad}
T {esd to vss, 45f at 0.9 v; esd model, area x1.54 inside, no picoohm rs_int} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=48.70 perim=65 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {esd to vdd, 46f at 0.9 v; esd model, area x1.54 inside, no picoohm rs_int} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.2 L=7.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {pad and bond metal, 108f} 640 -10 0 0 0.2 0.2 {}
