v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS cross-coupled pair} 0 -140 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tankp}
C {iopin.sym} -300 80 0 0 {name=p3 lab=tankn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=88u
ng=44
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=tankp}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=tankp}
N -20 0 -50 0 {lab=tankn}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=tankn}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {gm for factor 3 at ss_hot} 90 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2
l=0.13u
w=88u
ng=44
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=tankn}
C {lab_pin.sym} 440 50 1 0 {name=l5 sig_type=std_logic lab=tankn}
N 400 0 370 0 {lab=tankp}
C {lab_pin.sym} 370 0 0 0 {name=l6 sig_type=std_logic lab=tankp}
N 440 -30 440 -50 {lab=vdd}
C {lab_pin.sym} 440 -50 3 0 {name=l7 sig_type=std_logic lab=vdd}
N 440 0 480 0 {lab=vdd}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {gm for factor 3 at ss_hot} 510 40 0 0 0.25 0.25 {layer=4}
