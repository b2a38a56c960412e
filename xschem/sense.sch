v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=cpout}
C {iopin.sym} -500 30 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -500 60 0 0 {name=p3 lab=vsense}
C {iopin.sym} -500 90 0 0 {name=p4 lab=vref}
C {iopin.sym} -500 120 0 0 {name=p5 lab=dummy}
C {ipin.sym} -600 150 0 0 {name=p6 lab=cal}
C {ipin.sym} -600 180 0 0 {name=p7 lab=sense_rst}
C {iopin.sym} -500 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ICp W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=calb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=ICn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=NNn0 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=cal}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=NNp0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=NN_0}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=NNn1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ecd}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=NNp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=NN_0}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=ecd}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=NCn0 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=ec}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1580 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=NCp0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 sig_type=std_logic lab=ec}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1840 -30 0 0 {name=l31 sig_type=std_logic lab=NC_0}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=NCn1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=ec}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=end}
C {lab_pin.sym} 2100 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=NCp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l37 sig_type=std_logic lab=NC_0}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=end}
C {lab_pin.sym} 2360 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=IN1p W=1.3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l41 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2580 0 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {break-before-make gap} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 0 0 0 {name=IN1n W=0.65 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l45 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2840 0 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 2880 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=IN2p W=1.3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=end}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=en1}
C {lab_pin.sym} 20 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=IN2n W=0.65 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l53 sig_type=std_logic lab=end}
C {lab_pin.sym} 240 200 0 0 {name=l54 sig_type=std_logic lab=en1}
C {lab_pin.sym} 280 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=IC1p W=1.3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l57 sig_type=std_logic lab=ec1}
C {lab_pin.sym} 500 200 0 0 {name=l58 sig_type=std_logic lab=ec}
C {lab_pin.sym} 540 170 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=IC1n W=0.65 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l61 sig_type=std_logic lab=ec1}
C {lab_pin.sym} 760 200 0 0 {name=l62 sig_type=std_logic lab=ec}
C {lab_pin.sym} 800 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=IC2p W=1.3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l65 sig_type=std_logic lab=ecd}
C {lab_pin.sym} 1020 200 0 0 {name=l66 sig_type=std_logic lab=ec1}
C {lab_pin.sym} 1060 170 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=IC2n W=0.65 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l69 sig_type=std_logic lab=ecd}
C {lab_pin.sym} 1280 200 0 0 {name=l70 sig_type=std_logic lab=ec1}
C {lab_pin.sym} 1320 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=INBp W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1540 200 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=INBn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1800 200 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 1840 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=ICBp W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l81 sig_type=std_logic lab=ecb}
C {lab_pin.sym} 2060 200 0 0 {name=l82 sig_type=std_logic lab=ec}
C {lab_pin.sym} 2100 170 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=ICBn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l85 sig_type=std_logic lab=ecb}
C {lab_pin.sym} 2320 200 0 0 {name=l86 sig_type=std_logic lab=ec}
C {lab_pin.sym} 2360 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=IRp W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l89 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2580 200 0 0 {name=l90 sig_type=std_logic lab=sense_rst}
C {lab_pin.sym} 2620 170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2860 200 0 0 {name=IRn W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l93 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2840 200 0 0 {name=l94 sig_type=std_logic lab=sense_rst}
C {lab_pin.sym} 2880 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=TNn W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l97 sig_type=std_logic lab=cpout}
C {lab_pin.sym} -20 400 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l99 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 400 0 0 {name=l100 sig_type=std_logic lab=vss}
T {lvt, conducts over 0.37 to 1.23 V at 1.62 V cold} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=TNp W=60 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l101 sig_type=std_logic lab=cpout}
C {lab_pin.sym} 240 400 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 370 0 0 {name=l103 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 280 400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=TCn W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l105 sig_type=std_logic lab=cpout}
C {lab_pin.sym} 500 400 0 0 {name=l106 sig_type=std_logic lab=ec}
C {lab_pin.sym} 540 430 0 0 {name=l107 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 540 400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {matches TN} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=TCp W=60 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l109 sig_type=std_logic lab=cpout}
C {lab_pin.sym} 760 400 0 0 {name=l110 sig_type=std_logic lab=ecb}
C {lab_pin.sym} 800 370 0 0 {name=l111 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 800 400 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=TRSn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l113 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1020 400 0 0 {name=l114 sig_type=std_logic lab=sense_rst}
C {lab_pin.sym} 1060 430 0 0 {name=l115 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1060 400 0 0 {name=l116 sig_type=std_logic lab=vss}
T {reset switch, lvt so it conducts at 0.8 V and 1.62 V cold} 1080 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=TRSp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l117 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1280 400 0 0 {name=l118 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 370 0 0 {name=l119 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1320 400 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=TRRn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l121 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1540 400 0 0 {name=l122 sig_type=std_logic lab=sense_rst}
C {lab_pin.sym} 1580 430 0 0 {name=l123 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1580 400 0 0 {name=l124 sig_type=std_logic lab=vss}
T {identical to TRS} 1600 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 400 0 0 {name=TRRp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 430 0 0 {name=l125 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1800 400 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1840 370 0 0 {name=l127 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1840 400 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 400 0 0 {name=CS model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l129 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 2080 430 0 0 {name=l130 sig_type=std_logic lab=vss}
T {1.5 pF sense} 2120 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 400 0 0 {name=CR model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 370 0 0 {name=l131 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2340 430 0 0 {name=l132 sig_type=std_logic lab=vss}
T {1.5 pF reference} 2380 445 0 0 0.2 0.2 {}
