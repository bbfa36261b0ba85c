v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_bias} -300 -640 0 0 0.6 0.6 {}
T {core bias: the nbias reference diode from ibias with its bypass, the vbn replica for the NMOS pair's gates,
the vgb follower (about 0.14 V) for the first varactor section's gates and the vgh follower (about 0.44 V)
for the second section's. The switch copies' gates sit at vdd,
so every bias stays up while en is low. The reference chain's noise is low-passed (14 kHz) at the gates that
drive the core's bias nodes: M6's gate for the vbn replica, M11's and M16's for the followers, so that vbn, vgb
and vgh stay low-impedance nodes that return the varactors' and pair gates' charge within nanoseconds. The tail
mirror's gate ntail is nbias through 5.9 Mohm and 10.9 pF, bypassed by SFT while en is low and for about 40 ns
after it rises; DT gives back the charge that the tail's gate takes at enable, and the kick MIMs KB, KG, KH
give vbn, vgb and vgh the charge that the pair's and varactors' gates take. en switches no mirror gate.} -300 -590 0 0 0.3 0.3 {}
C {iopin.sym} -300 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 180 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1800 750 0 0 {name=p7 lab=en}
C {opin.sym} 300 -60 0 0 {name=p4 lab=nbias}
C {opin.sym} 450 1000 0 0 {name=p8 lab=ntail}
C {opin.sym} 760 -260 0 0 {name=p5 lab=vbn}
C {opin.sym} 2100 -130 0 0 {name=p6 lab=vgb}
C {opin.sym} 3200 -130 0 0 {name=p9 lab=vgh}
T {reference: 50 uA unit under a replica of the pair} -300 240 0 0 0.25 0.25 {}
T {vbn: 200 uA through a pair replica} 440 240 0 0 0.25 0.25 {}
T {PMOS mirror} 900 240 0 0 0.25 0.25 {}
T {vgb: follower from a matched diode} 1380 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 1 {name=MC
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {holds the unit at
the tail's Vds} -140 -220 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 1 {name=M1
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {shared mirror
unit, 50 uA} -140 -80 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 1 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {copies the tail
switch drop} -140 60 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 120 -180 0 0 {name=R1
w=0.5u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {1k only: diode
restores nbias fast} 140 -130 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C1
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
T {2.4 pF against tail
charge at enable} 235 40 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 1 {name=M6
l=0.5u
w=320u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {200 uA into the replica,
Vdsat 0.1 V} 660 -410 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 1 {name=M7
l=0.13u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {pair device over 7.3,
same density} 510 -250 0 1 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R2
w=2u
l=11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {tail Vdsat + 100 mV at 200 uA;
vbn settles in 5 ns} 615 -15 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 80 0 1 {name=M8
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {replica of the
tail switch} 640 110 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 740 -190 0 0 {name=C2
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
T {3 pF: vbn holds
through the enable step} 760 -330 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=M5
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {PMOS mirror diode,
Vdsat 0.1 V} 1110 -410 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=M3
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {mirror unit feeding
the PMOS diode} 1110 -80 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch copy} 1110 70 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=M9
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {50 uA into the
vgb reference} 1510 -410 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M10
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches M11's Vgs} 1510 -210 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 1420 -60 0 0 {name=R3
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {sets vgb near 0.14 V at 50 uA:
section 0's gates stay below
its well on vtune} 1435 -15 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M11
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {follower: 1 kohm against
varactor pumping} 1870 -270 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 0 {name=M12
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {follower bias,
50 uA} 1910 -50 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch copy} 1910 70 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2100 -40 0 0 {name=C3
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
T {3 pF: vgb holds
through the enable step} 2115 5 0 0 0.22 0.22 {layer=4}
N -300 -420 1820 -420 {lab=vdd}
N -300 180 2100 180 {lab=vss}
N -300 -260 120 -260 {lab=ibias}
N -20 -260 -20 -230 {lab=ibias}
N 120 -260 120 -210 {lab=ibias}
N 20 -200 60 -200 {lab=vbnsrc}
N -20 -170 -20 -90 {lab=refdrain}
C {lab_wire.sym} -20 -130 0 0 {name=l2 sig_type=std_logic lab=refdrain}
N -20 -30 -20 50 {lab=refsource}
C {lab_wire.sym} -20 10 0 0 {name=l3 sig_type=std_logic lab=refsource}
N -20 110 -20 180 {lab=vss}
N -20 -200 -120 -200 {lab=vss}
N -20 -60 -120 -60 {lab=vss}
N -20 80 -120 80 {lab=vss}
N -120 -200 -120 180 {lab=vss}
N 20 80 60 80 {lab=vdd}
C {lab_pin.sym} 60 80 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 120 -150 120 -60 {lab=nbias}
N 20 -60 300 -60 {lab=nbias}
N 220 -60 220 -30 {lab=nbias}
N 220 30 220 180 {lab=vss}
N 600 -370 600 -420 {lab=vdd}
N 600 -340 520 -340 {lab=vdd}
N 520 -340 520 -420 {lab=vdd}
N 740 -340 980 -340 {lab=pgate}
N 640 -340 700 -340 {lab=pgate6}
N 700 -340 700 1000 {lab=pgate6}
N 700 1000 820 1000 {lab=pgate6}
C {lab_wire.sym} 700 300 0 0 {name=l501 sig_type=std_logic lab=pgate6}
N 600 -310 600 -230 {lab=vbnsrc}
N 640 -200 660 -200 {lab=vbnsrc}
N 660 -200 660 -260 {lab=vbnsrc}
N 600 -260 760 -260 {lab=vbn}
N 740 -260 740 -220 {lab=vbnsrc}
N 740 -160 740 -130 {lab=vss}
C {lab_pin.sym} 740 -130 3 0 {name=l5 sig_type=std_logic lab=vss}
N 600 -170 600 -90 {lab=replicatail}
C {lab_wire.sym} 600 -130 0 0 {name=l6 sig_type=std_logic lab=replicatail}
N 600 -30 600 50 {lab=replicasource}
C {lab_wire.sym} 600 10 0 0 {name=l7 sig_type=std_logic lab=replicasource}
N 600 110 600 180 {lab=vss}
N 600 -200 520 -200 {lab=vss}
N 600 80 520 80 {lab=vss}
N 520 -200 520 180 {lab=vss}
N 640 80 680 80 {lab=vdd}
C {lab_pin.sym} 680 80 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 1020 -370 1020 -420 {lab=vdd}
N 1020 -340 1100 -340 {lab=vdd}
N 1100 -340 1100 -420 {lab=vdd}
N 1020 -310 1020 -90 {lab=pgate}
N 960 -290 1020 -290 {lab=pgate}
N 960 -290 960 -340 {lab=pgate}
N 1020 -290 1340 -290 {lab=pgate}
C {lab_wire.sym} 1200 -290 0 0 {name=l9 sig_type=std_logic lab=pgate}
N 980 -60 940 -60 {lab=nbias}
C {lab_pin.sym} 940 -60 0 0 {name=l10 sig_type=std_logic lab=nbias}
N 1020 -30 1020 50 {lab=source3}
C {lab_wire.sym} 1020 10 0 0 {name=l11 sig_type=std_logic lab=source3}
N 980 80 940 80 {lab=vdd}
C {lab_pin.sym} 940 80 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 1020 110 1020 180 {lab=vss}
N 1020 -60 1100 -60 {lab=vss}
N 1020 80 1100 80 {lab=vss}
N 1100 -60 1100 180 {lab=vss}
N 1420 -370 1420 -420 {lab=vdd}
N 1420 -340 1500 -340 {lab=vdd}
N 1500 -340 1500 -420 {lab=vdd}
N 1340 -290 1340 -340 {lab=pgate}
N 1340 -340 1380 -340 {lab=pgate}
N 1420 -310 1420 -230 {lab=vgbref}
N 1380 -200 1360 -200 {lab=vgbref}
N 1360 -200 1360 -260 {lab=vgbref}
N 1360 -260 1420 -260 {lab=vgbref}
N 1420 -260 1740 -260 {lab=vgbref}
C {lab_wire.sym} 1600 -260 0 0 {name=l13 sig_type=std_logic lab=vgbref}
N 1740 -260 2200 -260 {lab=vgbref}
N 1760 -200 1780 -200 {lab=vgbg}
N 1760 -200 1760 1000 {lab=vgbg}
N 1760 1000 2200 1000 {lab=vgbg}
C {lab_wire.sym} 1760 300 0 0 {name=l502 sig_type=std_logic lab=vgbg}
N 1420 -200 1460 -200 {lab=vss}
C {lab_pin.sym} 1460 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
N 1420 -170 1420 -90 {lab=vgbsource}
C {lab_wire.sym} 1420 -130 0 0 {name=l15 sig_type=std_logic lab=vgbsource}
N 1420 -30 1420 180 {lab=vss}
N 1820 -230 1820 -420 {lab=vdd}
N 1820 -200 1860 -200 {lab=vss}
C {lab_pin.sym} 1860 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1820 -170 1820 -90 {lab=vgb}
N 1820 -130 2100 -130 {lab=vgb}
N 2100 -130 2100 -70 {lab=vgb}
N 2100 -10 2100 180 {lab=vss}
N 1780 -60 1740 -60 {lab=nbias}
C {lab_pin.sym} 1740 -60 0 0 {name=l17 sig_type=std_logic lab=nbias}
N 1820 -30 1820 50 {lab=source12}
C {lab_wire.sym} 1820 10 0 0 {name=l18 sig_type=std_logic lab=source12}
N 1780 80 1740 80 {lab=vdd}
C {lab_pin.sym} 1740 80 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1820 110 1820 180 {lab=vss}
N 1820 -60 1900 -60 {lab=vss}
N 1820 80 1900 80 {lab=vss}
N 1900 -60 1900 180 {lab=vss}
N 60 -200 60 -380 {lab=}
N 60 -380 760 -380 {lab=vbn}
N 760 -380 760 -260 {lab=vbn}
C {lab_wire.sym} 400 -380 0 0 {name=l303 sig_type=std_logic lab=vbn}
C {sg13g2_pr/rhigh.sym} 300 900 0 0 {name=RFT
w=0.5u
l=2000u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {5.9 Mohm: its noise above the pole, i_n/(wC), under 0.7 nV/rtHz at 1 MHz} 320 910 0 0 0.22 0.22 {layer=4}
N 300 870 300 800 {lab=}
C {lab_pin.sym} 300 800 0 0 {name=l307 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=SFT
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {bypass while en is low and for 40 ns after it rises; 5 um: 1.6 mV of charge on ntail as it opens, 20 um left 2.4} 260 920 0 0 0.22 0.22 {layer=4}
N 220 870 300 870 {lab=}
N 220 930 300 930 {lab=}
N 220 900 240 900 {lab=}
C {lab_pin.sym} 240 900 0 1 {name=l313 sig_type=std_logic lab=vss}
N 180 900 180 460 {lab=}
N 300 930 300 1000 {lab=}
N 300 1000 450 1000 {lab=}
C {sg13g2_pr/cap_cmim.sym} 300 1030 0 0 {name=CFT
model=cap_cmim
w=30u
l=30u
m=8
spiceprefix=X
}
T {10.9 pF: pole 2.5 kHz} 320 1040 0 0 0.22 0.22 {layer=4}
N 300 1060 300 1090 {lab=}
C {lab_pin.sym} 300 1090 0 1 {name=l321 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1150 0 0 {name=DT
l=0.5u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {dummy tail gate: its channel goes as en rises and gives ntail the charge that the tail takes} 460 1170 0 0 0.22 0.22 {layer=4}
N 380 1150 380 1000 {lab=}
N 420 1120 460 1120 {lab=}
N 460 1120 460 1300 {lab=}
N 420 1180 460 1180 {lab=}
N 420 1150 440 1150 {lab=}
C {lab_pin.sym} 440 1150 0 1 {name=l329 sig_type=std_logic lab=vss}
N 820 -340 820 870 {lab=pgate}
C {sg13g2_pr/rhigh.sym} 820 900 0 0 {name=RFB
w=0.5u
l=700u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {2.1 Mohm into M6's gate: pole 14 kHz on 5.4 pF} 840 910 0 0 0.22 0.22 {layer=4}
N 820 930 820 1000 {lab=}
N 820 1000 970 1000 {lab=pgate6}
N 940 1000 940 1150 {lab=pgate6}
C {sg13g2_pr/cap_cmim.sym} 940 1180 0 0 {name=CFB
model=cap_cmim
w=30u
l=30u
m=4
spiceprefix=X
}
T {5.4 pF to vdd holds M6's gate} 960 1190 0 0 0.22 0.22 {layer=4}
N 940 1210 940 1240 {lab=}
C {lab_pin.sym} 940 1240 0 1 {name=l354 sig_type=std_logic lab=vdd}
N 2200 -260 2200 870 {lab=vgbref}
C {sg13g2_pr/rhigh.sym} 2200 900 0 0 {name=RFG
w=0.5u
l=700u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {2.1 Mohm into M11's gate: pole 14 kHz on 5.4 pF} 2220 910 0 0 0.22 0.22 {layer=4}
N 2200 930 2200 1000 {lab=}
N 2200 1000 2350 1000 {lab=vgbg}
N 2320 1000 2320 1150 {lab=vgbg}
C {sg13g2_pr/cap_cmim.sym} 2320 1180 0 0 {name=CFG
model=cap_cmim
w=30u
l=30u
m=4
spiceprefix=X
}
T {5.4 pF holds M11's gate} 2340 1190 0 0 0.22 0.22 {layer=4}
N 2320 1210 2320 1240 {lab=}
C {lab_pin.sym} 2320 1240 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 700 0 0 {name=I1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {en inverted} -1640 640 0 0 0.22 0.22 {layer=4}
T {1 um: en's inverter pulls enb down} -1640 830 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 800 0 0 {name=I1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1680 730 -1680 770 {lab=}
N -1720 700 -1720 800 {lab=}
C {lab_pin.sym} -1680 670 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1680 830 0 1 {name=l403 sig_type=std_logic lab=vss}
N -1680 700 -1660 700 {lab=}
C {lab_pin.sym} -1660 700 0 1 {name=l405 sig_type=std_logic lab=vdd}
N -1680 800 -1660 800 {lab=}
C {lab_pin.sym} -1660 800 0 1 {name=l407 sig_type=std_logic lab=vss}
N -1760 750 -1720 750 {lab=}
C {lab_pin.sym} -1760 750 0 0 {name=l409 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 850 0 0 {name=I4P
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {enf: en again, 8 um against DT's channel and the kick MIMs} -1440 790 0 0 0.22 0.22 {layer=4}
T {4 um: pulls enf down as en falls} -1440 980 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 950 0 0 {name=I4N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1480 880 -1480 920 {lab=}
N -1520 850 -1520 950 {lab=}
C {lab_pin.sym} -1480 820 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1480 980 0 1 {name=l416 sig_type=std_logic lab=vss}
N -1480 850 -1460 850 {lab=}
C {lab_pin.sym} -1460 850 0 1 {name=l418 sig_type=std_logic lab=vdd}
N -1480 950 -1460 950 {lab=}
C {lab_pin.sym} -1460 950 0 1 {name=l420 sig_type=std_logic lab=vss}
N -1680 750 -1400 750 {lab=}
C {lab_wire.sym} -1450 750 0 0 {name=l422 sig_type=std_logic lab=enb}
N -1520 900 -1520 750 {lab=}
N -1480 900 -1430 900 {lab=}
N -1430 900 -1430 1300 {lab=}
N -1430 1300 3100 1300 {lab=enf}
C {lab_wire.sym} -1000 1300 0 0 {name=l427 sig_type=std_logic lab=enf}
C {sg13g2_pr/rhigh.sym} -1400 800 0 0 {name=RD
w=0.5u
l=68u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {200 kohm on CD: about 40 ns at tt} -1380 810 0 0 0.22 0.22 {layer=4}
N -1400 750 -1400 770 {lab=}
C {sg13g2_pr/cap_cmim.sym} -1300 900 0 0 {name=CD
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
T {300 fF: with RD, the window's length} -1280 910 0 0 0.22 0.22 {layer=4}
N -1400 830 -1400 860 {lab=}
N -1400 860 -1300 860 {lab=}
N -1300 860 -1300 870 {lab=}
C {lab_wire.sym} -1350 860 0 0 {name=l436 sig_type=std_logic lab=endly}
N -1300 930 -1300 960 {lab=}
C {lab_pin.sym} -1300 960 0 1 {name=l438 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 800 0 0 {name=I2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {end: en delayed} -1090 740 0 0 0.22 0.22 {layer=4}
T {1 um: end's pull-down} -1090 930 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 900 0 0 {name=I2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -1130 830 -1130 870 {lab=}
N -1170 800 -1170 900 {lab=}
C {lab_pin.sym} -1130 770 0 1 {name=l444 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1130 930 0 1 {name=l445 sig_type=std_logic lab=vss}
N -1130 800 -1110 800 {lab=}
C {lab_pin.sym} -1110 800 0 1 {name=l447 sig_type=std_logic lab=vdd}
N -1130 900 -1110 900 {lab=}
C {lab_pin.sym} -1110 900 0 1 {name=l449 sig_type=std_logic lab=vss}
N -1300 860 -1300 850 {lab=}
N -1300 850 -1170 850 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 250 0 0 {name=I3P
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {byp: closes SFT} -890 190 0 0 0.22 0.22 {layer=4}
T {4 um: pulls byp down, opening SFT} -890 380 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 350 0 0 {name=I3N
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -930 280 -930 320 {lab=}
N -970 250 -970 350 {lab=}
C {lab_pin.sym} -930 220 0 1 {name=l457 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -930 380 0 1 {name=l458 sig_type=std_logic lab=vss}
N -930 250 -910 250 {lab=}
C {lab_pin.sym} -910 250 0 1 {name=l460 sig_type=std_logic lab=vdd}
N -930 350 -910 350 {lab=}
C {lab_pin.sym} -910 350 0 1 {name=l462 sig_type=std_logic lab=vss}
N -1130 850 -1100 850 {lab=}
N -1100 850 -1100 500 {lab=}
N -1100 500 -970 500 {lab=}
C {lab_wire.sym} -1000 500 0 0 {name=l466 sig_type=std_logic lab=end}
N -970 300 -970 500 {lab=}
N -930 300 -880 300 {lab=}
N -880 300 -880 460 {lab=}
N -880 460 180 460 {lab=}
C {lab_wire.sym} -800 460 0 0 {name=l471 sig_type=std_logic lab=byp}
T {enable window: SFT bypasses ntail's filter while en is low and until end rises} -1700 350 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -340 0 0 {name=M14
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {50 uA into the
vgh reference} 2610 -410 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=M15
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {matches M16's Vgs} 2610 -210 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/rppd.sym} 2520 -60 0 0 {name=R4
w=0.5u
l=14u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {sets vgh near 0.44 V at 50 uA:
section 1's gates stay within 1.65 V
of their wells on vdd with Vtune at 0} 2535 -15 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=M16
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {follower: 1 kohm against
varactor pumping} 2970 -270 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -60 0 0 {name=M17
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {follower bias,
50 uA} 3010 -50 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 80 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch copy} 3010 70 0 0 0.22 0.22 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 3200 -40 0 0 {name=C4
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
T {3 pF: vgh holds
through the enable step} 3215 5 0 0 0.22 0.22 {layer=4}
N 2520 -370 2520 -420 {lab=vdd}
N 2520 -340 2600 -340 {lab=vdd}
N 2600 -340 2600 -420 {lab=vdd}
N 2440 -290 2440 -340 {lab=pgate}
N 2440 -340 2480 -340 {lab=pgate}
N 2520 -310 2520 -230 {lab=vghref}
N 2480 -200 2460 -200 {lab=vghref}
N 2460 -200 2460 -260 {lab=vghref}
N 2460 -260 2520 -260 {lab=vghref}
N 2520 -260 3300 -260 {lab=vghref}
C {lab_wire.sym} 2700 -260 0 0 {name=l20 sig_type=std_logic lab=vghref}
N 2840 -260 2840 -200 {lab=vghref}
N 2860 -200 2880 -200 {lab=vghg}
N 2860 -200 2860 1000 {lab=vghg}
N 2860 1000 3300 1000 {lab=vghg}
C {lab_wire.sym} 2860 300 0 0 {name=l503 sig_type=std_logic lab=vghg}
N 2520 -200 2560 -200 {lab=vss}
C {lab_pin.sym} 2560 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
N 2520 -170 2520 -90 {lab=vghsource}
C {lab_wire.sym} 2520 -130 0 0 {name=l22 sig_type=std_logic lab=vghsource}
N 2520 -30 2520 180 {lab=vss}
N 2920 -230 2920 -420 {lab=vdd}
N 2920 -200 2960 -200 {lab=vss}
C {lab_pin.sym} 2960 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
N 2920 -170 2920 -90 {lab=vgh}
N 2920 -130 3200 -130 {lab=vgh}
N 3200 -130 3200 -70 {lab=vgh}
N 3200 -10 3200 180 {lab=vss}
N 2880 -60 2840 -60 {lab=nbias}
C {lab_pin.sym} 2840 -60 0 0 {name=l24 sig_type=std_logic lab=nbias}
N 2920 -30 2920 50 {lab=source17}
C {lab_wire.sym} 2920 10 0 0 {name=l25 sig_type=std_logic lab=source17}
N 2880 80 2840 80 {lab=vdd}
C {lab_pin.sym} 2840 80 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 2920 110 2920 180 {lab=vss}
N 2920 -60 3000 -60 {lab=vss}
N 2920 80 3000 80 {lab=vss}
N 3000 -60 3000 180 {lab=vss}
N 1340 -290 2440 -290 {lab=pgate}
N 2520 -420 2920 -420 {lab=vdd}
C {lab_pin.sym} 2520 -420 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 2520 180 3200 180 {lab=vss}
C {lab_pin.sym} 2520 180 0 0 {name=l29 sig_type=std_logic lab=vss}
T {vgh: follower from a matched diode} 2480 240 0 0 0.25 0.25 {}
N 3300 -260 3300 870 {lab=vghref}
C {sg13g2_pr/rhigh.sym} 3300 900 0 0 {name=RFH
w=0.5u
l=700u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
T {2.1 Mohm into M16's gate: pole 14 kHz on 5.4 pF, as vgb's} 3320 910 0 0 0.22 0.22 {layer=4}
N 3300 930 3300 1000 {lab=}
N 3300 1000 3450 1000 {lab=vghg}
N 3420 1000 3420 1150 {lab=vghg}
C {sg13g2_pr/cap_cmim.sym} 3420 1180 0 0 {name=CFH
model=cap_cmim
w=30u
l=30u
m=4
spiceprefix=X
}
T {5.4 pF holds M16's gate} 3440 1190 0 0 0.22 0.22 {layer=4}
N 3420 1210 3420 1240 {lab=}
C {lab_pin.sym} 3420 1240 0 1 {name=l488 sig_type=std_logic lab=vss}
N 760 -260 760 690 {lab=}
C {sg13g2_pr/rppd.sym} 760 720 0 0 {name=RKB
w=0.5u
l=8.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {NMOS gates' rppd over 2} 780 730 0 0 0.22 0.22 {layer=4}
N 760 750 760 770 {lab=kb}
C {lab_wire.sym} 760 760 0 0 {name=l511 sig_type=std_logic lab=kb}
C {sg13g2_pr/cap_cmim.sym} 760 800 0 0 {name=KB
model=cap_cmim
w=24.5u
l=24.5u
m=1
spiceprefix=X
}
T {half the NMOS gates' coupling: their charge as the tank common mode falls at enable} 780 810 0 0 0.22 0.22 {layer=4}
N 760 830 760 1300 {lab=enf}
N 1960 -130 1960 690 {lab=}
N 1960 690 2000 690 {lab=}
C {sg13g2_pr/rppd.sym} 2000 720 0 0 {name=RKG
w=0.5u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {the gate feed's 5.4 um rppd times 18.6 squared over 17 squared: the gates' time constant} 2020 730 0 0 0.22 0.22 {layer=4}
N 2000 750 2000 770 {lab=kg}
C {lab_wire.sym} 2000 760 0 0 {name=l512 sig_type=std_logic lab=kg}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=KG
model=cap_cmim
w=17u
l=17u
m=1
spiceprefix=X
}
T {the charge of section 0's two 18.6 um coupling MIMs as the tank common mode falls 0.5 V at enable, from en's 1.2 V: 2 x 0.5/1.2 = 0.83 of one} 2020 810 0 0 0.22 0.22 {layer=4}
N 2000 830 2000 1300 {lab=enf}
N 3060 -130 3060 690 {lab=}
N 3060 690 3100 690 {lab=}
C {sg13g2_pr/rppd.sym} 3100 720 0 0 {name=RKH
w=0.5u
l=6.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {the gate feed's 5.4 um rppd times 22.9 squared over 20.9 squared} 3120 730 0 0 0.22 0.22 {layer=4}
N 3100 750 3100 770 {lab=kh}
C {lab_wire.sym} 3100 760 0 0 {name=l513 sig_type=std_logic lab=kh}
C {sg13g2_pr/cap_cmim.sym} 3100 800 0 0 {name=KH
model=cap_cmim
w=20.9u
l=20.9u
m=1
spiceprefix=X
}
T {as KG, for section 1's two 22.9 um coupling MIMs} 3120 810 0 0 0.22 0.22 {layer=4}
N 3100 830 3100 1300 {lab=enf}
