v {xschem version=3.4.5 file_version=1.2}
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
B 5 -102.5 -2.5 -97.5 2.5 {name=iin dir=in}
L 4 -100 0 -80 0 {}
T {iin} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib_vco dir=out}
L 4 80 20 100 20 {}
T {ib_vco} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_cp dir=out}
L 4 80 40 100 40 {}
T {ib_cp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ib_buf dir=out}
L 4 80 60 100 60 {}
T {ib_buf} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
