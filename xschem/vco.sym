v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=band2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=band1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=band0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vn dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=ibias dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=vdd dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {band2} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {band1} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {band0} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {vp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {vn} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {ibias} 75 34 0 1 0.2 0.2 {}
L 4 -20 120 -20 140 {}
T {vdd} -26 115 3 1 0.2 0.2 {}
L 4 20 120 20 140 {}
T {vss} 14 115 3 1 0.2 0.2 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 165 0 0 0.2 0.2 {}
