v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buffer} -500 -420 0 0 0.6 0.6 {}
T {CML buffer: AC-coupled NMOS differential pair with rsil loads (about 350 ohm), mirror tail 1.2 mA;
a diode-connected replica biases the inputs through vb and stays up while en is low.
CWP, CWN, CBP, CBN, CLP, CLN are estimated route and plate capacitances (cap_cpara), not layout devices.} -500 -370 0 0 0.3 0.3 {}
C {iopin.sym} -500 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 920 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 0 0 0 {name=p3 lab=inp}
C {ipin.sym} 980 0 0 1 {name=p4 lab=inn}
C {opin.sym} 980 -70 0 0 {name=p5 lab=outp}
C {opin.sym} -500 -70 0 1 {name=p6 lab=outn}
C {ipin.sym} 140 200 0 0 {name=p7 lab=nbias}
C {ipin.sym} 140 320 0 0 {name=p8 lab=en}
C {sg13g2_pr/cap_cpara.sym} -420 60 0 0 {name=CWP
model=cparasitic
C=5f
spiceprefix=X
}
T {tank tap
route} -405 100 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 900 60 0 1 {name=CWN
model=cparasitic
C=5f
spiceprefix=X
}
T {tank tap
route} 885 100 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} -320 0 3 0 {name=CCP
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X
}
T {5x Cgs coupling} -350 -45 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 800 0 1 0 {name=CCN
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X
}
T {5x Cgs coupling} 830 -45 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} -220 60 0 0 {name=CBP
model=cparasitic
C=4f
spiceprefix=X
}
T {MIM bottom
plate} -205 100 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 700 60 0 1 {name=CBN
model=cparasitic
C=4f
spiceprefix=X
}
T {MIM bottom
plate} 685 100 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} -100 90 2 1 {name=RBP
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {20k: 3 ns
bias corner} -85 140 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 580 90 2 0 {name=RBN
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {20k: 3 ns
bias corner} 565 140 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rsil.sym} 460 -120 0 1 {name=RLP
w=1u
l=49u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {350 ohm load} 475 -140 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rsil.sym} 20 -120 0 0 {name=RLN
w=1u
l=49u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
T {350 ohm load} 5 -140 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 360 -40 0 1 {name=CLP
model=cparasitic
C=10f
spiceprefix=X
}
T {route to
divider} 345 -20 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 120 -40 0 0 {name=CLN
model=cparasitic
C=10f
spiceprefix=X
}
T {route to
divider} 135 -20 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MP
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20u: Cin
under 40 fF} 30 75 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 1 {name=MN
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {20u: Cin
under 40 fF} 450 75 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MT
l=0.5u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1.2 mA,
24 units} 330 190 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 320 0 0 {name=MS
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {enable, 24
unit switches} 330 310 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 720 0 1 {name=MRU
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {one unit, 50 uA} -250 730 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 840 0 1 {name=MRS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {always on: vb stays
with en low} -250 830 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 580 0 1 {name=MPD
l=0.3u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {Vdsat 0.1 V: low
drop at 1.08 V} -250 590 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=MPO
l=0.3u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half: 25 uA replica,
Vdsat 0.1 V} 210 560 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MRN
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {pair replica,
1/24 width} 210 680 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 120 810 0 0 {name=RS
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {9.6k: tail Vds 0.24 V} 135 855 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 420 700 0 0 {name=CB
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
T {3 pF: vb holds through
the enable step} 435 750 0 0 0.22 0.22 {layer=4}
T {gate bias replica: one nbias unit into a PMOS mirror, 25 uA into a 1/24 pair replica} -300 470 0 0 0.25 0.25 {}
N -500 -200 460 -200 {lab=vdd}
N 20 -150 20 -200 {lab=vdd}
N 460 -150 460 -200 {lab=vdd}
N 20 -90 20 -30 {lab=outn}
N -500 -70 20 -70 {lab=outn}
N 20 -70 120 -70 {lab=outn}
N 460 -90 460 -30 {lab=outp}
N 460 -70 980 -70 {lab=outp}
N 360 -70 460 -70 {lab=outp}
N 120 -10 120 0 {lab=vss}
N 360 -10 360 0 {lab=vss}
N 20 0 460 0 {lab=vss}
C {lab_wire.sym} 250 0 0 0 {name=l1 sig_type=std_logic lab=vss}
N -500 0 -350 0 {lab=inp}
N -420 0 -420 30 {lab=inp}
N -290 0 -20 0 {lab=gp}
C {lab_wire.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=gp}
N -220 0 -220 30 {lab=gp}
N -100 0 -100 60 {lab=gp}
N 980 0 830 0 {lab=inn}
N 900 0 900 30 {lab=inn}
N 770 0 500 0 {lab=gn}
C {lab_wire.sym} 520 0 0 1 {name=l3 sig_type=std_logic lab=gn}
N 700 0 700 30 {lab=gn}
N 580 0 580 60 {lab=gn}
N -500 160 -220 160 {lab=vss}
C {lab_pin.sym} -500 160 0 0 {name=l4 sig_type=std_logic lab=vss}
N -420 90 -420 160 {lab=vss}
N -220 90 -220 160 {lab=vss}
N 700 160 980 160 {lab=vss}
C {lab_pin.sym} 980 160 0 1 {name=l5 sig_type=std_logic lab=vss}
N 700 90 700 160 {lab=vss}
N 900 90 900 160 {lab=vss}
N -100 120 -100 420 {lab=vb}
N 580 120 580 420 {lab=vb}
N -100 420 580 420 {lab=vb}
C {lab_wire.sym} 100 420 0 0 {name=l6 sig_type=std_logic lab=vb}
N 20 30 20 60 {lab=tail}
N 460 30 460 60 {lab=tail}
N 20 60 460 60 {lab=tail}
N 240 60 240 170 {lab=tail}
C {lab_wire.sym} 240 120 0 0 {name=l7 sig_type=std_logic lab=tail}
N 140 200 200 200 {lab=nbias}
N 240 230 240 290 {lab=ts}
C {lab_wire.sym} 240 260 0 0 {name=l8 sig_type=std_logic lab=ts}
N 140 320 200 320 {lab=en}
N 240 350 240 370 {lab=vss}
C {lab_pin.sym} 240 370 3 0 {name=l9 sig_type=std_logic lab=vss}
N 240 200 280 200 {lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l10 sig_type=std_logic lab=vss}
N 240 320 280 320 {lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l11 sig_type=std_logic lab=vss}
N -420 500 160 500 {lab=vdd}
C {lab_pin.sym} -420 500 0 0 {name=l12 sig_type=std_logic lab=vdd}
N -120 550 -120 500 {lab=vdd}
N -120 580 -160 580 {lab=vdd}
N -160 580 -160 500 {lab=vdd}
N 120 550 120 500 {lab=vdd}
N 120 580 160 580 {lab=vdd}
N 160 580 160 500 {lab=vdd}
N -80 580 80 580 {lab=pd}
C {lab_wire.sym} 40 580 0 0 {name=l13 sig_type=std_logic lab=pd}
N -120 610 -120 690 {lab=pd}
N -120 630 -60 630 {lab=pd}
N -60 630 -60 580 {lab=pd}
N -80 720 -40 720 {lab=nbias}
C {lab_pin.sym} -40 720 0 1 {name=l14 sig_type=std_logic lab=nbias}
N -120 750 -120 810 {lab=rs}
C {lab_wire.sym} -120 780 0 0 {name=l15 sig_type=std_logic lab=rs}
N -80 840 -40 840 {lab=vdd}
C {lab_pin.sym} -40 840 0 1 {name=l16 sig_type=std_logic lab=vdd}
N -120 870 -120 920 {lab=vss}
N -120 720 -160 720 {lab=vss}
N -120 840 -160 840 {lab=vss}
N -160 720 -160 920 {lab=vss}
N 120 610 120 690 {lab=vb}
N 80 720 60 720 {lab=vb}
N 60 720 60 650 {lab=vb}
N 60 650 120 650 {lab=vb}
N 120 640 420 640 {lab=vb}
N 420 420 420 670 {lab=vb}
N 120 750 120 780 {lab=vr}
C {lab_wire.sym} 120 765 0 1 {name=l17 sig_type=std_logic lab=vr}
N 120 720 160 720 {lab=vss}
C {lab_pin.sym} 160 720 0 1 {name=l18 sig_type=std_logic lab=vss}
N -420 920 420 920 {lab=vss}
N 120 840 120 920 {lab=vss}
N 420 730 420 920 {lab=vss}
