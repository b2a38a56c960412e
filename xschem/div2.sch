v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-2 with synchronised reset release} -700 -560 0 0 0.4 0.4 {}
T {The release is taken on a delayed clock edge, so that a falls while b is settled, and q first rises on the next ck edge.} -700 -510 0 0 0.2 0.2 {}
C {ipin.sym} -700 -440 0 0 {name=p2 lab=rst}
C {iopin.sym} -700 -320 0 1 {name=p4 lab=vdd}
C {iopin.sym} -700 320 0 1 {name=p5 lab=vss}
N -700 -320 1900 -320 {lab=vdd}
N -700 320 1900 320 {lab=vss}
T {synchroniser clock delay} -520 -300 0 0 0.2 0.2 {}
T {Four stages keep full swing on ckd above 3 GHz at ss_cold. Two long-channel stages of the same delay did not.} -520 230 0 0 0.2 0.2 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=ck}
N -700 0 -560 0 {lab=ck}
N -560 -140 -560 0 {lab=ck}
N -560 0 -560 140 {lab=ck}
N -560 -140 -520 -140 {lab=ck}
N -560 140 -520 140 {lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} -500 -140 0 0 {name=MPd1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} -470 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -140 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 140 0 0 {name=MNd1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} -470 144 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 140 0 1 {name=l45 sig_type=std_logic lab=vss}
N -480 -320 -480 -170 {lab=vdd}
N -480 -110 -480 0 {lab=ckn}
N -480 0 -480 110 {lab=ckn}
N -480 170 -480 320 {lab=vss}
N -480 0 -380 0 {lab=ckn}
N -380 -140 -380 0 {lab=ckn}
N -380 0 -380 140 {lab=ckn}
N -380 -140 -320 -140 {lab=ckn}
N -380 140 -320 140 {lab=ckn}
C {sky130_fd_pr/pfet_01v8.sym} -300 -140 0 0 {name=MPd2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} -270 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -140 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 140 0 0 {name=MNd2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} -270 144 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 140 0 1 {name=l47 sig_type=std_logic lab=vss}
N -280 -320 -280 -170 {lab=vdd}
N -280 -110 -280 0 {lab=ckn2}
N -280 0 -280 110 {lab=ckn2}
N -280 170 -280 320 {lab=vss}
N -280 0 -160 0 {lab=ckn2}
N -160 -140 -160 0 {lab=ckn2}
N -160 0 -160 140 {lab=ckn2}
N -160 -140 -120 -140 {lab=ckn2}
N -160 140 -120 140 {lab=ckn2}
C {sky130_fd_pr/pfet_01v8.sym} -100 -140 0 0 {name=MPd3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} -70 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -140 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 140 0 0 {name=MNd3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} -70 144 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 140 0 1 {name=l2 sig_type=std_logic lab=vss}
N -80 -320 -80 -170 {lab=vdd}
N -80 -110 -80 0 {lab=ckn3}
N -80 0 -80 110 {lab=ckn3}
N -80 170 -80 320 {lab=vss}
N -80 0 20 0 {lab=ckn3}
N 20 -140 20 0 {lab=ckn3}
N 20 0 20 140 {lab=ckn3}
N 20 -140 80 -140 {lab=ckn3}
N 20 140 80 140 {lab=ckn3}
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=MPd4 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 130 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -140 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MNd4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 130 144 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 140 0 1 {name=l4 sig_type=std_logic lab=vss}
N 120 -320 120 -170 {lab=vdd}
N 120 -110 120 0 {lab=ckd}
N 120 0 120 110 {lab=ckd}
N 120 170 120 320 {lab=vss}
N 120 0 240 0 {lab=ckd}
N 240 -140 240 0 {lab=ckd}
N 240 -140 320 -140 {lab=ckd}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=ckd}
T {reset synchroniser} 340 -300 0 0 0.2 0.2 {}
T {sa stays high and sb low while the divider runs, so neither moves with the clock.} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -240 0 0 {name=MPs1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5/0.15} 370 -236 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -240 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 360 -240 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -140 0 0 {name=MPs2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.5/0.15} 370 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MNs1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 370 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 160 0 0 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 360 160 0 1 {name=l10 sig_type=std_logic lab=vss}
N 360 -320 360 -270 {lab=vdd}
N 360 -210 360 -170 {lab=sx1}
N 360 -110 360 0 {lab=sa}
N 360 0 360 130 {lab=sa}
N 360 190 360 320 {lab=vss}
N 360 0 460 0 {lab=sa}
N 460 -140 460 0 {lab=sa}
N 460 0 460 160 {lab=sa}
N 460 -140 520 -140 {lab=sa}
N 460 160 520 160 {lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 540 -140 0 0 {name=MPs3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 570 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -140 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 0 {name=MNs2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15} 570 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 60 0 0 {name=l12 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 560 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 160 0 0 {name=MNs3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15} 570 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 160 0 1 {name=l14 sig_type=std_logic lab=vss}
N 560 -320 560 -170 {lab=vdd}
N 560 -110 560 -40 {lab=sb}
N 560 -40 560 30 {lab=sb}
N 560 90 560 130 {lab=sx2}
N 560 190 560 320 {lab=vss}
N 560 -40 660 -40 {lab=sb}
N 660 -140 660 -40 {lab=sb}
N 660 -40 660 140 {lab=sb}
N 660 -140 720 -140 {lab=sb}
N 660 140 720 140 {lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 740 -140 0 0 {name=MPs4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.0/0.15} 770 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -140 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 140 0 0 {name=MNs4 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15} 770 144 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 140 0 1 {name=l16 sig_type=std_logic lab=vss}
N 760 -320 760 -170 {lab=vdd}
N 760 -110 760 0 {lab=rsb}
N 760 0 760 110 {lab=rsb}
N 760 170 760 320 {lab=vss}
N 760 0 840 0 {lab=rsb}
C {lab_pin.sym} 840 0 0 1 {name=l17 sig_type=std_logic lab=rsb}
T {divide-by-2 core} 980 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -240 0 0 {name=MPc1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.0/0.15} 1010 -236 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -240 0 0 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1000 -240 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 -140 0 0 {name=MPc2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.0/0.15} 1010 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -140 0 0 {name=l20 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1000 -140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -140 0 0 {name=MPcr1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15} 1130 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -140 0 0 {name=l22 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1120 -140 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1000 -320 1000 -270 {lab=vdd}
N 1000 -210 1000 -170 {lab=y1}
N 1120 -320 1120 -170 {lab=vdd}
N 1000 -110 1000 -40 {lab=a}
N 1000 -40 1000 30 {lab=a}
N 1000 -40 1120 -40 {lab=a}
N 1120 -110 1120 -40 {lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 980 60 0 0 {name=MNc1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15} 1010 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 60 0 0 {name=l24 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1000 60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=MNcr1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.84/0.15} 1010 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 160 0 0 {name=l26 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1000 160 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1000 90 1000 130 {lab=y0}
N 1000 190 1000 320 {lab=vss}
N 1120 -40 1200 -40 {lab=a}
N 1200 -40 1200 60 {lab=a}
N 1200 60 1240 60 {lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -140 0 0 {name=MPc3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.0/0.15} 1290 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -140 0 0 {name=l28 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1280 -140 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=MNc2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.0/0.15} 1290 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MNc3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.0/0.15} 1290 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 160 0 0 {name=l31 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1280 160 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1280 -320 1280 -170 {lab=vdd}
N 1280 -110 1280 -40 {lab=b}
N 1280 -40 1280 30 {lab=b}
N 1280 90 1280 130 {lab=y2}
N 1280 190 1280 320 {lab=vss}
N 1280 -40 1380 -40 {lab=b}
N 1380 -140 1380 -40 {lab=b}
N 1380 -40 1380 130 {lab=b}
N 1380 -140 1440 -140 {lab=b}
N 1380 130 1440 130 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -140 0 0 {name=MPc4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.0/0.15} 1490 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -140 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=MNc4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.0/0.15} 1490 44 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 40 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1480 40 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 130 0 0 {name=MNc5 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.0/0.15} 1490 134 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MNcr2 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.0/0.15} 1490 224 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 220 0 0 {name=l37 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1480 220 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1480 -320 1480 -170 {lab=vdd}
N 1480 -110 1480 -40 {lab=qb}
N 1480 -40 1480 10 {lab=qb}
N 1480 70 1480 100 {lab=y3}
N 1480 160 1480 190 {lab=y4}
N 1480 250 1480 320 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -140 0 0 {name=MPcr2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15} 1610 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -140 0 0 {name=l39 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1600 -140 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 1600 -320 1600 -170 {lab=vdd}
N 1600 -110 1600 -40 {lab=qb}
N 1480 -40 1600 -40 {lab=qb}
N 1600 -40 1700 -40 {lab=qb}
C {lab_pin.sym} 1700 -40 0 1 {name=l41 sig_type=std_logic lab=qb}
T {output} 1760 -300 0 0 0.2 0.2 {}
N 1700 -140 1700 -40 {lab=qb}
N 1700 -40 1700 140 {lab=qb}
N 1700 -140 1760 -140 {lab=qb}
N 1700 140 1760 140 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -140 0 0 {name=MPo W=4.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4.0/0.15} 1810 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -140 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 140 0 0 {name=MNo W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.0/0.15} 1810 144 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 140 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1800 -320 1800 -170 {lab=vdd}
N 1800 -110 1800 -40 {lab=q}
N 1800 -40 1800 110 {lab=q}
N 1800 170 1800 320 {lab=vss}
N 1800 -40 1900 -40 {lab=q}
N 1900 -40 1960 -40 {lab=q}
N 1900 -40 1900 0 {lab=q}
C {capa.sym} 1900 30 0 0 {name=cw_q m=1 value=3f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 1910 40 0 0 0.2 0.2 {}
N 1900 60 1900 320 {lab=vss}
C {opin.sym} 1960 -40 0 0 {name=p3 lab=q}
