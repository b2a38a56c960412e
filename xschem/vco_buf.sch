v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=vn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 -280 0 0 {name=p5 lab=lo_p}
C {opin.sym} -400 -250 0 0 {name=p6 lab=lo_n}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
T {input stage, vn side} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CCn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=in_n}
T {10x input stage cap} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=RFn W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 200 -270 0 0 {name=l4 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 180 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
T {self bias, corner below 1 MHz} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MN1n W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l6 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 380 -200 0 0 {name=l7 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 420 -170 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {gain stage} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP1n W=2.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l10 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 420 -430 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {lvt, trips near mid rail at ss} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=MN2n W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l14 sig_type=std_logic lab=drv_n}
C {lab_pin.sym} 680 -200 0 0 {name=l15 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 720 -170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {restores edges} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MP2n W=2.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l18 sig_type=std_logic lab=drv_n}
C {lab_pin.sym} 680 -400 0 0 {name=l19 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 720 -430 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MN3n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 -200 0 0 {name=l23 sig_type=std_logic lab=drv_n}
C {lab_pin.sym} 1020 -170 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
T {drives div2 clock} 1040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MP3n W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 980 -400 0 0 {name=l27 sig_type=std_logic lab=drv_n}
C {lab_pin.sym} 1020 -430 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=MN4n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l30 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 1280 -200 0 0 {name=l31 sig_type=std_logic lab=drv_n}
C {lab_pin.sym} 1320 -170 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=l33 sig_type=std_logic lab=vss}
T {drives 50 fF LO pin} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=MP4n W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l34 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 1280 -400 0 0 {name=l35 sig_type=std_logic lab=drv_n}
C {lab_pin.sym} 1320 -430 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -400 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {input stage, vp side} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l38 sig_type=std_logic lab=vp}
C {lab_pin.sym} 0 630 0 0 {name=l39 sig_type=std_logic lab=in_p}
T {10x input stage cap} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RFp W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l40 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 200 630 0 0 {name=l41 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 180 600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {self bias, corner below 1 MHz} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MN1p W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l43 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 380 700 0 0 {name=l44 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 730 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l46 sig_type=std_logic lab=vss}
T {gain stage} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MP1p W=2.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l47 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 380 500 0 0 {name=l48 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 470 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {lvt, trips near mid rail at ss} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=MN2p W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l51 sig_type=std_logic lab=drv_p}
C {lab_pin.sym} 680 700 0 0 {name=l52 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 720 730 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l54 sig_type=std_logic lab=vss}
T {restores edges} 740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 500 0 0 {name=MP2p W=2.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l55 sig_type=std_logic lab=drv_p}
C {lab_pin.sym} 680 500 0 0 {name=l56 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 720 470 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 500 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MN3p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l59 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 700 0 0 {name=l60 sig_type=std_logic lab=drv_p}
C {lab_pin.sym} 1020 730 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l62 sig_type=std_logic lab=vss}
T {drives div2 clock} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=MP3p W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l63 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 500 0 0 {name=l64 sig_type=std_logic lab=drv_p}
C {lab_pin.sym} 1020 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 700 0 0 {name=MN4p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l67 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 1280 700 0 0 {name=l68 sig_type=std_logic lab=drv_p}
C {lab_pin.sym} 1320 730 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l70 sig_type=std_logic lab=vss}
T {drives 50 fF LO pin} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 500 0 0 {name=MP4p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=l71 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 1280 500 0 0 {name=l72 sig_type=std_logic lab=drv_p}
C {lab_pin.sym} 1320 470 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 500 0 1 {name=l74 sig_type=std_logic lab=vdd}
