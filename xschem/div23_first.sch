v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First 2/3 cell, drives fb} -560 -560 0 0 0.4 0.4 {}
T {Same flip-flops as div23, plus a second output stage on ym for modout. Reset holds qb high, mb low (swallow armed) and ob high (fb low) with the clock stopped.} -560 -510 0 0 0.2 0.2 {}
C {ipin.sym} -560 -440 0 0 {name=p1 lab=fin}
C {iopin.sym} -560 -320 0 1 {name=p7 lab=vdd}
C {iopin.sym} -560 320 0 1 {name=p8 lab=vss}
N -560 -320 1200 -320 {lab=vdd}
N -560 320 1200 320 {lab=vss}
T {reset inverted} -420 -300 0 0 0.2 0.2 {}
C {ipin.sym} -560 0 0 0 {name=p4 lab=rst}
N -560 0 -460 0 {lab=rst}
N -460 -200 -460 0 {lab=rst}
N -460 0 -460 200 {lab=rst}
N -460 -200 -420 -200 {lab=rst}
N -460 200 -420 200 {lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MPrb W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15} -370 -196 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MNrb W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} -370 204 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N -380 -320 -380 -230 {lab=vdd}
N -380 -170 -380 0 {lab=rstb}
N -380 0 -380 170 {lab=rstb}
N -380 230 -380 320 {lab=vss}
N -380 0 -320 0 {lab=rstb}
C {lab_pin.sym} -320 0 0 1 {name=l3 sig_type=std_logic lab=rstb}
T {nsel bit inverted} -160 -300 0 0 0.2 0.2 {}
C {ipin.sym} -240 0 0 0 {name=p3 lab=p}
N -240 0 -160 0 {lab=p}
N -160 -200 -160 0 {lab=p}
N -160 0 -160 200 {lab=p}
N -160 -200 -120 -200 {lab=p}
N -160 200 -120 200 {lab=p}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPpb W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15} -70 -196 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MNpb W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} -70 204 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 200 0 1 {name=l5 sig_type=std_logic lab=vss}
N -80 -320 -80 -230 {lab=vdd}
N -80 -170 -80 0 {lab=pb}
N -80 0 -80 170 {lab=pb}
N -80 230 -80 320 {lab=vss}
N -80 0 -20 0 {lab=pb}
C {lab_pin.sym} -20 0 0 1 {name=l6 sig_type=std_logic lab=pb}
T {q flip-flop} 100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=MPqm W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 130 -236 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -240 0 0 {name=l7 sig_type=std_logic lab=mb}
C {lab_pin.sym} 120 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=MPqp W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 130 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -140 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 -140 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -220 0 0 {name=MPqa W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 270 -216 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -220 0 0 {name=l11 sig_type=std_logic lab=qb}
C {lab_pin.sym} 260 -220 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MPqc W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 270 -76 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -80 0 0 {name=l13 sig_type=std_logic lab=fin}
C {lab_pin.sym} 260 -80 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 120 -320 120 -270 {lab=vdd}
N 120 -210 120 -170 {lab=xq2}
N 260 -320 260 -250 {lab=vdd}
N 260 -190 260 -110 {lab=xq1}
N 120 -110 260 -110 {lab=xq1}
N 260 -50 260 0 {lab=xq}
N 260 0 260 30 {lab=xq}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MNqa W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 270 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 60 0 0 {name=l15 sig_type=std_logic lab=qb}
C {lab_pin.sym} 260 60 0 1 {name=l16 sig_type=std_logic lab=vss}
N 260 90 260 120 {lab=xq3}
N 120 120 260 120 {lab=xq3}
N 120 120 120 150 {lab=xq3}
N 260 120 260 150 {lab=xq3}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=MNqm W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 130 184 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 180 0 0 {name=l17 sig_type=std_logic lab=mb}
C {lab_pin.sym} 120 180 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 180 0 0 {name=MNqp W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 270 184 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 180 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 180 0 1 {name=l20 sig_type=std_logic lab=vss}
N 120 210 120 320 {lab=vss}
N 260 210 260 320 {lab=vss}
N 260 0 400 0 {lab=xq}
N 400 0 400 60 {lab=xq}
N 400 60 480 60 {lab=xq}
C {sky130_fd_pr/pfet_01v8.sym} 500 -140 0 0 {name=MPyq W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 530 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -140 0 0 {name=l21 sig_type=std_logic lab=fin}
C {lab_pin.sym} 520 -140 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 520 -320 520 -170 {lab=vdd}
N 520 -110 520 -40 {lab=yq}
N 520 -40 520 30 {lab=yq}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MNyq W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 530 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MNyqc W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 530 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 160 0 0 {name=l24 sig_type=std_logic lab=fin}
C {lab_pin.sym} 520 160 0 1 {name=l25 sig_type=std_logic lab=vss}
N 520 90 520 130 {lab=yq1}
N 520 190 520 320 {lab=vss}
N 520 -40 720 -40 {lab=yq}
N 720 -140 720 -40 {lab=yq}
N 720 -40 720 160 {lab=yq}
N 720 -140 760 -140 {lab=yq}
N 720 160 760 160 {lab=yq}
C {sky130_fd_pr/pfet_01v8.sym} 780 -140 0 0 {name=MPzq W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 810 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -140 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=MNzqc W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 810 64 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 60 0 0 {name=l27 sig_type=std_logic lab=fin}
C {lab_pin.sym} 800 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MNzq W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 810 164 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 160 0 1 {name=l29 sig_type=std_logic lab=vss}
N 800 -320 800 -170 {lab=vdd}
N 800 -110 800 -40 {lab=qb}
N 800 -40 800 30 {lab=qb}
N 800 90 800 130 {lab=zq1}
N 800 190 800 320 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -140 0 0 {name=MPqr W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15} 930 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -140 0 0 {name=l30 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 920 -140 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 920 -320 920 -170 {lab=vdd}
N 920 -110 920 -40 {lab=qb}
N 800 -40 920 -40 {lab=qb}
N 920 -40 1000 -40 {lab=qb}
C {lab_pin.sym} 1000 -40 0 1 {name=l32 sig_type=std_logic lab=qb}
T {output clock} 1040 -300 0 0 0.2 0.2 {}
N 1000 -140 1000 -40 {lab=qb}
N 1000 -40 1000 140 {lab=qb}
N 1000 -140 1060 -140 {lab=qb}
N 1000 140 1060 140 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -140 0 0 {name=MPo W=1.26 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.26/0.15} 1110 -136 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -140 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 140 0 0 {name=MNo W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 1110 144 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 140 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1100 -320 1100 -170 {lab=vdd}
N 1100 -110 1100 -40 {lab=fout}
N 1100 -40 1100 110 {lab=fout}
N 1100 170 1100 320 {lab=vss}
N 1100 -40 1300 -40 {lab=fout}
C {opin.sym} 1300 -40 0 0 {name=p5 lab=fout}
T {swallow flip-flop, mb = not (fout and modin) sampled} 100 420 0 0 0.2 0.2 {}
N 60 480 1500 480 {lab=vdd}
N 60 1120 1500 1120 {lab=vss}
C {lab_pin.sym} 60 480 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1120 0 0 {name=l36 sig_type=std_logic lab=vss}
C {ipin.sym} -100 960 0 0 {name=p2 lab=modin}
N -100 960 40 960 {lab=modin}
N 40 560 40 960 {lab=modin}
N 40 560 80 560 {lab=modin}
N 40 960 220 960 {lab=modin}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MPmb W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 130 564 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 560 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=MPma W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 270 564 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 560 0 0 {name=l38 sig_type=std_logic lab=fout}
C {lab_pin.sym} 260 560 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 120 480 120 530 {lab=vdd}
N 260 480 260 530 {lab=vdd}
N 120 590 120 620 {lab=xm1}
N 120 620 260 620 {lab=xm1}
N 260 590 260 620 {lab=xm1}
N 260 620 260 650 {lab=xm1}
C {sky130_fd_pr/pfet_01v8.sym} 240 680 0 0 {name=MPmc W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 270 684 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 680 0 0 {name=l40 sig_type=std_logic lab=fin}
C {lab_pin.sym} 260 680 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 260 710 260 800 {lab=xm}
N 260 800 260 830 {lab=xm}
C {sky130_fd_pr/nfet_01v8.sym} 240 860 0 0 {name=MNma W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 270 864 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 860 0 0 {name=l42 sig_type=std_logic lab=fout}
C {lab_pin.sym} 260 860 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 960 0 0 {name=MNmb W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 270 964 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 960 0 1 {name=l44 sig_type=std_logic lab=vss}
N 260 890 260 930 {lab=xm2}
N 260 990 260 1120 {lab=vss}
N 260 800 400 800 {lab=xm}
N 400 800 400 860 {lab=xm}
N 400 860 480 860 {lab=xm}
C {sky130_fd_pr/pfet_01v8.sym} 500 660 0 0 {name=MPym W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 530 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 660 0 0 {name=l45 sig_type=std_logic lab=fin}
C {lab_pin.sym} 520 660 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 520 480 520 630 {lab=vdd}
N 520 690 520 760 {lab=ym}
N 520 760 520 830 {lab=ym}
C {sky130_fd_pr/nfet_01v8.sym} 500 860 0 0 {name=MNym W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 530 864 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 860 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MNymc W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 530 964 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 960 0 0 {name=l48 sig_type=std_logic lab=fin}
C {lab_pin.sym} 520 960 0 1 {name=l49 sig_type=std_logic lab=vss}
N 520 890 520 930 {lab=ym1}
N 520 990 520 1120 {lab=vss}
N 520 760 680 760 {lab=ym}
N 680 660 680 760 {lab=ym}
N 680 760 680 960 {lab=ym}
N 680 660 740 660 {lab=ym}
N 680 960 740 960 {lab=ym}
C {lab_pin.sym} 680 960 0 0 {name=l50 sig_type=std_logic lab=ym}
C {sky130_fd_pr/pfet_01v8.sym} 760 660 0 0 {name=MPzm W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 790 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 660 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 860 0 0 {name=MNzmc W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 790 864 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 860 0 0 {name=l52 sig_type=std_logic lab=fin}
C {lab_pin.sym} 780 860 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 960 0 0 {name=MNzm W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 790 964 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 960 0 1 {name=l54 sig_type=std_logic lab=vss}
N 780 480 780 630 {lab=vdd}
N 780 690 780 760 {lab=mb}
N 780 760 780 830 {lab=mb}
N 780 890 780 930 {lab=zm1}
N 780 990 780 1120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 900 0 0 {name=MNmr W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42/0.15} 910 904 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 900 0 0 {name=l55 sig_type=std_logic lab=rst}
C {lab_pin.sym} 900 900 0 1 {name=l56 sig_type=std_logic lab=vss}
N 780 760 900 760 {lab=mb}
N 900 760 900 870 {lab=mb}
N 900 930 900 1120 {lab=vss}
C {lab_pin.sym} 900 760 0 1 {name=l57 sig_type=std_logic lab=mb}
T {modout flip-flop output, reset high} 1000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 660 0 0 {name=MPzo W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.84/0.15} 1090 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 660 0 0 {name=l58 sig_type=std_logic lab=ym}
C {lab_pin.sym} 1080 660 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 860 0 0 {name=MNzoc W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 1090 864 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 860 0 0 {name=l60 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1080 860 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 960 0 0 {name=MNzo W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.64/0.15} 1090 964 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 960 0 0 {name=l62 sig_type=std_logic lab=ym}
C {lab_pin.sym} 1080 960 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1080 480 1080 630 {lab=vdd}
N 1080 690 1080 760 {lab=ob}
N 1080 760 1080 830 {lab=ob}
N 1080 890 1080 930 {lab=zo1}
N 1080 990 1080 1120 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MPor W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/0.15} 1230 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 660 0 0 {name=l64 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 660 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 1220 480 1220 630 {lab=vdd}
N 1220 690 1220 760 {lab=ob}
N 1080 760 1220 760 {lab=ob}
N 1220 760 1320 760 {lab=ob}
T {fb driver} 1360 420 0 0 0.2 0.2 {}
N 1320 660 1320 760 {lab=ob}
N 1320 760 1320 960 {lab=ob}
N 1320 660 1400 660 {lab=ob}
N 1320 960 1400 960 {lab=ob}
C {sky130_fd_pr/pfet_01v8.sym} 1420 660 0 0 {name=MPfb W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.0/0.15} 1450 664 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 660 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 960 0 0 {name=MNfb W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.0/0.15} 1450 964 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 960 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1440 480 1440 630 {lab=vdd}
N 1440 690 1440 760 {lab=modout}
N 1440 760 1440 930 {lab=modout}
N 1440 990 1440 1120 {lab=vss}
N 1440 760 1560 760 {lab=modout}
C {opin.sym} 1560 760 0 0 {name=p6 lab=modout}
