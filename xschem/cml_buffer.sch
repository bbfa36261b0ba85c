v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} -40 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -100 -500 0 0 {name=CWP
model=cparasitic
C=5f
spiceprefix=X
}
N -100 -530 -100 -550 {lab=inp}
C {lab_pin.sym} -100 -550 3 0 {name=l1 sig_type=std_logic lab=inp}
N -100 -470 -100 -450 {lab=vss}
C {lab_pin.sym} -100 -450 1 0 {name=l2 sig_type=std_logic lab=vss}
T {tank tap route} -40 -460 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 500 -500 0 0 {name=CWN
model=cparasitic
C=5f
spiceprefix=X
}
N 500 -530 500 -550 {lab=inn}
C {lab_pin.sym} 500 -550 3 0 {name=l3 sig_type=std_logic lab=inn}
N 500 -470 500 -450 {lab=vss}
C {lab_pin.sym} 500 -450 1 0 {name=l4 sig_type=std_logic lab=vss}
T {tank tap route} 560 -460 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CCP
model=cap_cmim
w=9e-6
l=9e-6
m=1
spiceprefix=X
}
N 0 -530 0 -550 {lab=inp}
C {lab_pin.sym} 0 -550 3 0 {name=l5 sig_type=std_logic lab=inp}
N 0 -470 0 -450 {lab=gp}
C {lab_pin.sym} 0 -450 1 0 {name=l6 sig_type=std_logic lab=gp}
T {5x Cgs coupling} 60 -460 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=CCN
model=cap_cmim
w=9e-6
l=9e-6
m=1
spiceprefix=X
}
N 400 -530 400 -550 {lab=inn}
C {lab_pin.sym} 400 -550 3 0 {name=l7 sig_type=std_logic lab=inn}
N 400 -470 400 -450 {lab=gn}
C {lab_pin.sym} 400 -450 1 0 {name=l8 sig_type=std_logic lab=gn}
T {5x Cgs coupling} 460 -460 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} -100 -380 0 0 {name=CBP
model=cparasitic
C=4f
spiceprefix=X
}
N -100 -410 -100 -430 {lab=gp}
C {lab_pin.sym} -100 -430 3 0 {name=l9 sig_type=std_logic lab=gp}
N -100 -350 -100 -330 {lab=vss}
C {lab_pin.sym} -100 -330 1 0 {name=l10 sig_type=std_logic lab=vss}
T {MIM bottom plate} -40 -340 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 500 -380 0 0 {name=CBN
model=cparasitic
C=4f
spiceprefix=X
}
N 500 -410 500 -430 {lab=gn}
C {lab_pin.sym} 500 -430 3 0 {name=l11 sig_type=std_logic lab=gn}
N 500 -350 500 -330 {lab=vss}
C {lab_pin.sym} 500 -330 1 0 {name=l12 sig_type=std_logic lab=vss}
T {MIM bottom plate} 560 -340 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 100 -380 0 0 {name=RBP
w=0.5e-6
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 100 -410 100 -430 {lab=vb}
C {lab_pin.sym} 100 -430 3 0 {name=l13 sig_type=std_logic lab=vb}
N 100 -350 100 -330 {lab=gp}
C {lab_pin.sym} 100 -330 1 0 {name=l14 sig_type=std_logic lab=gp}
T {20k: 3 ns bias corner} 160 -340 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 300 -380 0 0 {name=RBN
w=0.5e-6
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 300 -410 300 -430 {lab=vb}
C {lab_pin.sym} 300 -430 3 0 {name=l15 sig_type=std_logic lab=vb}
N 300 -350 300 -330 {lab=gn}
C {lab_pin.sym} 300 -330 1 0 {name=l16 sig_type=std_logic lab=gn}
T {20k: 3 ns bias corner} 360 -340 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rsil.sym} 100 -600 0 0 {name=RLP
w=1u
l=49u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 100 -630 100 -650 {lab=vdd}
C {lab_pin.sym} 100 -650 3 0 {name=l17 sig_type=std_logic lab=vdd}
N 100 -570 100 -550 {lab=outp}
C {lab_pin.sym} 100 -550 1 0 {name=l18 sig_type=std_logic lab=outp}
T {350 ohm load} 160 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rsil.sym} 300 -600 0 0 {name=RLN
w=1u
l=49u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 300 -630 300 -650 {lab=vdd}
C {lab_pin.sym} 300 -650 3 0 {name=l19 sig_type=std_logic lab=vdd}
N 300 -570 300 -550 {lab=outn}
C {lab_pin.sym} 300 -550 1 0 {name=l20 sig_type=std_logic lab=outn}
T {350 ohm load} 360 -560 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 600 -620 0 0 {name=CLP
model=cparasitic
C=10f
spiceprefix=X
}
N 600 -650 600 -670 {lab=outp}
C {lab_pin.sym} 600 -670 3 0 {name=l21 sig_type=std_logic lab=outp}
N 600 -590 600 -570 {lab=vss}
C {lab_pin.sym} 600 -570 1 0 {name=l22 sig_type=std_logic lab=vss}
T {route to divider} 660 -580 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 700 -620 0 0 {name=CLN
model=cparasitic
C=10f
spiceprefix=X
}
N 700 -650 700 -670 {lab=outn}
C {lab_pin.sym} 700 -670 3 0 {name=l23 sig_type=std_logic lab=outn}
N 700 -590 700 -570 {lab=vss}
C {lab_pin.sym} 700 -570 1 0 {name=l24 sig_type=std_logic lab=vss}
T {route to divider} 760 -580 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -260 0 0 {name=MP
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 -290 100 -310 {lab=outn}
C {lab_pin.sym} 100 -310 3 0 {name=l25 sig_type=std_logic lab=outn}
N 60 -260 40 -260 {lab=gp}
C {lab_pin.sym} 40 -260 0 0 {name=l26 sig_type=std_logic lab=gp}
N 100 -230 100 -210 {lab=tail}
C {lab_pin.sym} 100 -210 1 0 {name=l27 sig_type=std_logic lab=tail}
N 100 -260 130 -260 {lab=vss}
C {lab_pin.sym} 130 -260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {20u: Cin under 40 fF} 150 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -260 0 0 {name=MN
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 -290 340 -310 {lab=outp}
C {lab_pin.sym} 340 -310 3 0 {name=l29 sig_type=std_logic lab=outp}
N 300 -260 280 -260 {lab=gn}
C {lab_pin.sym} 280 -260 0 0 {name=l30 sig_type=std_logic lab=gn}
N 340 -230 340 -210 {lab=tail}
C {lab_pin.sym} 340 -210 1 0 {name=l31 sig_type=std_logic lab=tail}
N 340 -260 370 -260 {lab=vss}
C {lab_pin.sym} 370 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {20u: Cin under 40 fF} 390 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MT
l=0.5u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -170 220 -190 {lab=tail}
C {lab_pin.sym} 220 -190 3 0 {name=l33 sig_type=std_logic lab=tail}
N 180 -140 160 -140 {lab=nbias}
C {lab_pin.sym} 160 -140 0 0 {name=l34 sig_type=std_logic lab=nbias}
N 220 -110 220 -90 {lab=ts}
C {lab_pin.sym} 220 -90 1 0 {name=l35 sig_type=std_logic lab=ts}
N 220 -140 250 -140 {lab=vss}
C {lab_pin.sym} 250 -140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1.2 mA, 24 units} 270 -100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=MS
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -50 220 -70 {lab=ts}
C {lab_pin.sym} 220 -70 3 0 {name=l37 sig_type=std_logic lab=ts}
N 180 -20 160 -20 {lab=en}
C {lab_pin.sym} 160 -20 0 0 {name=l38 sig_type=std_logic lab=en}
N 220 10 220 30 {lab=vss}
C {lab_pin.sym} 220 30 1 0 {name=l39 sig_type=std_logic lab=vss}
N 220 -20 250 -20 {lab=vss}
C {lab_pin.sym} 250 -20 0 1 {name=l40 sig_type=std_logic lab=vss}
T {enable, 24 unit switches} 270 20 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -140 0 0 {name=MRU
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -170 820 -190 {lab=pd}
C {lab_pin.sym} 820 -190 3 0 {name=l41 sig_type=std_logic lab=pd}
N 780 -140 760 -140 {lab=nbias}
C {lab_pin.sym} 760 -140 0 0 {name=l42 sig_type=std_logic lab=nbias}
N 820 -110 820 -90 {lab=rs}
C {lab_pin.sym} 820 -90 1 0 {name=l43 sig_type=std_logic lab=rs}
N 820 -140 850 -140 {lab=vss}
C {lab_pin.sym} 850 -140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {one unit, 50 uA} 870 -100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MRS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -50 820 -70 {lab=rs}
C {lab_pin.sym} 820 -70 3 0 {name=l45 sig_type=std_logic lab=rs}
N 780 -20 760 -20 {lab=en}
C {lab_pin.sym} 760 -20 0 0 {name=l46 sig_type=std_logic lab=en}
N 820 10 820 30 {lab=vss}
C {lab_pin.sym} 820 30 1 0 {name=l47 sig_type=std_logic lab=vss}
N 820 -20 850 -20 {lab=vss}
C {lab_pin.sym} 850 -20 0 1 {name=l48 sig_type=std_logic lab=vss}
T {unit enable switch} 870 20 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPD
l=0.3u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 -430 820 -450 {lab=vdd}
C {lab_pin.sym} 820 -450 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 780 -400 760 -400 {lab=pd}
C {lab_pin.sym} 760 -400 0 0 {name=l50 sig_type=std_logic lab=pd}
N 820 -370 820 -350 {lab=pd}
C {lab_pin.sym} 820 -350 1 0 {name=l51 sig_type=std_logic lab=pd}
N 820 -400 850 -400 {lab=vdd}
C {lab_pin.sym} 850 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {wide: low drop at 1.08 V} 870 -360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPO
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -430 1020 -450 {lab=vdd}
C {lab_pin.sym} 1020 -450 3 0 {name=l53 sig_type=std_logic lab=vdd}
N 980 -400 960 -400 {lab=pd}
C {lab_pin.sym} 960 -400 0 0 {name=l54 sig_type=std_logic lab=pd}
N 1020 -370 1020 -350 {lab=vb}
C {lab_pin.sym} 1020 -350 1 0 {name=l55 sig_type=std_logic lab=vb}
N 1020 -400 1050 -400 {lab=vdd}
C {lab_pin.sym} 1050 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {half: 25 uA replica} 1070 -360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -260 0 0 {name=MRN
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -290 1020 -310 {lab=vb}
C {lab_pin.sym} 1020 -310 3 0 {name=l57 sig_type=std_logic lab=vb}
N 980 -260 960 -260 {lab=vb}
C {lab_pin.sym} 960 -260 0 0 {name=l58 sig_type=std_logic lab=vb}
N 1020 -230 1020 -210 {lab=vr}
C {lab_pin.sym} 1020 -210 1 0 {name=l59 sig_type=std_logic lab=vr}
N 1020 -260 1050 -260 {lab=vss}
C {lab_pin.sym} 1050 -260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {pair replica, 1/24 width} 1070 -220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1020 -140 0 0 {name=RS
w=0.5e-6
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1020 -170 1020 -190 {lab=vr}
C {lab_pin.sym} 1020 -190 3 0 {name=l61 sig_type=std_logic lab=vr}
N 1020 -110 1020 -90 {lab=vss}
C {lab_pin.sym} 1020 -90 1 0 {name=l62 sig_type=std_logic lab=vss}
T {9.6k: tail Vds 0.24 V} 1080 -100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CB
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
N 1200 -330 1200 -350 {lab=vb}
C {lab_pin.sym} 1200 -350 3 0 {name=l63 sig_type=std_logic lab=vb}
N 1200 -270 1200 -250 {lab=vss}
C {lab_pin.sym} 1200 -250 1 0 {name=l64 sig_type=std_logic lab=vss}
T {0.6 pF: vb holds at 2f} 1260 -260 0 0 0.2 0.2 {layer=4}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -440 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -400 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=nbias}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=en}
