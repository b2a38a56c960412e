v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=band2}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=band0}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vp}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vn}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
T {two-step mirror, 10 uA to 100 uA to 2.5 mA} 0 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=MPB W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode, 10 uA in} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MPM W=5 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 -700 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -730 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {100 uA slews the tail gate} 340 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MNB W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 -500 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MNM W=5 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -500 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -470 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches MNB} 640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=MPD W=5 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -700 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -730 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1:20 into the tail} 640 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=MPT W=5 L=0.5 nf=1 mult=400 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 -700 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -730 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2.5 mA, low Vsd at ss} 940 -760 0 0 0.2 0.2 {}
T {cross-coupled pairs} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1 W=5 L=0.35 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l25 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 -150 0 0 {name=l26 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -180 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -150 0 1 {name=l28 sig_type=std_logic lab=tail}
T {lvt for ss headroom} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MP2 W=5 L=0.35 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -120 0 1 {name=l29 sig_type=std_logic lab=vn}
C {lab_pin.sym} 280 -150 0 0 {name=l30 sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 -180 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -150 0 1 {name=l32 sig_type=std_logic lab=tail}
T {matches MP1} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=5 L=0.15 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {starts band 7 at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 W=5 L=0.15 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l37 sig_type=std_logic lab=vn}
C {lab_pin.sym} 280 100 0 0 {name=l38 sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches MN1} 340 40 0 0 0.2 0.2 {}
T {coil model, 2 nH with Q 10 at 1.8 GHz} 600 -220 0 0 0.2 0.2 {}
C {ind.sym} 600 -150 0 0 {name=Lcoil value=2n m=1}
C {lab_pin.sym} 600 -180 0 0 {name=l41 sig_type=std_logic lab=vp}
C {lab_pin.sym} 600 -120 0 0 {name=l42 sig_type=std_logic lab=coil}
C {res.sym} 600 0 0 0 {name=Rcoil value=2.26 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l43 sig_type=std_logic lab=coil}
C {lab_pin.sym} 600 30 0 0 {name=l44 sig_type=std_logic lab=vn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=MPV W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l45 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1480 -700 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -730 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -700 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {10 uA reference feed} 1540 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -450 0 0 {name=MPG W=0.65 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -420 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -450 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -480 0 1 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1520 -450 0 1 {name=l52 sig_type=std_logic lab=vref}
T {sets vref, tracks the C-V knee} 1540 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -450 0 0 {name=CG model=cap_mim_m3_1 W=25 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -480 0 0 {name=l53 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1800 -420 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2.5 pF, ripple only, keeps the loop fast} 1840 -510 0 0 0.2 0.2 {}
T {varactors, wells on vctrl} 900 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -150 0 0 {name=CC1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l55 sig_type=std_logic lab=gate_vp}
C {lab_pin.sym} 900 -120 0 0 {name=l56 sig_type=std_logic lab=vp}
T {keeps most of the varactor swing} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -150 0 0 {name=RG1 W=0.69 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l57 sig_type=std_logic lab=gate_vp}
C {lab_pin.sym} 1100 -120 0 0 {name=l58 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1080 -150 0 0 {name=l59 sig_type=std_logic lab=vss}
T {1 kohm, gates follow vgate in 6 ns} 1140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1300 -150 0 0 {name=CV1 model=cap_var_lvt W=9 L=0.18 VM=8 spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 0 {name=l60 sig_type=std_logic lab=gate_vp}
C {lab_pin.sym} 1300 -120 0 0 {name=l61 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1260 -130 0 0 {name=l62 sig_type=std_logic lab=vss}
T {band width about 70 MHz} 1340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -150 0 0 {name=CC2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 0 {name=l63 sig_type=std_logic lab=gate_vn}
C {lab_pin.sym} 1500 -120 0 0 {name=l64 sig_type=std_logic lab=vn}
T {keeps most of the varactor swing} 1540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -150 0 0 {name=RG2 W=0.69 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -180 0 0 {name=l65 sig_type=std_logic lab=gate_vn}
C {lab_pin.sym} 1700 -120 0 0 {name=l66 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1680 -150 0 0 {name=l67 sig_type=std_logic lab=vss}
T {1 kohm, gates follow vgate in 6 ns} 1740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_lvt.sym} 1900 -150 0 0 {name=CV2 model=cap_var_lvt W=9 L=0.18 VM=8 spiceprefix=X}
C {lab_pin.sym} 1900 -180 0 0 {name=l68 sig_type=std_logic lab=gate_vn}
C {lab_pin.sym} 1900 -120 0 0 {name=l69 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1860 -130 0 0 {name=l70 sig_type=std_logic lab=vss}
T {band width about 70 MHz} 1940 -210 0 0 0.2 0.2 {}
T {fixed tank capacitance, thin oxide in inversion} 900 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 180 0 0 {name=MC1 W=5 L=0.5 nf=1 mult=288 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 180 0 0 {name=l72 sig_type=std_logic lab=vp}
C {lab_pin.sym} 920 210 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 180 0 1 {name=l74 sig_type=std_logic lab=vss}
T {top band near 2.0 GHz} 940 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 180 0 0 {name=MC2 W=5 L=0.5 nf=1 mult=288 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 180 0 0 {name=l76 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 210 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l78 sig_type=std_logic lab=vss}
T {top band near 2.0 GHz} 1240 120 0 0 0.2 0.2 {}
T {binary bank, band = 0 is the top band} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CB0a model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l79 sig_type=std_logic lab=vp}
C {lab_pin.sym} 0 630 0 0 {name=l80 sig_type=std_logic lab=bank0a}
T {LSB 1, binary} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CB0b model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l81 sig_type=std_logic lab=vn}
C {lab_pin.sym} 200 630 0 0 {name=l82 sig_type=std_logic lab=bank0b}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MS0 W=5 L=0.15 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l83 sig_type=std_logic lab=bank0a}
C {lab_pin.sym} -20 800 0 0 {name=l84 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 830 0 1 {name=l85 sig_type=std_logic lab=bank0b}
C {lab_pin.sym} 20 800 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Q above 20 at low band} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MD0a W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l87 sig_type=std_logic lab=bank0a}
C {lab_pin.sym} -20 1000 0 0 {name=l88 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 1030 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l90 sig_type=std_logic lab=vss}
T {dc path when on} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MD0b W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l91 sig_type=std_logic lab=bank0b}
C {lab_pin.sym} 180 1000 0 0 {name=l92 sig_type=std_logic lab=band0}
C {lab_pin.sym} 220 1030 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MU0a W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=bank0a}
C {lab_pin.sym} -20 1200 0 0 {name=l96 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {off bank to vdd, settles in 300 ns} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MU0b W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l99 sig_type=std_logic lab=bank0b}
C {lab_pin.sym} 180 1200 0 0 {name=l100 sig_type=std_logic lab=band0}
C {lab_pin.sym} 220 1170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CB1a model=cap_mim_m3_1 W=12.5 L=12.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l103 sig_type=std_logic lab=vp}
C {lab_pin.sym} 900 630 0 0 {name=l104 sig_type=std_logic lab=bank1a}
T {LSB 2, binary} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CB1b model=cap_mim_m3_1 W=12.5 L=12.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l105 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1100 630 0 0 {name=l106 sig_type=std_logic lab=bank1b}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MS1 W=5 L=0.15 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l107 sig_type=std_logic lab=bank1a}
C {lab_pin.sym} 880 800 0 0 {name=l108 sig_type=std_logic lab=band1}
C {lab_pin.sym} 920 830 0 1 {name=l109 sig_type=std_logic lab=bank1b}
C {lab_pin.sym} 920 800 0 1 {name=l110 sig_type=std_logic lab=vss}
T {Q above 20 at low band} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MD1a W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l111 sig_type=std_logic lab=bank1a}
C {lab_pin.sym} 880 1000 0 0 {name=l112 sig_type=std_logic lab=band1}
C {lab_pin.sym} 920 1030 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l114 sig_type=std_logic lab=vss}
T {dc path when on} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MD1b W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l115 sig_type=std_logic lab=bank1b}
C {lab_pin.sym} 1080 1000 0 0 {name=l116 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1120 1030 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1000 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MU1a W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l119 sig_type=std_logic lab=bank1a}
C {lab_pin.sym} 880 1200 0 0 {name=l120 sig_type=std_logic lab=band1}
C {lab_pin.sym} 920 1170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {off bank to vdd, settles in 300 ns} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MU1b W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1230 0 1 {name=l123 sig_type=std_logic lab=bank1b}
C {lab_pin.sym} 1080 1200 0 0 {name=l124 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1120 1170 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1200 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CB2a model=cap_mim_m3_1 W=12.5 L=12.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l127 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1800 630 0 0 {name=l128 sig_type=std_logic lab=bank2a}
T {LSB 4, binary} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CB2b model=cap_mim_m3_1 W=12.5 L=12.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l129 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2000 630 0 0 {name=l130 sig_type=std_logic lab=bank2b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MS2 W=5 L=0.15 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l131 sig_type=std_logic lab=bank2a}
C {lab_pin.sym} 1780 800 0 0 {name=l132 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 830 0 1 {name=l133 sig_type=std_logic lab=bank2b}
C {lab_pin.sym} 1820 800 0 1 {name=l134 sig_type=std_logic lab=vss}
T {Q above 20 at low band} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MD2a W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l135 sig_type=std_logic lab=bank2a}
C {lab_pin.sym} 1780 1000 0 0 {name=l136 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 1030 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l138 sig_type=std_logic lab=vss}
T {dc path when on} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MD2b W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l139 sig_type=std_logic lab=bank2b}
C {lab_pin.sym} 1980 1000 0 0 {name=l140 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2020 1030 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MU2a W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l143 sig_type=std_logic lab=bank2a}
C {lab_pin.sym} 1780 1200 0 0 {name=l144 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 1170 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {off bank to vdd, settles in 300 ns} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MU2b W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l147 sig_type=std_logic lab=bank2b}
C {lab_pin.sym} 1980 1200 0 0 {name=l148 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2020 1170 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -700 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -730 0 0 {name=l299 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1800 -670 0 0 {name=l300 sig_type=std_logic lab=vss}
T {filters vref only} 1840 -760 0 0 0.2 0.2 {}
T {vgate regulator, follows vref and sources the varactor charge at start-up} 2100 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -700 0 0 {name=MPA W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l301 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2380 -700 0 0 {name=l302 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 -730 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -700 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {1:16 into MPP} 2440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -700 0 0 {name=MPX W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -670 0 1 {name=l305 sig_type=std_logic lab=px}
C {lab_pin.sym} 2680 -700 0 0 {name=l306 sig_type=std_logic lab=px}
C {lab_pin.sym} 2720 -730 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -700 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {matches MPA} 2740 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -700 0 0 {name=MPP W=5 L=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 1 {name=l309 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 2980 -700 0 0 {name=l310 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3020 -730 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -700 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {200 uA, 3 mS at vgate} 3040 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -450 0 0 {name=MNA W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -480 0 1 {name=l313 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2380 -450 0 0 {name=l314 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2420 -420 0 1 {name=l315 sig_type=std_logic lab=otail}
C {lab_pin.sym} 2420 -450 0 1 {name=l316 sig_type=std_logic lab=vss}
T {weak inversion for gm} 2440 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -450 0 0 {name=MNX W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -480 0 1 {name=l317 sig_type=std_logic lab=px}
C {lab_pin.sym} 2680 -450 0 0 {name=l318 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 2720 -420 0 1 {name=l319 sig_type=std_logic lab=otail}
C {lab_pin.sym} 2720 -450 0 1 {name=l320 sig_type=std_logic lab=vss}
T {matches MNA} 2740 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=MNT W=3.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l321 sig_type=std_logic lab=otail}
C {lab_pin.sym} 2380 -250 0 0 {name=l322 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 -220 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -250 0 1 {name=l324 sig_type=std_logic lab=vss}
T {one unit, 25 uA, long for low Vds error} 2440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -450 0 0 {name=MNL W=3.5 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -480 0 1 {name=l325 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 2980 -450 0 0 {name=l326 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3020 -420 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -450 0 1 {name=l328 sig_type=std_logic lab=vss}
T {8 tail units, matches MPP at balance} 3040 -510 0 0 0.2 0.2 {}
