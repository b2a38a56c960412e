v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=fin}
C {ipin.sym} -400 30 0 0 {name=p2 lab=modin}
C {ipin.sym} -400 60 0 0 {name=p3 lab=p}
C {ipin.sym} -400 90 0 0 {name=p4 lab=rst}
C {opin.sym} -400 120 0 0 {name=p5 lab=fout}
C {opin.sym} -400 150 0 0 {name=p6 lab=modout}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPck W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=finb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=fin}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {local inverted clock} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNck W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=finb}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=fin}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sized with MPck} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPr W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {local reset buffer, light load on rst} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNr W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sized with MPr} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPr2 W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {sized with MPr} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNr2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sized with MPr} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPm W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {swallow state} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNm W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sized with MPm} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPaq W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=ax}
C {lab_pin.sym} -20 200 0 1 {name=l34 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {aoi21 next q} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPam W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 sig_type=std_logic lab=dq}
C {lab_pin.sym} 240 200 0 1 {name=l38 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 230 0 0 {name=l39 sig_type=std_logic lab=ax}
C {lab_pin.sym} 280 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {sized with MPaq} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPap W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 sig_type=std_logic lab=dq}
C {lab_pin.sym} 500 200 0 1 {name=l42 sig_type=std_logic lab=p}
C {lab_pin.sym} 540 230 0 0 {name=l43 sig_type=std_logic lab=ax}
C {lab_pin.sym} 540 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {sized with MPaq} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNaq W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 sig_type=std_logic lab=dq}
C {lab_pin.sym} 760 200 0 1 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sized with MPaq} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNam W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 sig_type=std_logic lab=dq}
C {lab_pin.sym} 1020 200 0 1 {name=l50 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 230 0 0 {name=l51 sig_type=std_logic lab=ay}
C {lab_pin.sym} 1060 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {sized with MPaq} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNap W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 sig_type=std_logic lab=ay}
C {lab_pin.sym} 1280 200 0 1 {name=l54 sig_type=std_logic lab=p}
C {lab_pin.sym} 1320 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {sized with MPaq} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPnda W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1540 200 0 1 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {next m and modout} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MPndb W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1800 200 0 1 {name=l62 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1840 230 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {sized with MPnda} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNnda W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=dm}
C {lab_pin.sym} -20 400 0 1 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=nd_x}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {sized with MPnda} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNndb W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 sig_type=std_logic lab=nd_x}
C {lab_pin.sym} 240 400 0 1 {name=l70 sig_type=std_logic lab=modin}
C {lab_pin.sym} 280 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {sized with MPnda} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNfqt1 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 sig_type=std_logic lab=fqm1}
C {lab_pin.sym} 500 400 0 1 {name=l74 sig_type=std_logic lab=finb}
C {lab_pin.sym} 540 430 0 0 {name=l75 sig_type=std_logic lab=dq}
C {lab_pin.sym} 540 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {divide state, reset low} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPfqt1 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=fqm1}
C {lab_pin.sym} 760 400 0 1 {name=l78 sig_type=std_logic lab=fin}
C {lab_pin.sym} 800 430 0 0 {name=l79 sig_type=std_logic lab=dq}
C {lab_pin.sym} 800 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {sized with MNfqt1} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MPfqg1b W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l81 sig_type=std_logic lab=fqg1_x}
C {lab_pin.sym} 1020 400 0 1 {name=l82 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1060 430 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {sized with MNfqt1} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPfqg1a W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l85 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 1280 400 0 1 {name=l86 sig_type=std_logic lab=fqm1}
C {lab_pin.sym} 1320 430 0 0 {name=l87 sig_type=std_logic lab=fqg1_x}
C {lab_pin.sym} 1320 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {sized with MNfqt1} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MNfqg1a W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l89 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 1540 400 0 1 {name=l90 sig_type=std_logic lab=fqm1}
C {lab_pin.sym} 1580 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l92 sig_type=std_logic lab=vss}
T {sized with MNfqt1} 1590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MNfqg1b W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l93 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 1800 400 0 1 {name=l94 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1840 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {sized with MNfqt1} 1850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPfqf1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 sig_type=std_logic lab=fqmf}
C {lab_pin.sym} -20 600 0 1 {name=l98 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 20 630 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {keeper} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNfqf1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l101 sig_type=std_logic lab=fqmf}
C {lab_pin.sym} 240 600 0 1 {name=l102 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 280 630 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sized with MPfqf1} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNfqt2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l105 sig_type=std_logic lab=fqm1}
C {lab_pin.sym} 500 600 0 1 {name=l106 sig_type=std_logic lab=fin}
C {lab_pin.sym} 540 630 0 0 {name=l107 sig_type=std_logic lab=fqmf}
C {lab_pin.sym} 540 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {sized with MPfqf1} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPfqt2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l109 sig_type=std_logic lab=fqm1}
C {lab_pin.sym} 760 600 0 1 {name=l110 sig_type=std_logic lab=finb}
C {lab_pin.sym} 800 630 0 0 {name=l111 sig_type=std_logic lab=fqmf}
C {lab_pin.sym} 800 600 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {sized with MPfqf1} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNfqt3 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l113 sig_type=std_logic lab=fqs1}
C {lab_pin.sym} 1020 600 0 1 {name=l114 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1060 630 0 0 {name=l115 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 1060 600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {sized with MPfqf1} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPfqt3 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l117 sig_type=std_logic lab=fqs1}
C {lab_pin.sym} 1280 600 0 1 {name=l118 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1320 630 0 0 {name=l119 sig_type=std_logic lab=fqm2}
C {lab_pin.sym} 1320 600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {sized with MPfqf1} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MPfqg2b W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l121 sig_type=std_logic lab=fqg2_x}
C {lab_pin.sym} 1540 600 0 1 {name=l122 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1580 630 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {sized with MPfqf1} 1590 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=MPfqg2a W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 1800 600 0 1 {name=l126 sig_type=std_logic lab=fqs1}
C {lab_pin.sym} 1840 630 0 0 {name=l127 sig_type=std_logic lab=fqg2_x}
C {lab_pin.sym} 1840 600 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {sized with MPfqf1} 1850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNfqg2a W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 800 0 1 {name=l130 sig_type=std_logic lab=fqs1}
C {lab_pin.sym} 20 830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {sized with MPfqf1} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MNfqg2b W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 800 0 1 {name=l134 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 280 830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {sized with MPfqf1} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPfqf2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l137 sig_type=std_logic lab=fqsf}
C {lab_pin.sym} 500 800 0 1 {name=l138 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 830 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {keeper} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MNfqf2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l141 sig_type=std_logic lab=fqsf}
C {lab_pin.sym} 760 800 0 1 {name=l142 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 830 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l144 sig_type=std_logic lab=vss}
T {sized with MPfqf2} 810 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MNfqt4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l145 sig_type=std_logic lab=fqs1}
C {lab_pin.sym} 1020 800 0 1 {name=l146 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1060 830 0 0 {name=l147 sig_type=std_logic lab=fqsf}
C {lab_pin.sym} 1060 800 0 0 {name=l148 sig_type=std_logic lab=vss}
T {sized with MPfqf2} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPfqt4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l149 sig_type=std_logic lab=fqs1}
C {lab_pin.sym} 1280 800 0 1 {name=l150 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1320 830 0 0 {name=l151 sig_type=std_logic lab=fqsf}
C {lab_pin.sym} 1320 800 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {sized with MPfqf2} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MNfmt1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l153 sig_type=std_logic lab=fmm1}
C {lab_pin.sym} 1540 800 0 1 {name=l154 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1580 830 0 0 {name=l155 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1580 800 0 0 {name=l156 sig_type=std_logic lab=vss}
T {swallow, m reset high} 1590 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=MPfmt1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l157 sig_type=std_logic lab=fmm1}
C {lab_pin.sym} 1800 800 0 1 {name=l158 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1840 830 0 0 {name=l159 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1840 800 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {sized with MNfmt1} 1850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPfmg1b W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 sig_type=std_logic lab=fmg1_x}
C {lab_pin.sym} -20 1000 0 1 {name=l162 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 1030 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {sized with MNfmt1} 30 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MPfmg1a W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l165 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 240 1000 0 1 {name=l166 sig_type=std_logic lab=fmm1}
C {lab_pin.sym} 280 1030 0 0 {name=l167 sig_type=std_logic lab=fmg1_x}
C {lab_pin.sym} 280 1000 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {sized with MNfmt1} 290 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MNfmg1a W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l169 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 500 1000 0 1 {name=l170 sig_type=std_logic lab=fmm1}
C {lab_pin.sym} 540 1030 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l172 sig_type=std_logic lab=vss}
T {sized with MNfmt1} 550 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MNfmg1b W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l173 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 760 1000 0 1 {name=l174 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 800 1030 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l176 sig_type=std_logic lab=vss}
T {sized with MNfmt1} 810 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MPfmf1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l177 sig_type=std_logic lab=fmmf}
C {lab_pin.sym} 1020 1000 0 1 {name=l178 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 1060 1030 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1000 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {keeper} 1070 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MNfmf1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l181 sig_type=std_logic lab=fmmf}
C {lab_pin.sym} 1280 1000 0 1 {name=l182 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 1320 1030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l184 sig_type=std_logic lab=vss}
T {sized with MPfmf1} 1330 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=MNfmt2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l185 sig_type=std_logic lab=fmm1}
C {lab_pin.sym} 1540 1000 0 1 {name=l186 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1580 1030 0 0 {name=l187 sig_type=std_logic lab=fmmf}
C {lab_pin.sym} 1580 1000 0 0 {name=l188 sig_type=std_logic lab=vss}
T {sized with MPfmf1} 1590 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1000 0 0 {name=MPfmt2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l189 sig_type=std_logic lab=fmm1}
C {lab_pin.sym} 1800 1000 0 1 {name=l190 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1840 1030 0 0 {name=l191 sig_type=std_logic lab=fmmf}
C {lab_pin.sym} 1840 1000 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {sized with MPfmf1} 1850 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNfmt3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 sig_type=std_logic lab=fms1}
C {lab_pin.sym} -20 1200 0 1 {name=l194 sig_type=std_logic lab=fin}
C {lab_pin.sym} 20 1230 0 0 {name=l195 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 20 1200 0 0 {name=l196 sig_type=std_logic lab=vss}
T {sized with MPfmf1} 30 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MPfmt3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l197 sig_type=std_logic lab=fms1}
C {lab_pin.sym} 240 1200 0 1 {name=l198 sig_type=std_logic lab=finb}
C {lab_pin.sym} 280 1230 0 0 {name=l199 sig_type=std_logic lab=fmm2}
C {lab_pin.sym} 280 1200 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {sized with MPfmf1} 290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MPfmg2b W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l201 sig_type=std_logic lab=fmg2_x}
C {lab_pin.sym} 500 1200 0 1 {name=l202 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 540 1230 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {sized with MPfmf1} 550 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MPfmg2a W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l205 sig_type=std_logic lab=mb}
C {lab_pin.sym} 760 1200 0 1 {name=l206 sig_type=std_logic lab=fms1}
C {lab_pin.sym} 800 1230 0 0 {name=l207 sig_type=std_logic lab=fmg2_x}
C {lab_pin.sym} 800 1200 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {sized with MPfmf1} 810 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MNfmg2a W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l209 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 1200 0 1 {name=l210 sig_type=std_logic lab=fms1}
C {lab_pin.sym} 1060 1230 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l212 sig_type=std_logic lab=vss}
T {sized with MPfmf1} 1070 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MNfmg2b W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l213 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1280 1200 0 1 {name=l214 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1320 1230 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l216 sig_type=std_logic lab=vss}
T {sized with MPfmf1} 1330 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MPfmf2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l217 sig_type=std_logic lab=fmsf}
C {lab_pin.sym} 1540 1200 0 1 {name=l218 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1580 1230 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {keeper} 1590 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=MNfmf2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l221 sig_type=std_logic lab=fmsf}
C {lab_pin.sym} 1800 1200 0 1 {name=l222 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1840 1230 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1200 0 0 {name=l224 sig_type=std_logic lab=vss}
T {sized with MPfmf2} 1850 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNfmt4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l225 sig_type=std_logic lab=fms1}
C {lab_pin.sym} -20 1400 0 1 {name=l226 sig_type=std_logic lab=finb}
C {lab_pin.sym} 20 1430 0 0 {name=l227 sig_type=std_logic lab=fmsf}
C {lab_pin.sym} 20 1400 0 0 {name=l228 sig_type=std_logic lab=vss}
T {sized with MPfmf2} 30 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=MPfmt4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l229 sig_type=std_logic lab=fms1}
C {lab_pin.sym} 240 1400 0 1 {name=l230 sig_type=std_logic lab=fin}
C {lab_pin.sym} 280 1430 0 0 {name=l231 sig_type=std_logic lab=fmsf}
C {lab_pin.sym} 280 1400 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {sized with MPfmf2} 290 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MPnd2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l233 sig_type=std_logic lab=dmo}
C {lab_pin.sym} 500 1400 0 1 {name=l234 sig_type=std_logic lab=dm}
C {lab_pin.sym} 540 1430 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {sized with MPfmf2} 550 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MNnd2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l237 sig_type=std_logic lab=dmo}
C {lab_pin.sym} 760 1400 0 1 {name=l238 sig_type=std_logic lab=dm}
C {lab_pin.sym} 800 1430 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l240 sig_type=std_logic lab=vss}
T {sized with MPfmf2} 810 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MNfot1 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l241 sig_type=std_logic lab=fom1}
C {lab_pin.sym} 1020 1400 0 1 {name=l242 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1060 1430 0 0 {name=l243 sig_type=std_logic lab=dmo}
C {lab_pin.sym} 1060 1400 0 0 {name=l244 sig_type=std_logic lab=vss}
T {modout copy, reset low} 1070 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MPfot1 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l245 sig_type=std_logic lab=fom1}
C {lab_pin.sym} 1280 1400 0 1 {name=l246 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1320 1430 0 0 {name=l247 sig_type=std_logic lab=dmo}
C {lab_pin.sym} 1320 1400 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {sized with MNfot1} 1330 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1400 0 0 {name=MPfog1a W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l249 sig_type=std_logic lab=fom2}
C {lab_pin.sym} 1540 1400 0 1 {name=l250 sig_type=std_logic lab=fom1}
C {lab_pin.sym} 1580 1430 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {sized with MNfot1} 1590 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1400 0 0 {name=MPfog1b W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l253 sig_type=std_logic lab=fom2}
C {lab_pin.sym} 1800 1400 0 1 {name=l254 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1840 1430 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1400 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {sized with MNfot1} 1850 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNfog1a W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l257 sig_type=std_logic lab=fom2}
C {lab_pin.sym} -20 1600 0 1 {name=l258 sig_type=std_logic lab=fom1}
C {lab_pin.sym} 20 1630 0 0 {name=l259 sig_type=std_logic lab=fog1_x}
C {lab_pin.sym} 20 1600 0 0 {name=l260 sig_type=std_logic lab=vss}
T {sized with MNfot1} 30 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=MNfog1b W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l261 sig_type=std_logic lab=fog1_x}
C {lab_pin.sym} 240 1600 0 1 {name=l262 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 280 1630 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l264 sig_type=std_logic lab=vss}
T {sized with MNfot1} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MPfof1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l265 sig_type=std_logic lab=fomf}
C {lab_pin.sym} 500 1600 0 1 {name=l266 sig_type=std_logic lab=fom2}
C {lab_pin.sym} 540 1630 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {keeper} 550 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MNfof1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l269 sig_type=std_logic lab=fomf}
C {lab_pin.sym} 760 1600 0 1 {name=l270 sig_type=std_logic lab=fom2}
C {lab_pin.sym} 800 1630 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l272 sig_type=std_logic lab=vss}
T {sized with MPfof1} 810 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MNfot2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l273 sig_type=std_logic lab=fom1}
C {lab_pin.sym} 1020 1600 0 1 {name=l274 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1060 1630 0 0 {name=l275 sig_type=std_logic lab=fomf}
C {lab_pin.sym} 1060 1600 0 0 {name=l276 sig_type=std_logic lab=vss}
T {sized with MPfof1} 1070 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MPfot2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l277 sig_type=std_logic lab=fom1}
C {lab_pin.sym} 1280 1600 0 1 {name=l278 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1320 1630 0 0 {name=l279 sig_type=std_logic lab=fomf}
C {lab_pin.sym} 1320 1600 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {sized with MPfof1} 1330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=MNfot3 W=1.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l281 sig_type=std_logic lab=fos1}
C {lab_pin.sym} 1540 1600 0 1 {name=l282 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1580 1630 0 0 {name=l283 sig_type=std_logic lab=fom2}
C {lab_pin.sym} 1580 1600 0 0 {name=l284 sig_type=std_logic lab=vss}
T {nmos pass sets the fb rising edge} 1590 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1600 0 0 {name=MPfot3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l285 sig_type=std_logic lab=fos1}
C {lab_pin.sym} 1800 1600 0 1 {name=l286 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1840 1630 0 0 {name=l287 sig_type=std_logic lab=fom2}
C {lab_pin.sym} 1840 1600 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {sized with MNfot3} 1850 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPfor W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l289 sig_type=std_logic lab=fos1}
C {lab_pin.sym} -20 1800 0 1 {name=l290 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 1830 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {holds slave high in reset} 30 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1800 0 0 {name=MPfoo W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l293 sig_type=std_logic lab=modout}
C {lab_pin.sym} 240 1800 0 1 {name=l294 sig_type=std_logic lab=fos1}
C {lab_pin.sym} 280 1830 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l296 sig_type=std_logic lab=vdd}
T {single pmos pull-up into fb load} 290 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MNfoo W=1.2 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l297 sig_type=std_logic lab=modout}
C {lab_pin.sym} 500 1800 0 1 {name=l298 sig_type=std_logic lab=fos1}
C {lab_pin.sym} 540 1830 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l300 sig_type=std_logic lab=vss}
T {sized with MPfoo} 550 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1800 0 0 {name=MPfof2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l301 sig_type=std_logic lab=fosf}
C {lab_pin.sym} 760 1800 0 1 {name=l302 sig_type=std_logic lab=modout}
C {lab_pin.sym} 800 1830 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1800 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {keeper} 810 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=MNfof2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l305 sig_type=std_logic lab=fosf}
C {lab_pin.sym} 1020 1800 0 1 {name=l306 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1060 1830 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l308 sig_type=std_logic lab=vss}
T {sized with MPfof2} 1070 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=MNfot4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l309 sig_type=std_logic lab=fos1}
C {lab_pin.sym} 1280 1800 0 1 {name=l310 sig_type=std_logic lab=finb}
C {lab_pin.sym} 1320 1830 0 0 {name=l311 sig_type=std_logic lab=fosf}
C {lab_pin.sym} 1320 1800 0 0 {name=l312 sig_type=std_logic lab=vss}
T {sized with MPfof2} 1330 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=MPfot4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l313 sig_type=std_logic lab=fos1}
C {lab_pin.sym} 1540 1800 0 1 {name=l314 sig_type=std_logic lab=fin}
C {lab_pin.sym} 1580 1830 0 0 {name=l315 sig_type=std_logic lab=fosf}
C {lab_pin.sym} 1580 1800 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {sized with MPfof2} 1590 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1800 0 0 {name=MPq1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l317 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1800 1800 0 1 {name=l318 sig_type=std_logic lab=q}
C {lab_pin.sym} 1840 1830 0 0 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1800 0 0 {name=l320 sig_type=std_logic lab=vdd}
T {fout buffer} 1850 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNq1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l321 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 2000 0 1 {name=l322 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2030 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l324 sig_type=std_logic lab=vss}
T {sized with MPq1} 30 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2000 0 0 {name=MPq2 W=1.68 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l325 sig_type=std_logic lab=fout}
C {lab_pin.sym} 240 2000 0 1 {name=l326 sig_type=std_logic lab=qn}
C {lab_pin.sym} 280 2030 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {sized with MPq1} 290 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2000 0 0 {name=MNq2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l329 sig_type=std_logic lab=fout}
C {lab_pin.sym} 500 2000 0 1 {name=l330 sig_type=std_logic lab=qn}
C {lab_pin.sym} 540 2030 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2000 0 0 {name=l332 sig_type=std_logic lab=vss}
T {sized with MPq1} 550 2040 0 0 0.2 0.2 {}
