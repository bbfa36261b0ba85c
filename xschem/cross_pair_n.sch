v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross_pair_n} -160 -340 0 0 0.6 0.6 {}
T {NMOS cross-coupled pair, each gate AC-coupled from the opposite tank node
and biased from vbn} -160 -290 0 0 0.3 0.3 {}
C {iopin.sym} -160 -200 0 1 {name=p1 lab=tankp}
C {iopin.sym} 760 -160 0 0 {name=p2 lab=tankn}
C {iopin.sym} 760 260 0 0 {name=p3 lab=tail}
C {ipin.sym} 220 180 0 0 {name=p4 lab=vbn}
C {iopin.sym} -160 0 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=M1
l=0.13u
w=176u
ng=88
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {gm for factor 3
at ss_hot} -110 40 0 1 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2
l=0.13u
w=176u
ng=88
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {gm for factor 3
at ss_hot} 710 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 150 -80 0 0 {name=C1
model=cap_cmim
w=23.8u
l=23.8u
m=1
spiceprefix=X
}
T {5x gate
capacitance} 135 -110 0 1 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 450 -80 0 1 {name=C2
model=cap_cmim
w=23.8u
l=23.8u
m=1
spiceprefix=X
}
T {5x gate
capacitance} 465 -110 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 150 80 0 0 {name=R1
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {4.7k: tau 5 ns,
tank load 2%} 125 60 0 1 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 450 80 0 1 {name=R2
w=0.5u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {4.7k: tau 5 ns,
tank load 2%} 475 60 0 0 0.25 0.25 {layer=4}
N -160 -200 450 -200 {lab=tankp}
N -20 -30 -20 -200 {lab=tankp}
N 450 -110 450 -200 {lab=tankp}
N 150 -160 760 -160 {lab=tankn}
N 620 -30 620 -160 {lab=tankn}
N 150 -110 150 -160 {lab=tankn}
N 20 0 150 0 {lab=gatep}
N 150 -50 150 50 {lab=gatep}
C {lab_wire.sym} 150 20 0 0 {name=l1 sig_type=std_logic lab=gatep}
N 580 0 450 0 {lab=gaten}
N 450 -50 450 50 {lab=gaten}
C {lab_wire.sym} 450 20 0 1 {name=l2 sig_type=std_logic lab=gaten}
N 150 110 150 140 {lab=vbn}
N 450 110 450 140 {lab=vbn}
N 150 140 450 140 {lab=vbn}
N 300 140 300 180 {lab=vbn}
N 220 180 300 180 {lab=vbn}
N -20 30 -20 260 {lab=tail}
N 620 30 620 260 {lab=tail}
N -20 260 760 260 {lab=tail}
N -160 0 -20 0 {lab=vss}
N 620 0 700 0 {lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l3 sig_type=std_logic lab=vss}
