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
C {sg13g2_pr/rppd.sym} 700 180 0 1 {name=R1
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {plate bias, far above tank Rp:
19 x 10 um in series as drawn} 715 120 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 260 0 1 {name=R2
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 2 of 19} 715 240 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 340 0 1 {name=R3
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 3 of 19} 715 320 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 420 0 1 {name=R4
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 4 of 19} 715 400 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 500 0 1 {name=R5
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 5 of 19} 715 480 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 580 0 1 {name=R6
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 6 of 19} 715 560 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 660 0 1 {name=R7
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 7 of 19} 715 640 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 740 0 1 {name=R8
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 8 of 19} 715 720 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 820 0 1 {name=R9
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 9 of 19} 715 800 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 900 0 1 {name=R10
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 10 of 19} 715 880 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 980 0 1 {name=R11
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 11 of 19} 715 960 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1060 0 1 {name=R12
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 12 of 19} 715 1040 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1140 0 1 {name=R13
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 13 of 19} 715 1120 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1220 0 1 {name=R14
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 14 of 19} 715 1200 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1300 0 1 {name=R15
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 15 of 19} 715 1280 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1380 0 1 {name=R16
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 16 of 19} 715 1360 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1460 0 1 {name=R17
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 17 of 19} 715 1440 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1540 0 1 {name=R18
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 18 of 19} 715 1520 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 700 1620 0 1 {name=R19
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 19 of 19} 715 1600 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 180 0 0 {name=R20
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {plate bias, far above tank Rp:
19 x 10 um in series as drawn} 1385 120 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 260 0 0 {name=R21
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 2 of 19} 1385 240 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 340 0 0 {name=R22
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 3 of 19} 1385 320 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 420 0 0 {name=R23
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 4 of 19} 1385 400 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=R24
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 5 of 19} 1385 480 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 580 0 0 {name=R25
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 6 of 19} 1385 560 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 660 0 0 {name=R26
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 7 of 19} 1385 640 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 740 0 0 {name=R27
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 8 of 19} 1385 720 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 820 0 0 {name=R28
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 9 of 19} 1385 800 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=R29
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 10 of 19} 1385 880 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 980 0 0 {name=R30
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 11 of 19} 1385 960 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1060 0 0 {name=R31
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 12 of 19} 1385 1040 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1140 0 0 {name=R32
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 13 of 19} 1385 1120 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1220 0 0 {name=R33
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 14 of 19} 1385 1200 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1300 0 0 {name=R34
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 15 of 19} 1385 1280 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1380 0 0 {name=R35
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 16 of 19} 1385 1360 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1460 0 0 {name=R36
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 17 of 19} 1385 1440 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1540 0 0 {name=R37
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 18 of 19} 1385 1520 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1400 1620 0 0 {name=R38
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {segment 19 of 19} 1385 1600 0 1 0.22 0.22 {layer=4}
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
N 560 -10 560 1680 {lab=platebias}
N 560 1680 1400 1680 {lab=platebias}
C {lab_wire.sym} 1000 1680 0 0 {name=l3 sig_type=std_logic lab=platebias}
N 700 -90 700 150 {lab=platep}
N 700 1650 700 1680 {lab=platebias}
N 700 -60 1020 -60 {lab=platep}
C {lab_wire.sym} 780 -60 0 0 {name=l4 sig_type=std_logic lab=platep}
N 860 30 860 -60 {lab=platep}
N 1400 -90 1400 150 {lab=platen}
N 1400 1650 1400 1680 {lab=platebias}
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
N 700 370 700 390 {lab=platep3}
C {lab_wire.sym} 700 380 0 1 {name=lplatep3 sig_type=std_logic lab=platep3}
N 700 450 700 470 {lab=platep4}
C {lab_wire.sym} 700 460 0 1 {name=lplatep4 sig_type=std_logic lab=platep4}
N 700 530 700 550 {lab=platep5}
C {lab_wire.sym} 700 540 0 1 {name=lplatep5 sig_type=std_logic lab=platep5}
N 700 610 700 630 {lab=platep6}
C {lab_wire.sym} 700 620 0 1 {name=lplatep6 sig_type=std_logic lab=platep6}
N 700 690 700 710 {lab=platep7}
C {lab_wire.sym} 700 700 0 1 {name=lplatep7 sig_type=std_logic lab=platep7}
N 700 770 700 790 {lab=platep8}
C {lab_wire.sym} 700 780 0 1 {name=lplatep8 sig_type=std_logic lab=platep8}
N 700 850 700 870 {lab=platep9}
C {lab_wire.sym} 700 860 0 1 {name=lplatep9 sig_type=std_logic lab=platep9}
N 700 930 700 950 {lab=platep10}
C {lab_wire.sym} 700 940 0 1 {name=lplatep10 sig_type=std_logic lab=platep10}
N 700 1010 700 1030 {lab=platep11}
C {lab_wire.sym} 700 1020 0 1 {name=lplatep11 sig_type=std_logic lab=platep11}
N 700 1090 700 1110 {lab=platep12}
C {lab_wire.sym} 700 1100 0 1 {name=lplatep12 sig_type=std_logic lab=platep12}
N 700 1170 700 1190 {lab=platep13}
C {lab_wire.sym} 700 1180 0 1 {name=lplatep13 sig_type=std_logic lab=platep13}
N 700 1250 700 1270 {lab=platep14}
C {lab_wire.sym} 700 1260 0 1 {name=lplatep14 sig_type=std_logic lab=platep14}
N 700 1330 700 1350 {lab=platep15}
C {lab_wire.sym} 700 1340 0 1 {name=lplatep15 sig_type=std_logic lab=platep15}
N 700 1410 700 1430 {lab=platep16}
C {lab_wire.sym} 700 1420 0 1 {name=lplatep16 sig_type=std_logic lab=platep16}
N 700 1490 700 1510 {lab=platep17}
C {lab_wire.sym} 700 1500 0 1 {name=lplatep17 sig_type=std_logic lab=platep17}
N 700 1570 700 1590 {lab=platep18}
C {lab_wire.sym} 700 1580 0 1 {name=lplatep18 sig_type=std_logic lab=platep18}
N 1400 210 1400 230 {lab=platen1}
C {lab_wire.sym} 1400 220 0 0 {name=lplaten1 sig_type=std_logic lab=platen1}
N 1400 290 1400 310 {lab=platen2}
C {lab_wire.sym} 1400 300 0 0 {name=lplaten2 sig_type=std_logic lab=platen2}
N 1400 370 1400 390 {lab=platen3}
C {lab_wire.sym} 1400 380 0 0 {name=lplaten3 sig_type=std_logic lab=platen3}
N 1400 450 1400 470 {lab=platen4}
C {lab_wire.sym} 1400 460 0 0 {name=lplaten4 sig_type=std_logic lab=platen4}
N 1400 530 1400 550 {lab=platen5}
C {lab_wire.sym} 1400 540 0 0 {name=lplaten5 sig_type=std_logic lab=platen5}
N 1400 610 1400 630 {lab=platen6}
C {lab_wire.sym} 1400 620 0 0 {name=lplaten6 sig_type=std_logic lab=platen6}
N 1400 690 1400 710 {lab=platen7}
C {lab_wire.sym} 1400 700 0 0 {name=lplaten7 sig_type=std_logic lab=platen7}
N 1400 770 1400 790 {lab=platen8}
C {lab_wire.sym} 1400 780 0 0 {name=lplaten8 sig_type=std_logic lab=platen8}
N 1400 850 1400 870 {lab=platen9}
C {lab_wire.sym} 1400 860 0 0 {name=lplaten9 sig_type=std_logic lab=platen9}
N 1400 930 1400 950 {lab=platen10}
C {lab_wire.sym} 1400 940 0 0 {name=lplaten10 sig_type=std_logic lab=platen10}
N 1400 1010 1400 1030 {lab=platen11}
C {lab_wire.sym} 1400 1020 0 0 {name=lplaten11 sig_type=std_logic lab=platen11}
N 1400 1090 1400 1110 {lab=platen12}
C {lab_wire.sym} 1400 1100 0 0 {name=lplaten12 sig_type=std_logic lab=platen12}
N 1400 1170 1400 1190 {lab=platen13}
C {lab_wire.sym} 1400 1180 0 0 {name=lplaten13 sig_type=std_logic lab=platen13}
N 1400 1250 1400 1270 {lab=platen14}
C {lab_wire.sym} 1400 1260 0 0 {name=lplaten14 sig_type=std_logic lab=platen14}
N 1400 1330 1400 1350 {lab=platen15}
C {lab_wire.sym} 1400 1340 0 0 {name=lplaten15 sig_type=std_logic lab=platen15}
N 1400 1410 1400 1430 {lab=platen16}
C {lab_wire.sym} 1400 1420 0 0 {name=lplaten16 sig_type=std_logic lab=platen16}
N 1400 1490 1400 1510 {lab=platen17}
C {lab_wire.sym} 1400 1500 0 0 {name=lplaten17 sig_type=std_logic lab=platen17}
N 1400 1570 1400 1590 {lab=platen18}
C {lab_wire.sym} 1400 1580 0 0 {name=lplaten18 sig_type=std_logic lab=platen18}
