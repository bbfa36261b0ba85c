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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tankp dir=inout}
L 4 -100 20 -80 20 {}
T {tankp} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tankn dir=inout}
L 4 -100 40 -80 40 {}
T {tankn} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 70 0 0 0.25 0.25 {}
T {@name} 85 -30 0 0 0.2 0.2 {}
