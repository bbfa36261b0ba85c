catchstart-lc-vco buffer: buffer output into the divider at both ends of the range
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param en_start=0 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn xdut.clkp xdut.clkn
foreach point 000_0.2 111_1.0
  if $point eq '000_0.2'
    alterparam band0 = 0
    alterparam band1 = 0
    alterparam band2 = 0
    alterparam vtune_v = 0.2
  else
    alterparam band0 = 1
    alterparam band1 = 1
    alterparam band2 = 1
    alterparam vtune_v = 1.0
  end
  reset
  tran 5p 17n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let vclk = v(xdut.clkp) - v(xdut.clkn)
  wrdata buffer_$point.txt vtank vclk
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
