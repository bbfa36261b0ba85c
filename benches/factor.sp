catchstart-lc-vco factor: tank conductance against the pairs' negative conductance from .ac, and the start-up kick's ring
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* 1 A test current across the tank; tails off for the tank alone, on for tank and pairs
.param ac_test=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set bits = ( 1 0 )
set vtunes = ( 1.0 0.2 )
let index = 1
repeat 2
  set bit = $bits[$&index]
  set vt = $vtunes[$&index]
  alterparam band0 = $bit
  alterparam band1 = $bit
  alterparam band2 = $bit
  alterparam vtune_v = $vt

  * tank alone, tails off
  alterparam en_start = 1
  reset
  ac lin 721 1.6G 3.4G
  let zre = real(v(xdut.tankp) - v(xdut.tankn))
  let zim = imag(v(xdut.tankp) - v(xdut.tankn))
  wrdata factor_{$bit}{$bit}{$bit}_{$vt}_off.txt zre zim
  destroy all

  * tank and pairs at the balanced operating point
  alterparam en_start = 0
  reset
  ac lin 721 1.6G 3.4G
  let zre = real(v(xdut.tankp) - v(xdut.tankn))
  let zim = imag(v(xdut.tankp) - v(xdut.tankn))
  wrdata factor_{$bit}{$bit}{$bit}_{$vt}_on.txt zre zim
  destroy all
  let index = index + 1
end

* the start-up bench's kick alone, tails held off, band 111 and 000 at its Vtune of 0.6 V:
* the tank rings at about 1 mV (benches/startup.sp gives the same charges with the enable edge)
alterparam en_start = 1
alterparam ac_test = 0
alterparam vtune_v = 0.6
alterparam t_kick = 0.2n
set charges = ( 2.1e-15 1.25e-15 )
let index = 1
repeat 2
  set bit = $bits[$&index]
  alterparam band0 = $bit
  alterparam band1 = $bit
  alterparam band2 = $bit
  alterparam kick_charge = $charges[$&index]
  reset
  save xdut.tankp xdut.tankn
  tran 5p 4.2n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  wrdata kick_{$bit}{$bit}{$bit}.txt vtank
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
