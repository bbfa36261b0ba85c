catchstart-lc-vco cv: each varactor section's C-V at its gate bias, and the running gates' swing
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/xschem/varactor_pair.spice
.include build/xschem/varactor_pair_vdd.spice

* the whole chain: its DC point gives vgb and vgh, and kicked runs of bands 000 and 111 give
* each section's gate swing while running
.param en_start=0 kick_charge=0.8p

* each section alone, as in the core: channels on cv_tune, section 1's wells on the corner's
* supply, gates from sources through the sections' own rppd, 1 A across each section's tank
* nodes, and 1 Gohm to hold the tank nodes' DC level behind the MIMs
xsection0 c0p c0n cv_tune cv_gate0 cv_vdd 0 varactor_pair
xsection1 c1p c1n cv_tune cv_gate1 cv_vdd 0 varactor_pair_vdd
vcv_tune cv_tune 0 0.6
vcv_gate0 cv_gate0 0 0
vcv_gate1 cv_gate1 0 0
vcv_vdd cv_vdd 0 {vdd}
icv0 c0n c0p dc 0 ac 1
icv1 c1n c1p dc 0 ac 1
rc0p c0p 0 1g
rc0n c0n 0 1g
rc1p c1p 0 1g
rc1n c1n 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vgb = v(xdut.vgb)
let vgh = v(xdut.vgh)
echo "vgb = $&vgb" > cv_gates.txt
echo "vgh = $&vgh" >> cv_gates.txt
destroy all

* the running gates: files cv_running_CODE_VTUNE.txt, read over their last 4 ns
foreach code 0 1
  alterparam band0 = $code
  alterparam band1 = $code
  alterparam band2 = $code
  foreach vt 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
    alterparam vtune_v = $vt
    reset
    save xdut.tankp xdut.tankn xdut.xcore.xvar0_gatep xdut.xcore.xvar1_gatep
    tran 5p 16n 0 5p
    let vtank = v(xdut.tankp) - v(xdut.tankn)
    let g0 = v(xdut.xcore.xvar0_gatep)
    let g1 = v(xdut.xcore.xvar1_gatep)
    wrdata cv_running_{$code}_{$vt}.txt vtank g0 g1
    destroy all
  end
end

* the sections' C-V: at each Vtune, both gates from -0.8 to 1.4 V; files cv_VTUNE.txt
save c0p c0n c1p c1n
foreach vt 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vcv_tune dc = $vt
  echo "vgate c0 c1" > cv_{$vt}.txt
  let vg = -0.8
  while vg < 1.4001
    alter vcv_gate0 dc = $&vg
    alter vcv_gate1 dc = $&vg
    ac lin 1 2.5e9 2.5e9
    let c0 = imag(1 / (v(c0p) - v(c0n))) / (2 * pi * 2.5e9)
    let c1 = imag(1 / (v(c1p) - v(c1n))) / (2 * pi * 2.5e9)
    echo "$&vg $&c0 $&c1" >> cv_{$vt}.txt
    destroy all
    let vg = vg + 0.025
  end
end

* CPU time of this run, for the log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
