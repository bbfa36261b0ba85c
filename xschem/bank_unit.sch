v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched MIM bank unit} 0 -140 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tankp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tankn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=bit}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=11.25u
l=11.25u
m=1
spiceprefix=X
}
N 0 -30 0 -50 {lab=tankp}
C {lab_pin.sym} 0 -50 3 0 {name=l1 sig_type=std_logic lab=tankp}
N 0 30 0 50 {lab=platep}
C {lab_pin.sym} 0 50 1 0 {name=l2 sig_type=std_logic lab=platep}
T {78 fF step} 90 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2
model=cap_cmim
w=11.25u
l=11.25u
m=1
spiceprefix=X
}
N 420 -30 420 -50 {lab=platen}
C {lab_pin.sym} 420 -50 3 0 {name=l3 sig_type=std_logic lab=platen}
N 420 30 420 50 {lab=tankn}
C {lab_pin.sym} 420 50 1 0 {name=l4 sig_type=std_logic lab=tankn}
T {78 fF step} 510 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M1
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 -30 860 -50 {lab=platep}
C {lab_pin.sym} 860 -50 3 0 {name=l5 sig_type=std_logic lab=platep}
N 820 0 790 0 {lab=bit}
C {lab_pin.sym} 790 0 0 0 {name=l6 sig_type=std_logic lab=bit}
N 860 30 860 50 {lab=platen}
C {lab_pin.sym} 860 50 1 0 {name=l7 sig_type=std_logic lab=platen}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {on resistance for Q over 50} 930 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R1
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1260 -30 1260 -50 {lab=platep}
C {lab_pin.sym} 1260 -50 3 0 {name=l9 sig_type=std_logic lab=platep}
N 1260 30 1260 50 {lab=platebias}
C {lab_pin.sym} 1260 50 1 0 {name=l10 sig_type=std_logic lab=platebias}
T {plate bias, far above tank Rp} 1350 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R2
w=0.5u
l=190u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 -30 1680 -50 {lab=platen}
C {lab_pin.sym} 1680 -50 3 0 {name=l11 sig_type=std_logic lab=platen}
N 1680 30 1680 50 {lab=platebias}
C {lab_pin.sym} 1680 50 1 0 {name=l12 sig_type=std_logic lab=platebias}
T {plate bias, far above tank Rp} 1770 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 290 20 310 {lab=bitn}
C {lab_pin.sym} 20 310 1 0 {name=l13 sig_type=std_logic lab=bitn}
N -20 260 -50 260 {lab=bit}
C {lab_pin.sym} -50 260 0 0 {name=l14 sig_type=std_logic lab=bit}
N 20 230 20 210 {lab=vdd}
C {lab_pin.sym} 20 210 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 20 260 60 260 {lab=vdd}
C {lab_pin.sym} 60 260 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {local inverter} 90 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 230 440 210 {lab=bitn}
C {lab_pin.sym} 440 210 3 0 {name=l17 sig_type=std_logic lab=bitn}
N 400 260 370 260 {lab=bit}
C {lab_pin.sym} 370 260 0 0 {name=l18 sig_type=std_logic lab=bit}
N 440 290 440 310 {lab=vss}
C {lab_pin.sym} 440 310 1 0 {name=l19 sig_type=std_logic lab=vss}
N 440 260 480 260 {lab=vss}
C {lab_pin.sym} 480 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {local inverter} 510 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 230 860 210 {lab=vdd}
C {lab_pin.sym} 860 210 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 820 260 790 260 {lab=bitn}
C {lab_pin.sym} 790 260 0 0 {name=l22 sig_type=std_logic lab=bitn}
N 860 290 860 310 {lab=platebias}
C {lab_pin.sym} 860 310 1 0 {name=l23 sig_type=std_logic lab=platebias}
N 860 260 900 260 {lab=vss}
C {lab_pin.sym} 900 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {off level VDD - Vth: gate oxide under 1.65 V} 930 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M5
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 230 1280 210 {lab=platebias}
C {lab_pin.sym} 1280 210 3 0 {name=l25 sig_type=std_logic lab=platebias}
N 1240 260 1210 260 {lab=bitn}
C {lab_pin.sym} 1210 260 0 0 {name=l26 sig_type=std_logic lab=bitn}
N 1280 290 1280 310 {lab=vss}
C {lab_pin.sym} 1280 310 1 0 {name=l27 sig_type=std_logic lab=vss}
N 1280 260 1320 260 {lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {bleed, fixes the off level} 1350 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 230 1700 210 {lab=platebias}
C {lab_pin.sym} 1700 210 3 0 {name=l29 sig_type=std_logic lab=platebias}
N 1660 260 1630 260 {lab=bit}
C {lab_pin.sym} 1630 260 0 0 {name=l30 sig_type=std_logic lab=bit}
N 1700 290 1700 310 {lab=vss}
C {lab_pin.sym} 1700 310 1 0 {name=l31 sig_type=std_logic lab=vss}
N 1700 260 1740 260 {lab=vss}
C {lab_pin.sym} 1740 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {plates to vss when on} 1770 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C3
model=cparasitic
C=4f
spiceprefix=X
}
N 0 490 0 470 {lab=platep}
C {lab_pin.sym} 0 470 3 0 {name=l33 sig_type=std_logic lab=platep}
N 0 550 0 570 {lab=vss}
C {lab_pin.sym} 0 570 1 0 {name=l34 sig_type=std_logic lab=vss}
T {plate wire} 90 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=C4
model=cparasitic
C=4f
spiceprefix=X
}
N 420 490 420 470 {lab=platen}
C {lab_pin.sym} 420 470 3 0 {name=l35 sig_type=std_logic lab=platen}
N 420 550 420 570 {lab=vss}
C {lab_pin.sym} 420 570 1 0 {name=l36 sig_type=std_logic lab=vss}
T {plate wire} 510 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 840 520 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X
}
N 840 490 840 470 {lab=tankp}
C {lab_pin.sym} 840 470 3 0 {name=l37 sig_type=std_logic lab=tankp}
N 840 550 840 570 {lab=vss}
C {lab_pin.sym} 840 570 1 0 {name=l38 sig_type=std_logic lab=vss}
T {tank route} 930 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1260 520 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X
}
N 1260 490 1260 470 {lab=tankn}
C {lab_pin.sym} 1260 470 3 0 {name=l39 sig_type=std_logic lab=tankn}
N 1260 550 1260 570 {lab=vss}
C {lab_pin.sym} 1260 570 1 0 {name=l40 sig_type=std_logic lab=vss}
T {tank route} 1350 560 0 0 0.25 0.25 {layer=4}
