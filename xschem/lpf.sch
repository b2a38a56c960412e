v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -500 30 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=34.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {8.1 kohm zero resistor} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=30.5 L=30.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {C1, 61 pF total} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=30.5 L=30.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1_2 model=cap_mim_m3_1 W=30.5 L=30.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C1_3 model=cap_mim_m3_1 W=30.5 L=30.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.8 L=23.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1300 30 0 0 {name=l13 sig_type=std_logic lab=vss}
T {1.15 pF, varactor wells add 1.25 pF} 1340 45 0 0 0.2 0.2 {}
