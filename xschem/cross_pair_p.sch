v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross_pair_p} -160 -240 0 0 0.6 0.6 {}
T {PMOS cross-coupled pair, gates straight to the opposite tank node} -160 -190 0 0 0.3 0.3 {}
C {iopin.sym} -160 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 100 0 1 {name=p2 lab=tankp}
C {iopin.sym} 560 100 0 0 {name=p3 lab=tankn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=M1
l=0.13u
w=176u
ng=88
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {gm for factor 3
at ss_hot} -110 20 0 1 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=176u
ng=88
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {gm for factor 3
at ss_hot} 510 20 0 0 0.25 0.25 {layer=4}
N -160 -100 500 -100 {lab=vdd}
N -20 -30 -20 -100 {lab=vdd}
N 420 -30 420 -100 {lab=vdd}
N -20 0 -100 0 {lab=vdd}
N -100 0 -100 -100 {lab=vdd}
N 420 0 500 0 {lab=vdd}
N 500 0 500 -100 {lab=vdd}
N -20 30 -20 100 {lab=tankp}
N -160 100 120 100 {lab=tankp}
N 420 30 420 100 {lab=tankn}
N 280 100 560 100 {lab=tankn}
N 20 0 100 0 {lab=tankn}
N 100 0 280 100 {lab=tankn}
N 380 0 300 0 {lab=tankp}
N 300 0 120 100 {lab=tankp}
