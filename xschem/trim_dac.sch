v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim units, 16 to half, each with its switch} -360 -420 0 0 0.4 0.4 {}
T {no device on vdd} 1420 -270 0 0 0.2 0.2 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=trim4}
C {ipin.sym} -400 -290 0 0 {name=p2 lab=trim3}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=trim_half}
C {iopin.sym} 1560 -180 0 0 {name=p7 lab=dacin}
C {ipin.sym} -400 90 0 0 {name=p8 lab=nbias}
C {iopin.sym} 1560 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} 1560 140 0 0 {name=p10 lab=vss}
C {noconn.sym} 1560 -240 0 0 {name=l1}
N -400 -320 -300 -320 {lab=trim4}
C {lab_pin.sym} -300 -320 0 1 {name=l2 lab=trim4}
N -400 -290 -300 -290 {lab=trim3}
C {lab_pin.sym} -300 -290 0 1 {name=l3 lab=trim3}
N -400 -260 -300 -260 {lab=trim2}
C {lab_pin.sym} -300 -260 0 1 {name=l4 lab=trim2}
N -400 -230 -300 -230 {lab=trim1}
C {lab_pin.sym} -300 -230 0 1 {name=l5 lab=trim1}
N -400 -200 -300 -200 {lab=trim0}
C {lab_pin.sym} -300 -200 0 1 {name=l6 lab=trim0}
N -400 -170 -300 -170 {lab=trim_half}
C {lab_pin.sym} -300 -170 0 1 {name=l7 lab=trim_half}
N 20 -180 1560 -180 {lab=dacin}
N -400 90 1280 90 {lab=nbias}
N 20 140 1560 140 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MU4 W=24.52 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 40 0 1 {name=l11 lab=vss}
N -20 40 -20 90 {lab=nbias}
N 20 70 20 140 {lab=vss}
T {16 units of 0.774 % of Icp} 30 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MW4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=trim4}
N 20 -180 20 -130 {lab=dacin}
N 20 -70 20 10 {lab=b4}
N 20 -30 70 -30 {lab=b4}
C {lab_pin.sym} 70 -30 0 1 {name=l10 lab=b4}
T {switch, mV drop} 30 -74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=MU3 W=12.38 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 40 0 1 {name=l15 lab=vss}
N 240 40 240 90 {lab=nbias}
N 280 70 280 140 {lab=vss}
T {8 units} 290 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=MW3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 240 -100 0 0 {name=l13 lab=trim3}
N 280 -180 280 -130 {lab=dacin}
N 280 -70 280 10 {lab=b3}
N 280 -30 330 -30 {lab=b3}
C {lab_pin.sym} 330 -30 0 1 {name=l14 lab=b3}
T {switch, mV drop} 290 -74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 40 0 0 {name=MU2 W=6.29 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 40 0 1 {name=l19 lab=vss}
N 500 40 500 90 {lab=nbias}
N 540 70 540 140 {lab=vss}
T {4 units} 550 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MW2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 500 -100 0 0 {name=l17 lab=trim2}
N 540 -180 540 -130 {lab=dacin}
N 540 -70 540 10 {lab=b2}
N 540 -30 590 -30 {lab=b2}
C {lab_pin.sym} 590 -30 0 1 {name=l18 lab=b2}
T {switch, mV drop} 550 -74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=MU1 W=3.49 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 40 0 1 {name=l23 lab=vss}
N 760 40 760 90 {lab=nbias}
N 800 70 800 140 {lab=vss}
T {2 units} 810 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MW1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 760 -100 0 0 {name=l21 lab=trim1}
N 800 -180 800 -130 {lab=dacin}
N 800 -70 800 10 {lab=b1}
N 800 -30 850 -30 {lab=b1}
C {lab_pin.sym} 850 -30 0 1 {name=l22 lab=b1}
T {switch, mV drop} 810 -74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MU0 W=1.897 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 40 0 1 {name=l27 lab=vss}
N 1020 40 1020 90 {lab=nbias}
N 1060 70 1060 140 {lab=vss}
T {1 unit} 1070 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MW0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -100 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l25 lab=trim0}
N 1060 -180 1060 -130 {lab=dacin}
N 1060 -70 1060 10 {lab=b0}
N 1060 -30 1110 -30 {lab=b0}
C {lab_pin.sym} 1110 -30 0 1 {name=l26 lab=b0}
T {switch, mV drop} 1070 -74 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=MUH W=1.056 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 40 0 1 {name=l31 lab=vss}
N 1280 40 1280 90 {lab=nbias}
N 1320 70 1320 140 {lab=vss}
T {half unit} 1330 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MWH W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1280 -100 0 0 {name=l29 lab=trim_half}
N 1320 -180 1320 -130 {lab=dacin}
N 1320 -70 1320 10 {lab=bh}
N 1320 -30 1370 -30 {lab=bh}
C {lab_pin.sym} 1370 -30 0 1 {name=l30 lab=bh}
T {switch, as MW0} 1330 -74 0 0 0.2 0.2 {}
