v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -70 145 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim4 dir=in}
L 4 -100 0 -80 0 {}
T {trim4} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim3 dir=in}
L 4 -100 20 -80 20 {}
T {trim3} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
L 4 -100 40 -80 40 {}
T {trim2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim1 dir=in}
L 4 -100 60 -80 60 {}
T {trim1} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim0 dir=in}
L 4 -100 80 -80 80 {}
T {trim0} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim_half dir=in}
L 4 -100 100 -80 100 {}
T {trim_half} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dacin dir=inout}
L 4 80 0 100 0 {}
T {dacin} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=nbias dir=in}
L 4 -100 120 -80 120 {}
T {nbias} -75 114 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
