* a bank switch and one plate resistor of three rhigh segments, written as Magic extracts them
.subckt unit platep platen bit platebias vss
X1 platep bit platen vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u
X2 platen bit platep vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X3 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X4 platep mid1 vss rhigh l=10u w=0.5u
X5 mid1 mid2 vss rhigh l=10u w=0.5u
X6 mid2 platebias vss rhigh l=10u w=0.5u
Cw0 body4 vss 1e-15
Cw1 body4 platep 2e-16
Cw2 body4 mid1 2e-16
Cw3 body5 vss 1e-15
Cw4 body5 mid1 2e-16
Cw5 body5 mid2 2e-16
Cw6 body6 vss 1e-15
Cw7 body6 mid2 2e-16
Cw8 body6 platebias 2e-16
Cw9 mid1 vss 3e-16
Cw10 platep platen 4e-18
Rfloat0 body4 0 1e15
Rfloat1 body5 0 1e15
Rfloat2 body6 0 1e15
.ends unit
