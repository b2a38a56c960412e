v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=trim4}
C {ipin.sym} -600 30 0 0 {name=p2 lab=trim3}
C {ipin.sym} -600 60 0 0 {name=p3 lab=trim2}
C {ipin.sym} -600 90 0 0 {name=p4 lab=trim1}
C {ipin.sym} -600 120 0 0 {name=p5 lab=trim0}
C {ipin.sym} -600 150 0 0 {name=p6 lab=trim_half}
C {iopin.sym} -500 180 0 0 {name=p7 lab=dacin}
C {ipin.sym} -600 210 0 0 {name=p8 lab=nbias}
C {iopin.sym} -500 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU4 W=24.52 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=b4}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {16 units of 0.774 % of Icp} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MW4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=b4}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {switch, mV drop} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MU3 W=12.38 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=b3}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 units of 0.774 % of Icp} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MW3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=b3}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {switch, mV drop} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MU2 W=6.29 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 units of 0.774 % of Icp} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MW2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {switch, mV drop} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MU1 W=3.49 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 units of 0.774 % of Icp} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MW1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {switch, mV drop} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MU0 W=1.897 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2100 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 units of 0.774 % of Icp} 2120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MW0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2360 30 0 0 {name=l39 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switch, mV drop} 2380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MUH W=1.056 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l41 sig_type=std_logic lab=bh}
C {lab_pin.sym} 2580 0 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2620 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {half unit} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 0 0 0 {name=MWH W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l45 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 2840 0 0 0 {name=l46 sig_type=std_logic lab=trim_half}
C {lab_pin.sym} 2880 30 0 0 {name=l47 sig_type=std_logic lab=bh}
C {lab_pin.sym} 2880 0 0 0 {name=l48 sig_type=std_logic lab=vss}
