v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML latch} -40 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 200 -600 0 0 {name=RLP
w=1u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -630 200 -650 {lab=vdd}
C {lab_pin.sym} 200 -650 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 200 -570 200 -550 {lab=qp}
C {lab_pin.sym} 200 -550 1 0 {name=l2 sig_type=std_logic lab=qp}
T {700 ohm: 300 mV swing} 260 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rsil.sym} 400 -600 0 0 {name=RLN
w=1u
l=100u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -630 400 -650 {lab=vdd}
C {lab_pin.sym} 400 -650 3 0 {name=l3 sig_type=std_logic lab=vdd}
N 400 -570 400 -550 {lab=qn}
C {lab_pin.sym} 400 -550 1 0 {name=l4 sig_type=std_logic lab=qn}
T {700 ohm: 300 mV swing} 460 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 600 -600 0 0 {name=CQP
model=cparasitic
C=5f
spiceprefix=X
}
N 600 -630 600 -650 {lab=qp}
C {lab_pin.sym} 600 -650 3 0 {name=l5 sig_type=std_logic lab=qp}
N 600 -570 600 -550 {lab=vss}
C {lab_pin.sym} 600 -550 1 0 {name=l6 sig_type=std_logic lab=vss}
T {local route} 660 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 700 -600 0 0 {name=CQN
model=cparasitic
C=5f
spiceprefix=X
}
N 700 -630 700 -650 {lab=qn}
C {lab_pin.sym} 700 -650 3 0 {name=l7 sig_type=std_logic lab=qn}
N 700 -570 700 -550 {lab=vss}
C {lab_pin.sym} 700 -550 1 0 {name=l8 sig_type=std_logic lab=vss}
T {local route} 760 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MDP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -450 20 -470 {lab=qn}
C {lab_pin.sym} 20 -470 3 0 {name=l9 sig_type=std_logic lab=qn}
N -20 -420 -40 -420 {lab=dp}
C {lab_pin.sym} -40 -420 0 0 {name=l10 sig_type=std_logic lab=dp}
N 20 -390 20 -370 {lab=ns}
C {lab_pin.sym} 20 -370 1 0 {name=l11 sig_type=std_logic lab=ns}
N 20 -420 50 -420 {lab=vss}
C {lab_pin.sym} 50 -420 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sense: low Vgs for stack} 70 -380 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -420 0 0 {name=MDN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -450 220 -470 {lab=qp}
C {lab_pin.sym} 220 -470 3 0 {name=l13 sig_type=std_logic lab=qp}
N 180 -420 160 -420 {lab=dn}
C {lab_pin.sym} 160 -420 0 0 {name=l14 sig_type=std_logic lab=dn}
N 220 -390 220 -370 {lab=ns}
C {lab_pin.sym} 220 -370 1 0 {name=l15 sig_type=std_logic lab=ns}
N 220 -420 250 -420 {lab=vss}
C {lab_pin.sym} 250 -420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sense: low Vgs for stack} 270 -380 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -420 0 0 {name=MHP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 470 -450 470 -470 {lab=qn}
C {lab_pin.sym} 470 -470 3 0 {name=l17 sig_type=std_logic lab=qn}
N 430 -420 410 -420 {lab=qp}
C {lab_pin.sym} 410 -420 0 0 {name=l18 sig_type=std_logic lab=qp}
N 470 -390 470 -370 {lab=nh}
C {lab_pin.sym} 470 -370 1 0 {name=l19 sig_type=std_logic lab=nh}
N 470 -420 500 -420 {lab=vss}
C {lab_pin.sym} 500 -420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {hold: full steering} 520 -380 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -420 0 0 {name=MHN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 670 -450 670 -470 {lab=qp}
C {lab_pin.sym} 670 -470 3 0 {name=l21 sig_type=std_logic lab=qp}
N 630 -420 610 -420 {lab=qn}
C {lab_pin.sym} 610 -420 0 0 {name=l22 sig_type=std_logic lab=qn}
N 670 -390 670 -370 {lab=nh}
C {lab_pin.sym} 670 -370 1 0 {name=l23 sig_type=std_logic lab=nh}
N 670 -420 700 -420 {lab=vss}
C {lab_pin.sym} 700 -420 0 1 {name=l24 sig_type=std_logic lab=vss}
T {hold: full steering} 720 -380 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -260 0 0 {name=MCP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -290 120 -310 {lab=ns}
C {lab_pin.sym} 120 -310 3 0 {name=l25 sig_type=std_logic lab=ns}
N 80 -260 60 -260 {lab=clkp}
C {lab_pin.sym} 60 -260 0 0 {name=l26 sig_type=std_logic lab=clkp}
N 120 -230 120 -210 {lab=tail}
C {lab_pin.sym} 120 -210 1 0 {name=l27 sig_type=std_logic lab=tail}
N 120 -260 150 -260 {lab=vss}
C {lab_pin.sym} 150 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {clock: triode allowed} 170 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -260 0 0 {name=MCN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 570 -290 570 -310 {lab=nh}
C {lab_pin.sym} 570 -310 3 0 {name=l29 sig_type=std_logic lab=nh}
N 530 -260 510 -260 {lab=clkn}
C {lab_pin.sym} 510 -260 0 0 {name=l30 sig_type=std_logic lab=clkn}
N 570 -230 570 -210 {lab=tail}
C {lab_pin.sym} 570 -210 1 0 {name=l31 sig_type=std_logic lab=tail}
N 570 -260 600 -260 {lab=vss}
C {lab_pin.sym} 600 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {clock: triode allowed} 620 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -140 0 0 {name=MT
l=0.5u
w=50u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 350 -170 350 -190 {lab=tail}
C {lab_pin.sym} 350 -190 3 0 {name=l33 sig_type=std_logic lab=tail}
N 310 -140 290 -140 {lab=nbias}
C {lab_pin.sym} 290 -140 0 0 {name=l34 sig_type=std_logic lab=nbias}
N 350 -110 350 -90 {lab=ts}
C {lab_pin.sym} 350 -90 1 0 {name=l35 sig_type=std_logic lab=ts}
N 350 -140 380 -140 {lab=vss}
C {lab_pin.sym} 380 -140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.5 mA, 10 units} 400 -100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -20 0 0 {name=MS
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 350 -50 350 -70 {lab=ts}
C {lab_pin.sym} 350 -70 3 0 {name=l37 sig_type=std_logic lab=ts}
N 310 -20 290 -20 {lab=en}
C {lab_pin.sym} 290 -20 0 0 {name=l38 sig_type=std_logic lab=en}
N 350 10 350 30 {lab=vss}
C {lab_pin.sym} 350 30 1 0 {name=l39 sig_type=std_logic lab=vss}
N 350 -20 380 -20 {lab=vss}
C {lab_pin.sym} 380 -20 0 1 {name=l40 sig_type=std_logic lab=vss}
T {enable, 10 unit switches} 400 20 0 0 0.2 0.2 {layer=4}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=clkp}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=clkn}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=dp}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=dn}
C {opin.sym} -300 -360 0 0 {name=p7 lab=qp}
C {opin.sym} -300 -320 0 0 {name=p8 lab=qn}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=nbias}
C {ipin.sym} -300 -240 0 0 {name=p10 lab=en}
