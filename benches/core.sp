catchstart-lc-vco core: start-up factor of the core alone on its coil, from .ac
.include build/xschem/vco_bias.spice
.include spice/coil.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param band=1 vtune_v=1.0 en_start=1

xbias vdd 0 ibias en nbias ntail vbn vgb vgh vco_bias
xcore vdd 0 tankp tankn vtune band0 band1 band2 en ntail vbn vgb vgh vco_core
xcoil tankp tankn 0 coil

* supplies, reference current and Vtune through 1 kohm
vdd vdd 0 {vdd}
vpins pins 0 {vdd}
iibias vdd ibias 50u
vtune_source vtune_in 0 {vtune_v}
rtune vtune_in vtune 1k

* enable and band bits through kit inverters
ven en_n 0 {vdd*en_start}
xien en en_n pins 0 sg13g2_inv_1
vband band_n 0 {vdd*(1-band)}
xib0 band0 band_n pins 0 sg13g2_inv_1
xib1 band1 band_n pins 0 sg13g2_inv_1
xib2 band2 band_n pins 0 sg13g2_inv_1

* 1 A test current across the tank
itest tankn tankp dc 0 ac 1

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
  alterparam band = $bit
  alterparam vtune_v = $vt

  * tank alone, tails off
  alterparam en_start = 1
  reset
  ac lin 721 1.6G 3.4G
  let zre = real(v(tankp) - v(tankn))
  let zim = imag(v(tankp) - v(tankn))
  wrdata factor_{$bit}{$bit}{$bit}_{$vt}_off.txt zre zim
  destroy all

  * tank and pairs at the balanced operating point
  alterparam en_start = 0
  reset
  ac lin 721 1.6G 3.4G
  let zre = real(v(tankp) - v(tankn))
  let zim = imag(v(tankp) - v(tankn))
  wrdata factor_{$bit}{$bit}{$bit}_{$vt}_on.txt zre zim
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
