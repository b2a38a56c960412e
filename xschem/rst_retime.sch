v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 30 0 0 {name=p2 lab=clk}
C {opin.sym} -400 60 0 0 {name=p3 lab=q}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPc1 W=2.4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {fast local clock} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNc1 W=1.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sized with MPc1} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNt1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {master} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPt1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=m1}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {sized with MNt1} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPg1 W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {drives slave node} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNg1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sized with MPg1} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPf1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {keeper} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNf1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sized with MPf1} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNt2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 200 0 1 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=mf}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sized with MPf1} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPt2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 240 200 0 1 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 230 0 0 {name=l39 sig_type=std_logic lab=mf}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {sized with MPf1} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNt3 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 200 0 1 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 230 0 0 {name=l43 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wide pass for fast release} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPt3 W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 sig_type=std_logic lab=s1}
C {lab_pin.sym} 760 200 0 1 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 230 0 0 {name=l47 sig_type=std_logic lab=m2}
C {lab_pin.sym} 800 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {sized with MNt3} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPg2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 200 0 1 {name=l50 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1060 230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {slave hold} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNg2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 200 0 1 {name=l54 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1320 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {sized with MPg2} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPf2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1540 200 0 1 {name=l58 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {sized with MPg2} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MNf2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 sig_type=std_logic lab=sf}
C {lab_pin.sym} 1800 200 0 1 {name=l62 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1840 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {sized with MPg2} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNt4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 400 0 1 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=sf}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {sized with MPg2} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPt4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 400 0 1 {name=l70 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 430 0 0 {name=l71 sig_type=std_logic lab=sf}
C {lab_pin.sym} 280 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {sized with MPg2} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPo W=2.4 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 400 0 1 {name=l74 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 430 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {single stage, strong fall into about 25 fF} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNo W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 400 0 1 {name=l78 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sized with MPo} 810 440 0 0 0.2 0.2 {}
C {capa.sym} 1040 400 0 0 {name=cw_q m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 370 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 430 0 0 {name=l82 sig_type=std_logic lab=vss}
T {reset route} 1070 440 0 0 0.2 0.2 {}
