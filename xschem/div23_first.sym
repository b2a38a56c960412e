v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
T {@symname} -70 165 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fin dir=in}
L 4 -100 0 -80 0 {}
T {fin} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=modin dir=in}
L 4 -100 20 -80 20 {}
T {modin} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p dir=in}
L 4 -100 40 -80 40 {}
T {p} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rst dir=in}
L 4 -100 60 -80 60 {}
T {rst} -75 54 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=fout dir=out}
L 4 80 80 100 80 {}
T {fout} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=modout dir=out}
L 4 80 100 100 100 {}
T {modout} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 4 80 120 100 120 {}
T {vdd} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 80 140 100 140 {}
T {vss} 75 134 0 1 0.2 0.2 {}
