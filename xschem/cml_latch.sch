v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch} -200 -440 0 0 0.6 0.6 {}
T {CML D-latch: the sense pair follows d while clkp is high, the cross-coupled pair holds q
while clkn is high; rsil loads, 0.5 mA mirror tail. CQP, CQN are route parasitics (cap_cpara).} -200 -390 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 520 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 160 0 0 {name=p3 lab=clkp}
C {ipin.sym} 840 160 0 1 {name=p4 lab=clkn}
C {ipin.sym} -200 0 0 0 {name=p5 lab=dp}
C {ipin.sym} 340 0 0 1 {name=p6 lab=dn}
C {opin.sym} 1000 -120 0 0 {name=p7 lab=qp}
C {opin.sym} -200 -120 0 1 {name=p8 lab=qn}
C {ipin.sym} 300 320 0 0 {name=p9 lab=nbias}
C {ipin.sym} 300 440 0 0 {name=p10 lab=en}
C {sg13g2_pr/rsil.sym} 0 -180 0 0 {name=RLN
w=1u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {700 ohm:
300 mV swing} -15 -205 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rsil.sym} 860 -180 0 1 {name=RLP
w=1u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {700 ohm:
300 mV swing} 875 -205 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} -100 -90 0 0 {name=CQN
model=cparasitic
C=5f
spiceprefix=X
}
T {local route} -115 -80 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 940 -90 0 1 {name=CQP
model=cparasitic
C=5f
spiceprefix=X
}
T {local route} 955 -80 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MDP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {sense: low Vgs
for stack} -60 40 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 1 {name=MDN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {sense: low Vgs
for stack} 300 40 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 1 {name=MHP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {hold: full
steering} 540 95 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MHN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {hold: full
steering} 880 80 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MCP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {clock: triode
allowed} 210 150 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 160 0 1 {name=MCN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {clock: triode
allowed} 620 150 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MT
l=0.5u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.5 mA, 10 units} 480 300 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MS
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {enable, 10 unit
switches} 480 430 0 0 0.22 0.22 {layer=4}
N -200 -260 860 -260 {lab=vdd}
N 0 -210 0 -260 {lab=vdd}
N 860 -210 860 -260 {lab=vdd}
N 0 -150 0 -30 {lab=qn}
N -200 -120 0 -120 {lab=qn}
N 0 -120 560 -120 {lab=qn}
N 560 -120 560 -30 {lab=qn}
N -100 -60 -100 -50 {lab=vss}
C {lab_pin.sym} -100 -50 3 0 {name=l1 sig_type=std_logic lab=vss}
N 860 -150 860 -30 {lab=qp}
N 240 -30 240 -80 {lab=qp}
N 240 -80 860 -80 {lab=qp}
N 860 -120 1000 -120 {lab=qp}
N 940 -60 940 -50 {lab=vss}
C {lab_pin.sym} 940 -50 3 0 {name=l2 sig_type=std_logic lab=vss}
N 600 0 640 0 {lab=qp}
N 640 0 780 -50 {lab=qp}
N 780 -50 860 -50 {lab=qp}
N 820 0 780 0 {lab=qn}
N 780 0 640 -50 {lab=qn}
N 640 -50 560 -50 {lab=qn}
N -200 0 -40 0 {lab=dp}
N 280 0 340 0 {lab=dn}
N 0 0 240 0 {lab=vss}
C {lab_wire.sym} 150 0 0 0 {name=l3 sig_type=std_logic lab=vss}
N 560 0 520 0 {lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N 0 30 0 60 {lab=ns}
N 240 30 240 60 {lab=ns}
N 0 60 240 60 {lab=ns}
N 120 60 120 130 {lab=ns}
C {lab_wire.sym} 120 95 0 0 {name=l6 sig_type=std_logic lab=ns}
N 560 30 560 60 {lab=nh}
N 860 30 860 60 {lab=nh}
N 560 60 860 60 {lab=nh}
N 710 60 710 130 {lab=nh}
C {lab_wire.sym} 710 95 0 1 {name=l7 sig_type=std_logic lab=nh}
N 0 160 80 160 {lab=clkp}
N 750 160 840 160 {lab=clkn}
N 120 160 160 160 {lab=vss}
C {lab_pin.sym} 160 160 0 1 {name=l8 sig_type=std_logic lab=vss}
N 710 160 670 160 {lab=vss}
C {lab_pin.sym} 670 160 0 0 {name=l9 sig_type=std_logic lab=vss}
N 120 190 120 240 {lab=tail}
N 710 190 710 240 {lab=tail}
N 120 240 710 240 {lab=tail}
N 420 240 420 290 {lab=tail}
C {lab_wire.sym} 420 265 0 0 {name=l10 sig_type=std_logic lab=tail}
N 300 320 380 320 {lab=nbias}
N 420 350 420 410 {lab=ts}
C {lab_wire.sym} 420 380 0 0 {name=l11 sig_type=std_logic lab=ts}
N 300 440 380 440 {lab=en}
N 420 470 420 520 {lab=vss}
N -200 520 460 520 {lab=vss}
N 420 320 460 320 {lab=vss}
N 420 440 460 440 {lab=vss}
N 460 320 460 520 {lab=vss}
