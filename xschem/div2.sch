v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 30 0 0 {name=p2 lab=rst}
C {opin.sym} -400 60 0 0 {name=p3 lab=q}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPd1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {sync clock delay, sets sampling point} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNd1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sized with MPd1} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPd2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=ckn2}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {sized with MPd1} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNd2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=ckn2}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sized with MPd1} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPd3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=ckn3}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=ckn2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {sized with MPd1} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNd3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=ckn3}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=ckn2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sized with MPd1} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPd4 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=ckn3}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {sized with MPd1} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNd4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=ckn3}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sized with MPd1} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPs1 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=sx1}
C {lab_pin.sym} -20 200 0 1 {name=l34 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {sync stage 1, wide for setup at ss cold} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPs2 W=1.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=sa}
C {lab_pin.sym} 240 200 0 1 {name=l38 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 280 230 0 0 {name=l39 sig_type=std_logic lab=sx1}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {sized with MPs1} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNs1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 500 200 0 1 {name=l42 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sized with MPs1} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPs3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 sig_type=std_logic lab=sb}
C {lab_pin.sym} 760 200 0 1 {name=l46 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 800 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {sync stage 2} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNs2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 200 0 1 {name=l50 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1060 230 0 0 {name=l51 sig_type=std_logic lab=sx2}
C {lab_pin.sym} 1060 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {sized with MPs3} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNs3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 sig_type=std_logic lab=sx2}
C {lab_pin.sym} 1280 200 0 1 {name=l54 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1320 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {sized with MPs3} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPs4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 sig_type=std_logic lab=sx3}
C {lab_pin.sym} 1540 200 0 1 {name=l58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1580 230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {sync stage 3, fast rsb release} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MPs5 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1800 200 0 1 {name=l62 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1840 230 0 0 {name=l63 sig_type=std_logic lab=sx3}
C {lab_pin.sym} 1840 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {sized with MPs4} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNs4 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=rsb}
C {lab_pin.sym} -20 400 0 1 {name=l66 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=sx4}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {sized with MPs4} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNs5 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 sig_type=std_logic lab=sx4}
C {lab_pin.sym} 240 400 0 1 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 280 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {sized with MPs4} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNsr W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 500 400 0 1 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 430 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {asynchronous assert} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPc1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=y1}
C {lab_pin.sym} 760 400 0 1 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 430 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {core stage 1} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPc2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 400 0 1 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 430 0 0 {name=l83 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1060 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {sized with MPc1} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNc1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 1280 400 0 1 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 430 0 0 {name=l87 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1320 400 0 0 {name=l88 sig_type=std_logic lab=vss}
T {sized with MPc1} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MNcr1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l89 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1540 400 0 1 {name=l90 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1580 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {sized with MPc1} 1590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 400 0 0 {name=MPcr1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l93 sig_type=std_logic lab=a}
C {lab_pin.sym} 1800 400 0 1 {name=l94 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1840 430 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {holds a high in reset} 1850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPc3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 600 0 1 {name=l98 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {core stage 2} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNc2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l101 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 600 0 1 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 630 0 0 {name=l103 sig_type=std_logic lab=y2}
C {lab_pin.sym} 280 600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sized with MPc3} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNc3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l105 sig_type=std_logic lab=y2}
C {lab_pin.sym} 500 600 0 1 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {sized with MPc3} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPc4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 600 0 1 {name=l110 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 630 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {core stage 3, fast fall} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNc4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 600 0 1 {name=l114 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 630 0 0 {name=l115 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1060 600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {sized with MPc4} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MNc5 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l117 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1280 600 0 1 {name=l118 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 630 0 0 {name=l119 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1320 600 0 0 {name=l120 sig_type=std_logic lab=vss}
T {sized with MPc4} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MNcr2 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l121 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1540 600 0 1 {name=l122 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1580 630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {sized with MPc4} 1590 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MPcr2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 600 0 1 {name=l126 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 1840 630 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {holds qb high in reset} 1850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPo W=4.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 800 0 1 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 830 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {drives first 2/3 cell} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MNo W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 800 0 1 {name=l134 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {sized with MPo} 290 840 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=cw_q m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 770 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 830 0 0 {name=l138 sig_type=std_logic lab=vss}
T {route to counter} 550 840 0 0 0.2 0.2 {}
