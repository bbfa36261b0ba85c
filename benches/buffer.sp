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
set bits = ( 0 1 )
set vtunes = ( 0.2 1.0 )
let index = 1
repeat 2
  set bit = $bits[$&index]
  set vt = $vtunes[$&index]
  alterparam band0 = $bit
  alterparam band1 = $bit
  alterparam band2 = $bit
  alterparam vtune_v = $vt
  reset
  save xdut.tankp xdut.tankn xdut.clkp xdut.clkn
  tran 5p 17n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let vclk = v(xdut.clkp) - v(xdut.clkn)
  wrdata buffer_{$bit}{$bit}{$bit}_{$vt}.txt vtank vclk
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
