v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Core tail: 44 mirror units with an enable switch} 0 -140 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tail}
C {ipin.sym} -300 40 0 0 {name=p2 lab=nbias}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=220u
ng=44
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=tail}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=tail}
N -20 0 -50 0 {lab=nbias}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
N 20 30 20 50 {lab=source}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=source}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {44 units of 50 uA; L 0.5u against DIBL} 90 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2
l=0.13u
w=88u
ng=44
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 -30 440 -50 {lab=source}
C {lab_pin.sym} 440 -50 3 0 {name=l5 sig_type=std_logic lab=source}
N 400 0 370 0 {lab=en}
C {lab_pin.sym} 370 0 0 0 {name=l6 sig_type=std_logic lab=en}
N 440 30 440 50 {lab=vss}
C {lab_pin.sym} 440 50 1 0 {name=l7 sig_type=std_logic lab=vss}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {enable switch, 44 units, under 25 mV} 510 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X
}
N 840 -30 840 -50 {lab=tail}
C {lab_pin.sym} 840 -50 3 0 {name=l9 sig_type=std_logic lab=tail}
N 840 30 840 50 {lab=vss}
C {lab_pin.sym} 840 50 1 0 {name=l10 sig_type=std_logic lab=vss}
T {tail wire load} 930 40 0 0 0.25 0.25 {layer=4}
