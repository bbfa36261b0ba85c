catchstart-lc-vco kvco: band 000 from Vtune 0.2 to 1.0 V in 0.1 V steps
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param band0=0 band1=0 band2=0 en_start=0 kick_charge=0.7p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vt 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam vtune_v = $vt
  reset
  save xdut.tankp xdut.tankn xdut.vgb xdut.vgh xdut.vbn xdut.nbias xdut.ntail vtune
  tran 5p 37n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let vgb = v(xdut.vgb)
  let vbn = v(xdut.vbn)
  let nbias = v(xdut.nbias)
  let vgh = v(xdut.vgh)
  let ntail = v(xdut.ntail)
  let vtune_node = v(vtune)
  wrdata kvco_{$vt}.txt vtank vgb vgh vbn nbias ntail vtune_node
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
