v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tankp dir=inout}
L 4 -100 0 -80 0 {}
T {tankp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tankn dir=inout}
L 4 -100 20 -80 20 {}
T {tankn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tail dir=inout}
L 4 -100 40 -80 40 {}
T {tail} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
L 4 -100 60 -80 60 {}
T {vbn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
L 4 -100 80 -80 80 {}
T {vss} -75 74 0 0 0.2 0.2 {}
T {@symname} -60 110 0 0 0.25 0.25 {}
T {@name} 85 -30 0 0 0.2 0.2 {}
