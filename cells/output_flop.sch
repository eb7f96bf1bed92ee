v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input gate, open on ck low} 60 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the heavy slave node} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper minimum size} 380 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 320 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 480 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {slave gate, open on ck high} 700 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=M11 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverse for qb, sized to keep qb close behind q} 700 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper minimum size} 1020 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 160 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 480 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M17 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {q and qb drive about 15 fF, a light slave node sets tcq} 1340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 160 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 320 0 0 {name=M19 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak cross pair pulls the q and qb crossings together} 1660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 160 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 480 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l9 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 350 0 0 {name=l10 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l13 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 450 0 0 {name=l14 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 20 510 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l17 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 340 30 0 0 {name=l18 sig_type=std_logic lab=masterhold}
C {lab_pin.sym} 340 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 160 0 0 {name=l21 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 340 190 0 0 {name=l22 sig_type=std_logic lab=master}
C {lab_pin.sym} 340 130 0 0 {name=l23 sig_type=std_logic lab=masterhold}
C {lab_pin.sym} 340 160 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 320 0 0 {name=l25 sig_type=std_logic lab=ck}
C {lab_pin.sym} 340 290 0 0 {name=l26 sig_type=std_logic lab=master}
C {lab_pin.sym} 340 350 0 0 {name=l27 sig_type=std_logic lab=masternhold}
C {lab_pin.sym} 340 320 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 480 0 0 {name=l29 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 340 450 0 0 {name=l30 sig_type=std_logic lab=masternhold}
C {lab_pin.sym} 340 510 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l33 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 -30 0 0 {name=l34 sig_type=std_logic lab=slave}
C {lab_pin.sym} 660 30 0 0 {name=l35 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 660 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l37 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 660 190 0 0 {name=l38 sig_type=std_logic lab=slave}
C {lab_pin.sym} 660 130 0 0 {name=l39 sig_type=std_logic lab=masterb}
C {lab_pin.sym} 660 160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=l41 sig_type=std_logic lab=slave}
C {lab_pin.sym} 660 350 0 0 {name=l42 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 660 290 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 480 0 0 {name=l45 sig_type=std_logic lab=slave}
C {lab_pin.sym} 660 450 0 0 {name=l46 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 660 510 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l49 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 980 30 0 0 {name=l50 sig_type=std_logic lab=slavehold}
C {lab_pin.sym} 980 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 160 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 190 0 0 {name=l54 sig_type=std_logic lab=slave}
C {lab_pin.sym} 980 130 0 0 {name=l55 sig_type=std_logic lab=slavehold}
C {lab_pin.sym} 980 160 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 320 0 0 {name=l57 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 290 0 0 {name=l58 sig_type=std_logic lab=slave}
C {lab_pin.sym} 980 350 0 0 {name=l59 sig_type=std_logic lab=slavenhold}
C {lab_pin.sym} 980 320 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 480 0 0 {name=l61 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 980 450 0 0 {name=l62 sig_type=std_logic lab=slavenhold}
C {lab_pin.sym} 980 510 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l65 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1300 30 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 160 0 0 {name=l69 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1300 130 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1300 190 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 160 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 320 0 0 {name=l73 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 1300 350 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1300 290 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 320 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 480 0 0 {name=l77 sig_type=std_logic lab=slaveb}
C {lab_pin.sym} 1300 450 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1300 510 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 30 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 -30 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 160 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 130 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 190 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 160 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 320 0 0 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 350 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 290 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 320 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 480 0 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 450 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 510 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l96 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 -290 0 0 {name=p4 lab=q}
C {opin.sym} -300 -320 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p7 lab=vss}
