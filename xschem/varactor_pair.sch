v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Inversion-mode PMOS varactor section, AC-coupled} 0 -140 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tankp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tankn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vtune}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vgate}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.3u
w=128u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 50 {lab=vtune}
C {lab_pin.sym} 20 50 1 0 {name=l1 sig_type=std_logic lab=vtune}
N -20 0 -50 0 {lab=gatep}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=gatep}
N 20 -30 20 -50 {lab=vtune}
C {lab_pin.sym} 20 -50 3 0 {name=l3 sig_type=std_logic lab=vtune}
N 20 0 60 0 {lab=vtune}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vtune}
T {half the span per side} 90 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2
l=0.3u
w=128u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 30 440 50 {lab=vtune}
C {lab_pin.sym} 440 50 1 0 {name=l5 sig_type=std_logic lab=vtune}
N 400 0 370 0 {lab=gaten}
C {lab_pin.sym} 370 0 0 0 {name=l6 sig_type=std_logic lab=gaten}
N 440 -30 440 -50 {lab=vtune}
C {lab_pin.sym} 440 -50 3 0 {name=l7 sig_type=std_logic lab=vtune}
N 440 0 480 0 {lab=vtune}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vtune}
T {half the span per side} 510 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1
model=cap_cmim
w=28.3u
l=28.3u
m=1
spiceprefix=X
}
N 840 -30 840 -50 {lab=tankp}
C {lab_pin.sym} 840 -50 3 0 {name=l9 sig_type=std_logic lab=tankp}
N 840 30 840 50 {lab=gatep}
C {lab_pin.sym} 840 50 1 0 {name=l10 sig_type=std_logic lab=gatep}
T {span against gate swing} 930 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C2
model=cap_cmim
w=28.3u
l=28.3u
m=1
spiceprefix=X
}
N 1260 -30 1260 -50 {lab=tankn}
C {lab_pin.sym} 1260 -50 3 0 {name=l11 sig_type=std_logic lab=tankn}
N 1260 30 1260 50 {lab=gaten}
C {lab_pin.sym} 1260 50 1 0 {name=l12 sig_type=std_logic lab=gaten}
T {span against gate swing} 1350 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R1
w=0.5u
l=5.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 -30 1680 -50 {lab=gatep}
C {lab_pin.sym} 1680 -50 3 0 {name=l13 sig_type=std_logic lab=gatep}
N 1680 30 1680 50 {lab=vgate}
C {lab_pin.sym} 1680 50 1 0 {name=l14 sig_type=std_logic lab=vgate}
T {2.9k: tau under 5 ns} 1770 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R2
w=0.5u
l=5.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 230 0 210 {lab=gaten}
C {lab_pin.sym} 0 210 3 0 {name=l15 sig_type=std_logic lab=gaten}
N 0 290 0 310 {lab=vgate}
C {lab_pin.sym} 0 310 1 0 {name=l16 sig_type=std_logic lab=vgate}
T {2.9k: tau under 5 ns} 90 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 420 260 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X
}
N 420 230 420 210 {lab=gatep}
C {lab_pin.sym} 420 210 3 0 {name=l17 sig_type=std_logic lab=gatep}
N 420 290 420 310 {lab=vss}
C {lab_pin.sym} 420 310 1 0 {name=l18 sig_type=std_logic lab=vss}
T {gate wire and MIM bottom plate} 510 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=C4
model=cparasitic
C=5f
spiceprefix=X
}
N 840 230 840 210 {lab=gaten}
C {lab_pin.sym} 840 210 3 0 {name=l19 sig_type=std_logic lab=gaten}
N 840 290 840 310 {lab=vss}
C {lab_pin.sym} 840 310 1 0 {name=l20 sig_type=std_logic lab=vss}
T {gate wire and MIM bottom plate} 930 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X
}
N 1260 230 1260 210 {lab=tankp}
C {lab_pin.sym} 1260 210 3 0 {name=l21 sig_type=std_logic lab=tankp}
N 1260 290 1260 310 {lab=vss}
C {lab_pin.sym} 1260 310 1 0 {name=l22 sig_type=std_logic lab=vss}
T {tank route} 1350 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X
}
N 1680 230 1680 210 {lab=tankn}
C {lab_pin.sym} 1680 210 3 0 {name=l23 sig_type=std_logic lab=tankn}
N 1680 290 1680 310 {lab=vss}
C {lab_pin.sym} 1680 310 1 0 {name=l24 sig_type=std_logic lab=vss}
T {tank route} 1770 300 0 0 0.25 0.25 {layer=4}
