catchstart-lc-vco whole: core, coil, buffer and divider from enable, at the centre and both ends
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable edge with a 1 mV kick; the divider's latches start from a defined state
.param t_enable=1n t_kick=1n en_start=1 kick_charge=1.4f
.ic v(divp)=1.05 v(divn)=0.75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set highs = ( 1 0 1 )
set lows = ( 0 0 1 )
set vtunes = ( 0.6 0.2 1.0 )
let index = 1
repeat 3
  set high = $highs[$&index]
  set low = $lows[$&index]
  set vt = $vtunes[$&index]
  alterparam band2 = $high
  alterparam band1 = $low
  alterparam band0 = $low
  alterparam vtune_v = $vt
  reset
  save xdut.tankp xdut.tankn divp divn
  tran 5p 70n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let vdiv = v(divp) - v(divn)
  wrdata whole_{$high}{$low}{$low}_{$vt}.txt vtank vdiv
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
