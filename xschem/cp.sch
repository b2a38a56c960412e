v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 30 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 60 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 90 0 0 {name=p4 lab=dnb}
C {iopin.sym} -500 120 0 0 {name=p5 lab=out}
C {iopin.sym} -500 150 0 0 {name=p6 lab=dummy}
C {iopin.sym} -500 180 0 0 {name=p7 lab=dacin}
C {opin.sym} -500 210 0 0 {name=p8 lab=nbias}
C {iopin.sym} -500 240 0 0 {name=p9 lab=ibias}
C {iopin.sym} -500 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pd1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 unit, 10 uA in} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPDC W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1/60 of up cascode} 300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPR W=43.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {as up instance x 0.66} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPRC W=32.7586 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {cascode scaled as MPR} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MND W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same as each down instance} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNDC W=20 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=nbiasc}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1/8 of down cascode} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPB W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=nbiasc}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA to nbiasc diode} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNCD W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=nbiasc}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=nbiasc}
C {lab_pin.sym} 1840 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {weak diode, sets vds of sources} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MNB W=2 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2060 0 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2100 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {10 uA from vbpc diode} 2120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MPCD W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l37 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2320 0 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2360 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {weak diode, sets vsd of sources} 2380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPS0 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l41 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 2580 0 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2620 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {6 x 10 units, 600 uA} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=MPS1 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 30 0 0 {name=l45 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 2840 0 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2880 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPS2 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=pu1}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=MPS3 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l53 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 240 200 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPS4 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l57 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 500 200 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 170 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPS5 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l61 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 760 200 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 170 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MPC W=300 L=0.35 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l65 sig_type=std_logic lab=su}
C {lab_pin.sym} 1020 200 0 0 {name=l66 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1060 170 0 0 {name=l67 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 1060 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {regulated cascode, pu1 held at pd1} 1080 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MPO W=60 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 200 0 0 {name=l70 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1320 170 0 0 {name=l71 sig_type=std_logic lab=su}
C {lab_pin.sym} 1320 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {switch, small drop at 600 uA} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 200 0 0 {name=MPY W=60 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l73 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1540 200 0 0 {name=l74 sig_type=std_logic lab=up}
C {lab_pin.sym} 1580 170 0 0 {name=l75 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {matches MPO} 1600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MNS0 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l77 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 1800 200 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1840 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {8 x 21.26 um, 88 %} 1860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MNS1 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l81 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 2060 200 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2100 230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=MNS2 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l85 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 2320 200 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2360 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNS3 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l89 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 2580 200 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2620 230 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 200 0 0 {name=MNS4 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 170 0 0 {name=l93 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 2840 200 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2880 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNS5 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l97 sig_type=std_logic lab=dacin}
C {lab_pin.sym} -20 400 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNS6 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l101 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 240 400 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNS7 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l105 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 500 400 0 0 {name=l106 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MNC W=160 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l109 sig_type=std_logic lab=sd}
C {lab_pin.sym} 760 400 0 0 {name=l110 sig_type=std_logic lab=nbiasc}
C {lab_pin.sym} 800 430 0 0 {name=l111 sig_type=std_logic lab=dacin}
C {lab_pin.sym} 800 400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {also cascodes the trim units} 820 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MNO W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l113 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 400 0 0 {name=l114 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 430 0 0 {name=l115 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1060 400 0 0 {name=l116 sig_type=std_logic lab=vss}
T {switch, small drop at 600 uA} 1080 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MNY W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l117 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1280 400 0 0 {name=l118 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1320 430 0 0 {name=l119 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1320 400 0 0 {name=l120 sig_type=std_logic lab=vss}
T {matches MNO} 1340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MSTP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 430 0 0 {name=l123 sig_type=std_logic lab=start}
C {lab_pin.sym} 1580 400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {weak pull-up, start-up on while dead} 1600 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MSTN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l125 sig_type=std_logic lab=start}
C {lab_pin.sym} 1800 400 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1840 430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {about 12 uA once nbias conducts} 1860 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=MSTB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l129 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2060 400 0 0 {name=l130 sig_type=std_logic lab=start}
C {lab_pin.sym} 2100 430 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 400 0 0 {name=l132 sig_type=std_logic lab=vss}
T {pulls vbpc down while dead} 2120 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 400 0 0 {name=MSTI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 370 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2320 400 0 0 {name=l134 sig_type=std_logic lab=start}
C {lab_pin.sym} 2360 430 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 400 0 0 {name=l136 sig_type=std_logic lab=vss}
T {pulls coupled-up ibias down} 2380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNIU W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l137 sig_type=std_logic lab=au}
C {lab_pin.sym} -20 600 0 0 {name=l138 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 20 630 0 0 {name=l139 sig_type=std_logic lab=at}
C {lab_pin.sym} 20 600 0 0 {name=l140 sig_type=std_logic lab=vss}
T {amplifier input, senses pu1} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNIR W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l141 sig_type=std_logic lab=ar}
C {lab_pin.sym} 240 600 0 0 {name=l142 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 280 630 0 0 {name=l143 sig_type=std_logic lab=at}
C {lab_pin.sym} 280 600 0 0 {name=l144 sig_type=std_logic lab=vss}
T {matches MNIU, senses pd1} 300 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNIT W=6.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l145 sig_type=std_logic lab=at}
C {lab_pin.sym} 500 600 0 0 {name=l146 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 630 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l148 sig_type=std_logic lab=vss}
T {amplifier tail, 20 uA} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 600 0 0 {name=MPLU W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l149 sig_type=std_logic lab=au}
C {lab_pin.sym} 760 600 0 0 {name=l150 sig_type=std_logic lab=au}
C {lab_pin.sym} 800 570 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {load diode, lvt for headroom at 1.62 V} 820 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 600 0 0 {name=MPMU W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l153 sig_type=std_logic lab=af}
C {lab_pin.sym} 1020 600 0 0 {name=l154 sig_type=std_logic lab=au}
C {lab_pin.sym} 1060 570 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {mirrors MPLU into the fold} 1080 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MPLR W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l157 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1280 600 0 0 {name=l158 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1320 570 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 600 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {load diode} 1340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MPMR W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l161 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1540 600 0 0 {name=l162 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1580 570 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {raises vgc} 1600 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MNLF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l165 sig_type=std_logic lab=af}
C {lab_pin.sym} 1800 600 0 0 {name=l166 sig_type=std_logic lab=af}
C {lab_pin.sym} 1840 630 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l168 sig_type=std_logic lab=vss}
T {fold diode} 1860 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MNMF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l169 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 2060 600 0 0 {name=l170 sig_type=std_logic lab=af}
C {lab_pin.sym} 2100 630 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 600 0 0 {name=l172 sig_type=std_logic lab=vss}
T {lowers vgc} 2120 645 0 0 0.2 0.2 {}
