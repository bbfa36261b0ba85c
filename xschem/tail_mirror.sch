v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_mirror} -160 -240 0 0 0.6 0.6 {}
T {core tail: 60 mirror units of 50 uA from nbias,
an enable switch in their source;
en never touches the mirror gate} -160 -190 0 0 0.3 0.3 {}
C {iopin.sym} 160 -100 0 0 {name=p1 lab=tail}
C {ipin.sym} -140 0 0 0 {name=p2 lab=nbias}
C {ipin.sym} -140 120 0 0 {name=p3 lab=en}
C {iopin.sym} -140 200 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {60 units of 50 uA:
factor 3 at ss_hot} 110 -20 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2
l=0.13u
w=120u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {enable switch, 60 units,
under 25 mV} 110 100 0 0 0.25 0.25 {layer=4}
N 20 -30 20 -100 {lab=tail}
N 20 -100 160 -100 {lab=tail}
N -140 0 -20 0 {lab=nbias}
N 20 30 20 90 {lab=source}
C {lab_wire.sym} 20 60 0 0 {name=l1 sig_type=std_logic lab=source}
N -140 120 -20 120 {lab=en}
N 20 150 20 200 {lab=vss}
N -140 200 90 200 {lab=vss}
N 20 0 90 0 {lab=vss}
N 20 120 90 120 {lab=vss}
N 90 0 90 200 {lab=vss}
