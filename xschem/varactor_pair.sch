v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varactor_pair} -300 -380 0 0 0.6 0.6 {}
T {PMOS varactor section for the lower half of the Vtune range: source, drain and n-well
at vtune, gates AC-coupled to the tank and biased through rppd from vgate (about 0.14 V).
With its gates this low the section works between depletion and inversion over Vtune 0.2 to
1.0 V, and its capacitance averaged over the running gate swing rises with Vtune} -300 -330 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=tankp}
C {iopin.sym} 900 -160 0 0 {name=p2 lab=tankn}
C {ipin.sym} -300 220 0 0 {name=p3 lab=vtune}
C {ipin.sym} 240 -40 0 0 {name=p4 lab=vgate}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p6 lab=vss}
T {vdd, vss: supply ports of the section; the rppd bodies are at vss} -260 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=M1
l=0.3u
w=172.8u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {172.8 um (32 x 5.4 um): large against
the 18.6 um MIM} -30 -110 0 1 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2
l=0.3u
w=172.8u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {172.8 um (32 x 5.4 um): large against
the 18.6 um MIM} 630 -110 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 160 -80 0 1 {name=C1
model=cap_cmim
w=18.6u
l=18.6u
m=1
spiceprefix=X
}
T {0.52 pF: gate swing 0.5 (inversion)
to 0.7 of the tank's, so that the gate stays
within 1.65 V of a railed Vtune} 175 -140 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 440 -80 0 0 {name=C2
model=cap_cmim
w=18.6u
l=18.6u
m=1
spiceprefix=X
}
T {0.52 pF: gate swing 0.5 (inversion)
to 0.7 of the tank's, so that the gate stays
within 1.65 V of a railed Vtune} 425 -140 0 1 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 160 80 0 1 {name=R1
w=0.5u
l=5.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2.9k: tau
under 5 ns} 175 60 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 440 80 0 0 {name=R2
w=0.5u
l=5.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {2.9k: tau
under 5 ns} 425 60 0 1 0.25 0.25 {layer=4}
N -300 -160 160 -160 {lab=tankp}
N 160 -160 160 -110 {lab=tankp}
N 440 -160 900 -160 {lab=tankn}
N 440 -160 440 -110 {lab=tankn}
N 20 0 160 0 {lab=gatep}
N 160 -50 160 50 {lab=gatep}
C {lab_wire.sym} 160 25 0 1 {name=l1 sig_type=std_logic lab=gatep}
N 580 0 440 0 {lab=gaten}
N 440 -50 440 50 {lab=gaten}
C {lab_wire.sym} 440 25 0 0 {name=l2 sig_type=std_logic lab=gaten}
N 160 110 160 140 {lab=vgate}
N 440 110 440 140 {lab=vgate}
N 160 140 440 140 {lab=vgate}
N 240 -40 300 -40 {lab=vgate}
N 300 -40 300 140 {lab=vgate}
N -20 -30 -20 -50 {lab=vtune}
N -20 -50 -140 -50 {lab=vtune}
N -20 0 -140 0 {lab=vtune}
N -20 30 -20 50 {lab=vtune}
N -20 50 -140 50 {lab=vtune}
N -140 -50 -140 220 {lab=vtune}
N 620 -30 620 -50 {lab=vtune}
N 620 -50 740 -50 {lab=vtune}
N 620 0 740 0 {lab=vtune}
N 620 30 620 50 {lab=vtune}
N 620 50 740 50 {lab=vtune}
N 740 -50 740 220 {lab=vtune}
N -300 220 740 220 {lab=vtune}
