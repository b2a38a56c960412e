v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim DAC, 31 unit sources and a half unit, one switch a bit} -360 -440 0 0 0.4 0.4 {}
T {every unit is 2.62/1.5, nf 1, its own instance} -360 -390 0 0 0.25 0.25 {}
T {no device on vdd} 3420 -290 0 0 0.2 0.2 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=trim4}
C {ipin.sym} -400 -290 0 0 {name=p2 lab=trim3}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=trim_half}
C {iopin.sym} 3560 -200 0 0 {name=p7 lab=dacin}
C {ipin.sym} -400 90 0 0 {name=p8 lab=nbias}
C {iopin.sym} 3560 -260 0 0 {name=p9 lab=vdd}
C {iopin.sym} 3560 140 0 0 {name=p10 lab=vss}
C {noconn.sym} 3560 -260 0 0 {name=l1}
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
N 20 -200 3560 -200 {lab=dacin}
N -400 90 3380 90 {lab=nbias}
N 20 140 3560 140 {lab=vss}
T {bit 4, 16 units} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=MW4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l8 lab=trim4}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=vss}
T {switch 8/0.15} 30 -104 0 0 0.2 0.2 {}
N 20 -200 20 -160 {lab=dacin}
N 20 -100 20 -20 {lab=b4}
N 20 -20 1560 -20 {lab=b4}
C {lab_pin.sym} 1560 -20 0 1 {name=l10 lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MU4_0 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 40 0 1 {name=l11 lab=vss}
N -20 40 -20 90 {lab=nbias}
N 20 70 20 140 {lab=vss}
N 20 -20 20 10 {lab=b4}
T {2.62/1.5} 30 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MU4_1 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 40 0 1 {name=l12 lab=vss}
N 80 40 80 90 {lab=nbias}
N 120 70 120 140 {lab=vss}
N 120 -20 120 10 {lab=b4}
T {2.62/1.5} 130 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MU4_2 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 40 0 1 {name=l13 lab=vss}
N 180 40 180 90 {lab=nbias}
N 220 70 220 140 {lab=vss}
N 220 -20 220 10 {lab=b4}
T {2.62/1.5} 230 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MU4_3 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 40 0 1 {name=l14 lab=vss}
N 280 40 280 90 {lab=nbias}
N 320 70 320 140 {lab=vss}
N 320 -20 320 10 {lab=b4}
T {2.62/1.5} 330 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MU4_4 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 40 0 1 {name=l15 lab=vss}
N 380 40 380 90 {lab=nbias}
N 420 70 420 140 {lab=vss}
N 420 -20 420 10 {lab=b4}
T {2.62/1.5} 430 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MU4_5 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 40 0 1 {name=l16 lab=vss}
N 480 40 480 90 {lab=nbias}
N 520 70 520 140 {lab=vss}
N 520 -20 520 10 {lab=b4}
T {2.62/1.5} 530 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MU4_6 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 40 0 1 {name=l17 lab=vss}
N 580 40 580 90 {lab=nbias}
N 620 70 620 140 {lab=vss}
N 620 -20 620 10 {lab=b4}
T {2.62/1.5} 630 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MU4_7 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 40 0 1 {name=l18 lab=vss}
N 680 40 680 90 {lab=nbias}
N 720 70 720 140 {lab=vss}
N 720 -20 720 10 {lab=b4}
T {2.62/1.5} 730 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MU4_8 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 40 0 1 {name=l19 lab=vss}
N 780 40 780 90 {lab=nbias}
N 820 70 820 140 {lab=vss}
N 820 -20 820 10 {lab=b4}
T {2.62/1.5} 830 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MU4_9 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 40 0 1 {name=l20 lab=vss}
N 880 40 880 90 {lab=nbias}
N 920 70 920 140 {lab=vss}
N 920 -20 920 10 {lab=b4}
T {2.62/1.5} 930 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MU4_10 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 40 0 1 {name=l21 lab=vss}
N 980 40 980 90 {lab=nbias}
N 1020 70 1020 140 {lab=vss}
N 1020 -20 1020 10 {lab=b4}
T {2.62/1.5} 1030 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=MU4_11 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 40 0 1 {name=l22 lab=vss}
N 1080 40 1080 90 {lab=nbias}
N 1120 70 1120 140 {lab=vss}
N 1120 -20 1120 10 {lab=b4}
T {2.62/1.5} 1130 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MU4_12 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 40 0 1 {name=l23 lab=vss}
N 1180 40 1180 90 {lab=nbias}
N 1220 70 1220 140 {lab=vss}
N 1220 -20 1220 10 {lab=b4}
T {2.62/1.5} 1230 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 0 {name=MU4_13 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 40 0 1 {name=l24 lab=vss}
N 1280 40 1280 90 {lab=nbias}
N 1320 70 1320 140 {lab=vss}
N 1320 -20 1320 10 {lab=b4}
T {2.62/1.5} 1330 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=MU4_14 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 40 0 1 {name=l25 lab=vss}
N 1380 40 1380 90 {lab=nbias}
N 1420 70 1420 140 {lab=vss}
N 1420 -20 1420 10 {lab=b4}
T {2.62/1.5} 1430 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MU4_15 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 40 0 1 {name=l26 lab=vss}
N 1480 40 1480 90 {lab=nbias}
N 1520 70 1520 140 {lab=vss}
N 1520 -20 1520 10 {lab=b4}
T {2.62/1.5} 1530 66 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1660 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -130 0 0 {name=MW3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -130 0 0 {name=l27 lab=trim3}
C {lab_pin.sym} 1680 -130 0 1 {name=l28 lab=vss}
T {switch 4/0.15} 1690 -104 0 0 0.2 0.2 {}
N 1680 -200 1680 -160 {lab=dacin}
N 1680 -100 1680 -20 {lab=b3}
N 1680 -20 2420 -20 {lab=b3}
C {lab_pin.sym} 2420 -20 0 1 {name=l29 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1660 40 0 0 {name=MU3_0 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 40 0 1 {name=l30 lab=vss}
N 1640 40 1640 90 {lab=nbias}
N 1680 70 1680 140 {lab=vss}
N 1680 -20 1680 10 {lab=b3}
T {2.62/1.5} 1690 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 40 0 0 {name=MU3_1 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 40 0 1 {name=l31 lab=vss}
N 1740 40 1740 90 {lab=nbias}
N 1780 70 1780 140 {lab=vss}
N 1780 -20 1780 10 {lab=b3}
T {2.62/1.5} 1790 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 40 0 0 {name=MU3_2 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 40 0 1 {name=l32 lab=vss}
N 1840 40 1840 90 {lab=nbias}
N 1880 70 1880 140 {lab=vss}
N 1880 -20 1880 10 {lab=b3}
T {2.62/1.5} 1890 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 40 0 0 {name=MU3_3 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 40 0 1 {name=l33 lab=vss}
N 1940 40 1940 90 {lab=nbias}
N 1980 70 1980 140 {lab=vss}
N 1980 -20 1980 10 {lab=b3}
T {2.62/1.5} 1990 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 40 0 0 {name=MU3_4 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 40 0 1 {name=l34 lab=vss}
N 2040 40 2040 90 {lab=nbias}
N 2080 70 2080 140 {lab=vss}
N 2080 -20 2080 10 {lab=b3}
T {2.62/1.5} 2090 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 40 0 0 {name=MU3_5 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 40 0 1 {name=l35 lab=vss}
N 2140 40 2140 90 {lab=nbias}
N 2180 70 2180 140 {lab=vss}
N 2180 -20 2180 10 {lab=b3}
T {2.62/1.5} 2190 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 40 0 0 {name=MU3_6 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 40 0 1 {name=l36 lab=vss}
N 2240 40 2240 90 {lab=nbias}
N 2280 70 2280 140 {lab=vss}
N 2280 -20 2280 10 {lab=b3}
T {2.62/1.5} 2290 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 40 0 0 {name=MU3_7 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 40 0 1 {name=l37 lab=vss}
N 2340 40 2340 90 {lab=nbias}
N 2380 70 2380 140 {lab=vss}
N 2380 -20 2380 10 {lab=b3}
T {2.62/1.5} 2390 66 0 0 0.2 0.2 {}
T {bit 2, 4 units} 2520 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -130 0 0 {name=MW2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 2540 -130 0 1 {name=l39 lab=vss}
T {switch 2/0.15} 2550 -104 0 0 0.2 0.2 {}
N 2540 -200 2540 -160 {lab=dacin}
N 2540 -100 2540 -20 {lab=b2}
N 2540 -20 2880 -20 {lab=b2}
C {lab_pin.sym} 2880 -20 0 1 {name=l40 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 40 0 0 {name=MU2_0 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 40 0 1 {name=l41 lab=vss}
N 2500 40 2500 90 {lab=nbias}
N 2540 70 2540 140 {lab=vss}
N 2540 -20 2540 10 {lab=b2}
T {2.62/1.5} 2550 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 40 0 0 {name=MU2_1 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 40 0 1 {name=l42 lab=vss}
N 2600 40 2600 90 {lab=nbias}
N 2640 70 2640 140 {lab=vss}
N 2640 -20 2640 10 {lab=b2}
T {2.62/1.5} 2650 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 40 0 0 {name=MU2_2 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 40 0 1 {name=l43 lab=vss}
N 2700 40 2700 90 {lab=nbias}
N 2740 70 2740 140 {lab=vss}
N 2740 -20 2740 10 {lab=b2}
T {2.62/1.5} 2750 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 40 0 0 {name=MU2_3 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 40 0 1 {name=l44 lab=vss}
N 2800 40 2800 90 {lab=nbias}
N 2840 70 2840 140 {lab=vss}
N 2840 -20 2840 10 {lab=b2}
T {2.62/1.5} 2850 66 0 0 0.2 0.2 {}
T {bit 1} 2980 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -130 0 0 {name=MW1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -130 0 0 {name=l45 lab=trim1}
C {lab_pin.sym} 3000 -130 0 1 {name=l46 lab=vss}
T {switch 1/0.15} 3010 -104 0 0 0.2 0.2 {}
N 3000 -200 3000 -160 {lab=dacin}
N 3000 -100 3000 -20 {lab=b1}
N 3000 -20 3140 -20 {lab=b1}
C {lab_pin.sym} 3140 -20 0 1 {name=l47 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 2980 40 0 0 {name=MU1_0 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 40 0 1 {name=l48 lab=vss}
N 2960 40 2960 90 {lab=nbias}
N 3000 70 3000 140 {lab=vss}
N 3000 -20 3000 10 {lab=b1}
T {2.62/1.5} 3010 66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 40 0 0 {name=MU1_1 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 40 0 1 {name=l49 lab=vss}
N 3060 40 3060 90 {lab=nbias}
N 3100 70 3100 140 {lab=vss}
N 3100 -20 3100 10 {lab=b1}
T {2.62/1.5} 3110 66 0 0 0.2 0.2 {}
T {bit 0} 3240 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -130 0 0 {name=MW0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l50 lab=trim0}
C {lab_pin.sym} 3260 -130 0 1 {name=l51 lab=vss}
T {switch 0.5/0.15} 3270 -104 0 0 0.2 0.2 {}
N 3260 -200 3260 -160 {lab=dacin}
N 3260 -100 3260 10 {lab=b0}
N 3260 -20 3300 -20 {lab=b0}
C {lab_pin.sym} 3300 -20 0 1 {name=l52 lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 3240 40 0 0 {name=MU0 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 40 0 1 {name=l53 lab=vss}
N 3220 40 3220 90 {lab=nbias}
N 3260 70 3260 140 {lab=vss}
T {2.62/1.5} 3270 66 0 0 0.2 0.2 {}
T {half bit, two units in series} 3400 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -130 0 0 {name=MWH W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -130 0 0 {name=l54 lab=trim_half}
C {lab_pin.sym} 3420 -130 0 1 {name=l55 lab=vss}
T {switch 0.5/0.15} 3430 -104 0 0 0.2 0.2 {}
N 3420 -200 3420 -160 {lab=dacin}
N 3420 -100 3420 -80 {lab=bh}
N 3420 -90 3480 -90 {lab=bh}
C {lab_pin.sym} 3480 -90 0 1 {name=l56 lab=bh}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -50 0 0 {name=MUH_0 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -50 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 3420 -50 0 1 {name=l58 lab=vss}
T {2.62/1.5} 3470 -60 0 0 0.2 0.2 {}
N 3420 -20 3420 10 {lab=bhm}
N 3420 -5 3480 -5 {lab=bhm}
C {lab_pin.sym} 3480 -5 0 1 {name=l59 lab=bhm}
C {sky130_fd_pr/nfet_01v8.sym} 3400 40 0 0 {name=MUH_1 W=2.62 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 40 0 1 {name=l60 lab=vss}
N 3380 40 3380 90 {lab=nbias}
N 3420 70 3420 140 {lab=vss}
T {2.62/1.5} 3430 66 0 0 0.2 0.2 {}
