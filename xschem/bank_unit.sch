v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_unit} -200 -420 0 0 0.6 0.6 {}
T {switched MIM bank unit: differential cap_cmim with an NMOS switch between the plates,
plate bias from the bit's inverse, plate clamps to vss gated by the bit} -200 -370 0 0 0.3 0.3 {}
C {iopin.sym} -200 -220 0 1 {name=p1 lab=tankp}
C {iopin.sym} 1600 -220 0 0 {name=p2 lab=tankn}
C {ipin.sym} -200 -10 0 0 {name=p3 lab=bit}
C {iopin.sym} -200 -160 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {local
inverter} 110 -110 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {local
inverter} 110 30 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off level VDD - Vth:
gate oxide under 1.65 V} 300 -210 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M5
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {bleed, fixes
the off level} 400 175 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=C1
model=cap_cmim
w=11.65u
l=11.65u
m=1
spiceprefix=X
}
T {84 fF step} 685 -140 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1400 -120 0 1 {name=C2
model=cap_cmim
w=11.65u
l=11.65u
m=1
spiceprefix=X
}
T {78 fF step} 1415 -140 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -40 3 0 {name=M1
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {on resistance: unit Q
about 40 at 2.5 GHz} 1070 -180 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 700 180 0 1 {name=R1
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {plate bias 98 kohm, far above tank Rp:
rhigh, 3 x 10 um in series as drawn} 715 120 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 700 260 0 1 {name=R2
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 2 of 3} 715 240 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 700 340 0 1 {name=R3
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 3 of 3} 715 320 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 1400 180 0 0 {name=R4
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {plate bias 98 kohm, far above tank Rp:
rhigh, 3 x 10 um in series as drawn} 1385 120 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 1400 260 0 0 {name=R5
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 2 of 3} 1385 240 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rhigh.sym} 1400 340 0 0 {name=R6
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 3 of 3} 1385 320 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 1 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1.5k: plate recovers
in 0.3 ns at enable} 880 185 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 60 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1.5k: plate recovers
in 0.3 ns at enable} 1220 185 0 1 0.22 0.22 {layer=4}
N -200 -220 700 -220 {lab=tankp}
N 700 -220 700 -150 {lab=tankp}
N 1400 -220 1600 -220 {lab=tankn}
N 1400 -220 1400 -150 {lab=tankn}
N -200 -160 420 -160 {lab=vdd}
N 20 -110 20 -160 {lab=vdd}
N 20 -80 100 -80 {lab=vdd}
N 100 -80 100 -160 {lab=vdd}
N 420 -110 420 -160 {lab=vdd}
N -200 160 500 160 {lab=vss}
N 20 90 20 160 {lab=vss}
N 20 60 100 60 {lab=vss}
N 100 60 100 160 {lab=vss}
N 420 90 420 160 {lab=vss}
N 420 60 500 60 {lab=vss}
N 500 60 500 160 {lab=vss}
N 420 -80 480 -80 {lab=vss}
C {lab_pin.sym} 480 -80 0 1 {name=l1 sig_type=std_logic lab=vss}
N -200 -10 -60 -10 {lab=bit}
N -60 -80 -60 60 {lab=bit}
N -60 -80 -20 -80 {lab=bit}
N -60 60 -20 60 {lab=bit}
N 20 -50 20 30 {lab=bitn}
N 20 -10 340 -10 {lab=bitn}
C {lab_wire.sym} 300 -10 0 0 {name=l2 sig_type=std_logic lab=bitn}
N 340 -80 340 60 {lab=bitn}
N 340 -80 380 -80 {lab=bitn}
N 340 60 380 60 {lab=bitn}
N 420 -50 420 30 {lab=platebias}
N 420 -10 560 -10 {lab=platebias}
N 560 -10 560 400 {lab=platebias}
N 560 400 1400 400 {lab=platebias}
C {lab_wire.sym} 1000 400 0 0 {name=l3 sig_type=std_logic lab=platebias}
N 700 -90 700 150 {lab=platep}
N 700 370 700 400 {lab=platebias}
N 700 -60 1020 -60 {lab=platep}
C {lab_wire.sym} 780 -60 0 0 {name=l4 sig_type=std_logic lab=platep}
N 860 30 860 -60 {lab=platep}
N 1400 -90 1400 150 {lab=platen}
N 1400 370 1400 400 {lab=platebias}
N 1080 -60 1400 -60 {lab=platen}
C {lab_wire.sym} 1380 -60 0 0 {name=l5 sig_type=std_logic lab=platen}
N 1240 30 1240 -60 {lab=platen}
N 1050 -60 1050 -110 {lab=vss}
C {lab_pin.sym} 1050 -110 1 0 {name=l6 sig_type=std_logic lab=vss}
N 900 60 1200 60 {lab=bit}
N 1050 -20 1050 60 {lab=bit}
C {lab_wire.sym} 990 60 0 0 {name=l7 sig_type=std_logic lab=bit}
N 860 90 860 120 {lab=vss}
C {lab_pin.sym} 860 120 3 0 {name=l8 sig_type=std_logic lab=vss}
N 860 60 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l9 sig_type=std_logic lab=vss}
N 1240 90 1240 120 {lab=vss}
C {lab_pin.sym} 1240 120 3 0 {name=l10 sig_type=std_logic lab=vss}
N 1240 60 1280 60 {lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 700 210 700 230 {lab=platep1}
C {lab_wire.sym} 700 220 0 1 {name=lplatep1 sig_type=std_logic lab=platep1}
N 700 290 700 310 {lab=platep2}
C {lab_wire.sym} 700 300 0 1 {name=lplatep2 sig_type=std_logic lab=platep2}
N 1400 210 1400 230 {lab=platen1}
C {lab_wire.sym} 1400 220 0 0 {name=lplaten1 sig_type=std_logic lab=platen1}
N 1400 290 1400 310 {lab=platen2}
C {lab_wire.sym} 1400 300 0 0 {name=lplaten2 sig_type=std_logic lab=platen2}
