v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibias dir=in}
L 4 -120 40 -100 40 {}
T {ibias} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
L 4 -120 60 -100 60 {}
T {en} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=nbias dir=out}
L 4 100 0 120 0 {}
T {nbias} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ntail dir=out}
L 4 100 20 120 20 {}
T {ntail} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vbn dir=out}
L 4 100 40 120 40 {}
T {vbn} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vgb dir=out}
L 4 100 60 120 60 {}
T {vgb} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vgh dir=out}
L 4 100 80 120 80 {}
T {vgh} 95 74 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
