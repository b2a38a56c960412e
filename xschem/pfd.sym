v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
T {@symname} -70 125 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=refi dir=in}
L 4 -100 0 -80 0 {}
T {refi} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=in}
L 4 -100 20 -80 20 {}
T {fb} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cal dir=in}
L 4 -100 40 -80 40 {}
T {cal} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pump_en dir=in}
L 4 -100 60 -80 60 {}
T {pump_en} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pfd_clr dir=in}
L 4 -100 80 -80 80 {}
T {pfd_clr} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out}
L 4 80 0 100 0 {}
T {up} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=upb dir=out}
L 4 80 20 100 20 {}
T {upb} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=out}
L 4 80 40 100 40 {}
T {dn} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=out}
L 4 80 60 100 60 {}
T {dnb} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
