v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and start-up} -1640 -1140 0 0 0.4 0.4 {}
T {up sources and regulated cascode} -100 -1140 0 0 0.4 0.4 {}
T {regulating amplifier} 1080 -1140 0 0 0.4 0.4 {}
T {steering switches} 200 -700 0 0 0.4 0.4 {}
T {down sources} -100 -400 0 0 0.4 0.4 {}
C {ipin.sym} -1700 -330 0 0 {name=p1 lab=up}
C {ipin.sym} -1700 -300 0 0 {name=p2 lab=upb}
C {ipin.sym} -1700 -270 0 0 {name=p3 lab=dn}
C {ipin.sym} -1700 -240 0 0 {name=p4 lab=dnb}
C {iopin.sym} 2100 -560 0 0 {name=p5 lab=out}
C {iopin.sym} 2100 -620 0 0 {name=p6 lab=dummy}
C {iopin.sym} 2100 -290 0 0 {name=p7 lab=dacin}
C {opin.sym} 2100 -170 0 0 {name=p8 lab=nbias}
C {iopin.sym} -1700 -730 0 0 {name=p9 lab=ibias}
C {iopin.sym} -1700 -1060 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1700 -120 0 0 {name=p11 lab=vss}
N -1700 -1060 1940 -1060 {lab=vdd}
N -1700 -120 1150 -120 {lab=vss}
N -1700 -730 -1420 -730 {lab=ibias}
N -1700 -330 -1600 -330 {lab=up}
C {lab_pin.sym} -1600 -330 0 1 {name=l1 lab=up}
N -1700 -300 -1600 -300 {lab=upb}
C {lab_pin.sym} -1600 -300 0 1 {name=l2 lab=upb}
N -1700 -270 -1600 -270 {lab=dn}
C {lab_pin.sym} -1600 -270 0 1 {name=l3 lab=dn}
N -1700 -240 -1600 -240 {lab=dnb}
C {lab_pin.sym} -1600 -240 0 1 {name=l4 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -960 0 0 {name=MPD W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1420 -1060 -1420 -990 {lab=vdd}
C {lab_pin.sym} -1420 -960 0 1 {name=l5 lab=vdd}
N -1460 -960 -1460 -910 {lab=ibias}
N -1420 -930 -1420 -850 {lab=pd1}
N -1420 -880 -1370 -880 {lab=pd1}
C {lab_pin.sym} -1370 -880 0 1 {name=l6 lab=pd1}
T {one unit, 10 uA in} -1410 -934 0 0 0.2 0.2 {}
N -1520 -910 -980 -910 {lab=ibias}
N -1520 -910 -1520 -730 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -820 0 0 {name=MPDC W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 -820 0 1 {name=l7 lab=vdd}
N -1460 -820 -1460 -770 {lab=vbpc}
N -1420 -790 -1420 -450 {lab=ibias}
T {1/60 of the up cascode} -1410 -794 0 0 0.2 0.2 {}
N -1460 -770 -700 -770 {lab=vbpc}
C {lab_pin.sym} -1460 -770 0 0 {name=l8 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -960 0 0 {name=MPR W=43.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1180 -1060 -1180 -990 {lab=vdd}
C {lab_pin.sym} -1180 -960 0 1 {name=l9 lab=vdd}
N -1220 -960 -1220 -910 {lab=ibias}
N -1180 -930 -1180 -850 {lab=pr1}
N -1180 -880 -1130 -880 {lab=pr1}
C {lab_pin.sym} -1130 -880 0 1 {name=l10 lab=pr1}
T {0.66 of one up source} -1170 -934 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -820 0 0 {name=MPRC W=32.7586 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1180 -820 0 1 {name=l11 lab=vdd}
N -1220 -820 -1220 -770 {lab=vbpc}
N -1180 -790 -1180 -710 {lab=nbias}
T {cascode, scaled as MPR} -1170 -794 0 0 0.2 0.2 {}
N -1320 -750 -1180 -750 {lab=nbias}
N -1180 -750 -780 -750 {lab=nbias}
C {lab_pin.sym} -1320 -750 0 0 {name=l12 lab=nbias}
N -1320 -750 -1320 -560 {lab=nbias}
N -1320 -560 -1220 -560 {lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -560 0 0 {name=MND W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -560 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -1180 -530 0 1 {name=l16 lab=vss}
T {matches one down source} -1170 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -680 0 1 {name=MNDC W=20 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -680 0 0 {name=l13 lab=vss}
N -1140 -680 -940 -680 {lab=nbiasc}
N -1180 -650 -1180 -590 {lab=nd1}
N -1180 -620 -1130 -620 {lab=nd1}
C {lab_pin.sym} -1130 -620 0 1 {name=l14 lab=nd1}
T {1/8 of down cascode} -1191 -645 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -960 -960 0 0 {name=MPB W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -940 -1060 -940 -990 {lab=vdd}
C {lab_pin.sym} -940 -960 0 1 {name=l17 lab=vdd}
N -980 -960 -980 -910 {lab=ibias}
N -940 -930 -940 -590 {lab=nbiasc}
T {10 uA into the nbiasc diode} -930 -934 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -960 -560 0 0 {name=MNCD W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 -560 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -940 -530 0 1 {name=l19 lab=vss}
N -1020 -680 -1020 -560 {lab=nbiasc}
N -1020 -560 -980 -560 {lab=nbiasc}
N -940 -680 -880 -680 {lab=nbiasc}
C {lab_pin.sym} -880 -680 0 1 {name=l20 lab=nbiasc}
T {weak diode, sets source vds} -930 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 -560 0 0 {name=MNB W=2 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 -560 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -700 -530 0 1 {name=l23 lab=vss}
N -780 -750 -780 -560 {lab=nbias}
N -780 -560 -740 -560 {lab=nbias}
T {10 uA from
the vbpc diode} -690 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -960 0 0 {name=MPCD W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -700 -1060 -700 -990 {lab=vdd}
C {lab_pin.sym} -700 -960 0 1 {name=l21 lab=vdd}
N -740 -960 -740 -770 {lab=vbpc}
N -700 -930 -700 -590 {lab=vbpc}
T {weak diode, sets source vsd} -690 -934 0 0 0.2 0.2 {}
T {6 x 10 units, 600 uA} -60 -1090 0 0 0.2 0.2 {}
N -80 -910 770 -910 {lab=ibias}
C {lab_pin.sym} -80 -910 0 0 {name=l34 lab=ibias}
N -40 -880 1040 -880 {lab=pu1}
C {lab_pin.sym} -40 -880 0 0 {name=l35 lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} -60 -960 0 0 {name=MPS0 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -40 -1060 -40 -990 {lab=vdd}
C {lab_pin.sym} -40 -960 0 1 {name=l36 lab=vdd}
N -80 -960 -80 -910 {lab=ibias}
N -40 -930 -40 -880 {lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} 110 -960 0 0 {name=MPS1 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 130 -1060 130 -990 {lab=vdd}
C {lab_pin.sym} 130 -960 0 1 {name=l37 lab=vdd}
N 90 -960 90 -910 {lab=ibias}
N 130 -930 130 -880 {lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} 280 -960 0 0 {name=MPS2 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 300 -1060 300 -990 {lab=vdd}
C {lab_pin.sym} 300 -960 0 1 {name=l38 lab=vdd}
N 260 -960 260 -910 {lab=ibias}
N 300 -930 300 -880 {lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} 450 -960 0 0 {name=MPS3 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 470 -1060 470 -990 {lab=vdd}
C {lab_pin.sym} 470 -960 0 1 {name=l39 lab=vdd}
N 430 -960 430 -910 {lab=ibias}
N 470 -930 470 -880 {lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} 620 -960 0 0 {name=MPS4 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 640 -1060 640 -990 {lab=vdd}
C {lab_pin.sym} 640 -960 0 1 {name=l40 lab=vdd}
N 600 -960 600 -910 {lab=ibias}
N 640 -930 640 -880 {lab=pu1}
C {sky130_fd_pr/pfet_01v8.sym} 790 -960 0 0 {name=MPS5 W=66.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 810 -1060 810 -990 {lab=vdd}
C {lab_pin.sym} 810 -960 0 1 {name=l41 lab=vdd}
N 770 -960 770 -910 {lab=ibias}
N 810 -930 810 -880 {lab=pu1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -800 0 1 {name=MPC W=300 L=0.35 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -800 0 0 {name=l42 lab=vdd}
N 860 -880 860 -830 {lab=pu1}
N 900 -800 980 -800 {lab=vgc}
N 860 -770 860 -710 {lab=su}
T {regulated cascode, holds pu1 at pd1} 760 -845 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -680 0 0 {name=MPO W=60 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -680 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 -680 0 0 {name=l46 lab=upb}
N 860 -650 860 -510 {lab=out}
T {switch, small drop at 600 uA} 870 -645 0 0 0.2 0.2 {}
N 620 -740 860 -740 {lab=su}
C {lab_pin.sym} 620 -740 0 0 {name=l47 lab=su}
N 860 -560 2100 -560 {lab=out}
N 620 -620 2100 -620 {lab=dummy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -680 0 0 {name=MPY W=60 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -680 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 580 -680 0 0 {name=l44 lab=up}
N 620 -740 620 -710 {lab=su}
N 620 -650 620 -510 {lab=dummy}
T {matches MPO} 630 -645 0 0 0.2 0.2 {}
T {8 x 21.26 um, 88 %} -60 -100 0 0 0.2 0.2 {}
N -40 -290 2100 -290 {lab=dacin}
N -80 -170 2100 -170 {lab=nbias}
C {lab_pin.sym} -80 -170 0 0 {name=l55 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} -60 -220 0 0 {name=MNS0 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -220 0 1 {name=l56 lab=vss}
N -40 -290 -40 -250 {lab=dacin}
N -80 -220 -80 -170 {lab=nbias}
N -40 -190 -40 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 110 -220 0 0 {name=MNS1 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -220 0 1 {name=l57 lab=vss}
N 130 -290 130 -250 {lab=dacin}
N 90 -220 90 -170 {lab=nbias}
N 130 -190 130 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 -220 0 0 {name=MNS2 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -220 0 1 {name=l58 lab=vss}
N 300 -290 300 -250 {lab=dacin}
N 260 -220 260 -170 {lab=nbias}
N 300 -190 300 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -220 0 0 {name=MNS3 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -220 0 1 {name=l59 lab=vss}
N 470 -290 470 -250 {lab=dacin}
N 430 -220 430 -170 {lab=nbias}
N 470 -190 470 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -220 0 0 {name=MNS4 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -220 0 1 {name=l60 lab=vss}
N 640 -290 640 -250 {lab=dacin}
N 600 -220 600 -170 {lab=nbias}
N 640 -190 640 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 790 -220 0 0 {name=MNS5 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 810 -220 0 1 {name=l61 lab=vss}
N 810 -290 810 -250 {lab=dacin}
N 770 -220 770 -170 {lab=nbias}
N 810 -190 810 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -220 0 0 {name=MNS6 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -220 0 1 {name=l62 lab=vss}
N 980 -290 980 -250 {lab=dacin}
N 940 -220 940 -170 {lab=nbias}
N 980 -190 980 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -220 0 0 {name=MNS7 W=21.26 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1150 -220 0 1 {name=l63 lab=vss}
N 1150 -290 1150 -250 {lab=dacin}
N 1110 -220 1110 -170 {lab=nbias}
N 1150 -190 1150 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -360 0 0 {name=MNC W=160 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -360 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 820 -360 0 0 {name=l54 lab=nbiasc}
N 860 -330 860 -290 {lab=dacin}
T {also cascodes the trim units} 870 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -480 0 0 {name=MNO W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -480 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 820 -480 0 0 {name=l51 lab=dn}
N 860 -450 860 -390 {lab=sd}
T {switch, small drop at 600 uA} 870 -445 0 0 0.2 0.2 {}
N 620 -420 860 -420 {lab=sd}
C {lab_pin.sym} 620 -420 0 0 {name=l52 lab=sd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -480 0 0 {name=MNY W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 580 -480 0 0 {name=l49 lab=dnb}
N 620 -450 620 -420 {lab=sd}
T {matches MNO} 630 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 -960 0 0 {name=MSTP W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -300 -1060 -300 -990 {lab=vdd}
C {lab_pin.sym} -300 -960 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -340 -960 0 0 {name=l27 lab=vss}
N -300 -930 -300 -590 {lab=start}
T {weak pull-up, keeps
start-up on while dead} -290 -934 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 -560 0 0 {name=MSTN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -560 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -300 -530 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -340 -560 0 0 {name=l30 lab=nbias}
T {about 12 uA once nbias conducts} -290 -510 0 0 0.2 0.2 {}
N -400 -640 -300 -640 {lab=start}
N -400 -640 -400 -420 {lab=start}
C {lab_pin.sym} -400 -640 0 0 {name=l31 lab=start}
N -1380 -420 -400 -420 {lab=start}
C {sky130_fd_pr/nfet_01v8.sym} -560 -560 0 0 {name=MSTB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -560 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -540 -530 0 1 {name=l25 lab=vss}
N -700 -620 -540 -620 {lab=vbpc}
N -540 -620 -540 -590 {lab=vbpc}
N -580 -560 -580 -420 {lab=start}
T {pulls vbpc down
while dead} -530 -512 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -420 0 1 {name=MSTI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -420 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -1420 -390 0 1 {name=l33 lab=vss}
T {pulls coupled-up ibias down} -1431 -375 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -840 0 0 {name=MNIU W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -840 0 1 {name=l66 lab=vss}
N 1040 -880 1040 -840 {lab=pu1}
N 1040 -840 1080 -840 {lab=pu1}
N 1120 -810 1120 -780 {lab=at}
T {input, senses pu1} 1130 -814 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -840 0 0 {name=MNIR W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -840 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1880 -840 0 0 {name=l78 lab=pd1}
N 1920 -810 1920 -780 {lab=at}
T {matches MNIU, senses pd1} 1930 -814 0 0 0.2 0.2 {}
N 1120 -780 1920 -780 {lab=at}
C {lab_pin.sym} 1120 -780 0 0 {name=l79 lab=at}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -720 0 0 {name=MNIT W=6.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -720 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1500 -690 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1460 -720 0 0 {name=l82 lab=nbias}
N 1500 -780 1500 -750 {lab=at}
T {tail, 20 uA} 1600 -725 0 0 0.2 0.2 {}
N 980 -800 980 -660 {lab=vgc}
N 980 -660 1760 -660 {lab=vgc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -960 0 1 {name=MPLU W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1120 -1060 1120 -990 {lab=vdd}
C {lab_pin.sym} 1120 -960 0 0 {name=l64 lab=vdd}
N 1160 -960 1360 -960 {lab=au}
N 1120 -930 1120 -870 {lab=au}
N 1120 -900 1190 -900 {lab=au}
N 1190 -900 1190 -960 {lab=au}
C {lab_pin.sym} 1190 -900 0 1 {name=l65 lab=au}
T {load diode, lvt for 1.62 V headroom} 1109 -934 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -960 0 0 {name=MPMU W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1400 -1060 1400 -990 {lab=vdd}
C {lab_pin.sym} 1400 -960 0 1 {name=l67 lab=vdd}
N 1400 -930 1400 -870 {lab=af}
T {mirrors MPLU into the fold} 1410 -934 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -960 0 0 {name=MPLR W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 -1060 1920 -990 {lab=vdd}
C {lab_pin.sym} 1920 -960 0 1 {name=l75 lab=vdd}
N 1920 -930 1920 -870 {lab=ar}
N 1920 -900 1850 -900 {lab=ar}
N 1850 -900 1850 -960 {lab=ar}
C {lab_pin.sym} 1850 -900 0 0 {name=l76 lab=ar}
T {load diode} 1930 -934 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -960 0 1 {name=MPMR W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1640 -1060 1640 -990 {lab=vdd}
C {lab_pin.sym} 1640 -960 0 0 {name=l71 lab=vdd}
N 1680 -960 1880 -960 {lab=ar}
N 1640 -930 1640 -870 {lab=vgc}
T {raises vgc} 1670 -934 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -840 0 1 {name=MNLF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -840 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1400 -810 0 1 {name=l69 lab=vss}
N 1400 -900 1480 -900 {lab=af}
N 1480 -900 1480 -840 {lab=af}
C {lab_pin.sym} 1480 -900 0 1 {name=l70 lab=af}
N 1440 -840 1600 -840 {lab=af}
T {fold diode} 1389 -795 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -840 0 0 {name=MNMF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -840 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1640 -810 0 1 {name=l73 lab=vss}
N 1640 -900 1760 -900 {lab=vgc}
N 1760 -900 1760 -660 {lab=vgc}
C {lab_pin.sym} 1760 -900 0 1 {name=l74 lab=vgc}
T {lowers vgc} 1650 -795 0 0 0.2 0.2 {}
