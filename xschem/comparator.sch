v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 60 0 0 {name=p3 lab=clk}
C {opin.sym} -500 90 0 0 {name=p4 lab=q}
C {iopin.sym} -500 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {strong tail for fast regeneration} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt pair, offset sigma} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=x2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matches M1} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1840 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reset} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2100 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2360 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2580 0 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2620 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=IPp W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 30 0 0 {name=l45 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2840 0 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2880 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {isolates latch state from outp} 2900 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=IPn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l49 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 230 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=INp W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l53 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 200 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {matches IP} 300 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=INn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l57 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 200 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=NQn0 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 200 0 0 {name=l62 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=NQp0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 200 0 0 {name=l66 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 170 0 0 {name=l67 sig_type=std_logic lab=NQ_0}
C {lab_pin.sym} 1060 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=NQn1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 200 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=NQp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l73 sig_type=std_logic lab=NQ_0}
C {lab_pin.sym} 1540 200 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=NQBn0 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1800 200 0 0 {name=l78 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1840 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=NQBp0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2060 200 0 0 {name=l82 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2100 170 0 0 {name=l83 sig_type=std_logic lab=NQB_0}
C {lab_pin.sym} 2100 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=NQBn1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2320 200 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 2360 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=NQBp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l89 sig_type=std_logic lab=NQB_0}
C {lab_pin.sym} 2580 200 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
