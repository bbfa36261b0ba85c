v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Core bias: reference diode, pair gate replica, varactor gate ladder} 0 -140 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 120 0 0 {name=p4 lab=nbias}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 200 0 0 {name=p6 lab=vgb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=ibias}
C {lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=ibias}
N -20 0 -50 0 {lab=nbias}
C {lab_pin.sym} -50 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
N 20 30 20 50 {lab=refsource}
C {lab_pin.sym} 20 50 1 0 {name=l3 sig_type=std_logic lab=refsource}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {shared mirror unit, 50 uA} 90 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 -30 440 -50 {lab=refsource}
C {lab_pin.sym} 440 -50 3 0 {name=l5 sig_type=std_logic lab=refsource}
N 400 0 370 0 {lab=vdd}
C {lab_pin.sym} 370 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 440 30 440 50 {lab=vss}
C {lab_pin.sym} 440 50 1 0 {name=l7 sig_type=std_logic lab=vss}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copies the tail switch drop} 510 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1
w=0.5u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 840 -30 840 -50 {lab=ibias}
C {lab_pin.sym} 840 -50 3 0 {name=l9 sig_type=std_logic lab=ibias}
N 840 30 840 50 {lab=nbias}
C {lab_pin.sym} 840 50 1 0 {name=l10 sig_type=std_logic lab=nbias}
T {1k only: diode restores nbias fast} 930 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C1
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
N 1260 -30 1260 -50 {lab=nbias}
C {lab_pin.sym} 1260 -50 3 0 {name=l11 sig_type=std_logic lab=nbias}
N 1260 30 1260 50 {lab=vss}
C {lab_pin.sym} 1260 50 1 0 {name=l12 sig_type=std_logic lab=vss}
T {2.4 pF against tail charge at enable} 1350 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M3
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 -30 1700 -50 {lab=pgate}
C {lab_pin.sym} 1700 -50 3 0 {name=l13 sig_type=std_logic lab=pgate}
N 1660 0 1630 0 {lab=nbias}
C {lab_pin.sym} 1630 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
N 1700 30 1700 50 {lab=source3}
C {lab_pin.sym} 1700 50 1 0 {name=l15 sig_type=std_logic lab=source3}
N 1700 0 1740 0 {lab=vss}
C {lab_pin.sym} 1740 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror unit feeding the PMOS diode} 1770 40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 230 20 210 {lab=source3}
C {lab_pin.sym} 20 210 3 0 {name=l17 sig_type=std_logic lab=source3}
N -20 260 -50 260 {lab=vdd}
C {lab_pin.sym} -50 260 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 20 290 20 310 {lab=vss}
C {lab_pin.sym} 20 310 1 0 {name=l19 sig_type=std_logic lab=vss}
N 20 260 60 260 {lab=vss}
C {lab_pin.sym} 60 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {switch copy} 90 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M5
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 290 440 310 {lab=pgate}
C {lab_pin.sym} 440 310 1 0 {name=l21 sig_type=std_logic lab=pgate}
N 400 260 370 260 {lab=pgate}
C {lab_pin.sym} 370 260 0 0 {name=l22 sig_type=std_logic lab=pgate}
N 440 230 440 210 {lab=vdd}
C {lab_pin.sym} 440 210 3 0 {name=l23 sig_type=std_logic lab=vdd}
N 440 260 480 260 {lab=vdd}
C {lab_pin.sym} 480 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS mirror diode} 510 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M6
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 290 860 310 {lab=vbn}
C {lab_pin.sym} 860 310 1 0 {name=l25 sig_type=std_logic lab=vbn}
N 820 260 790 260 {lab=pgate}
C {lab_pin.sym} 790 260 0 0 {name=l26 sig_type=std_logic lab=pgate}
N 860 230 860 210 {lab=vdd}
C {lab_pin.sym} 860 210 3 0 {name=l27 sig_type=std_logic lab=vdd}
N 860 260 900 260 {lab=vdd}
C {lab_pin.sym} 900 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {50 uA into the replica} 930 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M7
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 230 1280 210 {lab=vbn}
C {lab_pin.sym} 1280 210 3 0 {name=l29 sig_type=std_logic lab=vbn}
N 1240 260 1210 260 {lab=vbn}
C {lab_pin.sym} 1210 260 0 0 {name=l30 sig_type=std_logic lab=vbn}
N 1280 290 1280 310 {lab=replicatail}
C {lab_pin.sym} 1280 310 1 0 {name=l31 sig_type=std_logic lab=replicatail}
N 1280 260 1320 260 {lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {pair device over 22, same density} 1350 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=R2
w=0.5u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1680 230 1680 210 {lab=replicatail}
C {lab_pin.sym} 1680 210 3 0 {name=l33 sig_type=std_logic lab=replicatail}
N 1680 290 1680 310 {lab=replicasource}
C {lab_pin.sym} 1680 310 1 0 {name=l34 sig_type=std_logic lab=replicasource}
T {tail Vdsat + 100 mV at 50 uA} 1770 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 490 20 470 {lab=replicasource}
C {lab_pin.sym} 20 470 3 0 {name=l35 sig_type=std_logic lab=replicasource}
N -20 520 -50 520 {lab=vdd}
C {lab_pin.sym} -50 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 20 550 20 570 {lab=vss}
C {lab_pin.sym} 20 570 1 0 {name=l37 sig_type=std_logic lab=vss}
N 20 520 60 520 {lab=vss}
C {lab_pin.sym} 60 520 0 1 {name=l38 sig_type=std_logic lab=vss}
T {replica of the tail switch} 90 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=C2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
N 420 490 420 470 {lab=vbn}
C {lab_pin.sym} 420 470 3 0 {name=l39 sig_type=std_logic lab=vbn}
N 420 550 420 570 {lab=vss}
C {lab_pin.sym} 420 570 1 0 {name=l40 sig_type=std_logic lab=vss}
T {vbn bypass, 0.94 pF} 510 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=R3
w=0.5u
l=183u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 840 490 840 470 {lab=vdd}
C {lab_pin.sym} 840 470 3 0 {name=l41 sig_type=std_logic lab=vdd}
N 840 550 840 570 {lab=vgb}
C {lab_pin.sym} 840 570 1 0 {name=l42 sig_type=std_logic lab=vgb}
T {ladder, 10 uA} 930 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1260 520 0 0 {name=R4
w=0.5u
l=48u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1260 490 1260 470 {lab=vgb}
C {lab_pin.sym} 1260 470 3 0 {name=l43 sig_type=std_logic lab=vgb}
N 1260 550 1260 570 {lab=vss}
C {lab_pin.sym} 1260 570 1 0 {name=l44 sig_type=std_logic lab=vss}
T {ladder, 0.25 V at 1.2 V} 1350 560 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=C3
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
N 1680 490 1680 470 {lab=vgb}
C {lab_pin.sym} 1680 470 3 0 {name=l45 sig_type=std_logic lab=vgb}
N 1680 550 1680 570 {lab=vss}
C {lab_pin.sym} 1680 570 1 0 {name=l46 sig_type=std_logic lab=vss}
T {vgb bypass, 0.94 pF} 1770 560 0 0 0.25 0.25 {layer=4}
