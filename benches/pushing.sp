catchstart-lc-vco pushing: band 100 at Vtune 0.6 V, vdd 60 mV either side of the corner's supply
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param band2=1 band1=0 band0=0 vtune_v=0.6 en_start=0 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach step -0.06 0.06
  alterparam vdd_step = $step
  reset
  save xdut.tankp xdut.tankn
  tran 5p 37n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  wrdata pushing_{$step}.txt vtank
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
