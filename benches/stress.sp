catchstart-lc-vco stress: terminal voltages of the AC-coupled and tank devices through the enable edge, Vtune at 0 and at VDD
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tails off until 2 ns, then the enable edge with a 1 mV kick; Vtune railed low or high,
* as a charge pump leaves it
.param vtune_rail=0 vtune_v={vtune_rail*vdd} t_enable=2n t_kick=2n en_start=1 kick_charge=1.4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* node voltages, named as in the extracted core (x1/n is x1_n there): gate, drain, source,
* bulk; section 0's wells sit on vtune and section 1's on vdd. The seven bank units are
* alike and switch together in these two bands; only the band0 unit keeps its plate names
* through extraction, so it stands for all seven.
set names = ( var0p var0n var1p var1n pairnp pairnn pairpp pairpn bank0 bufferp buffern )
set gates = ( xdut.xcore.xvar0_gatep xdut.xcore.xvar0_gaten xdut.xcore.xvar1_gatep xdut.xcore.xvar1_gaten xdut.xcore.xpairn_gatep xdut.xcore.xpairn_gaten xdut.tankn xdut.tankp band0 xdut.xbuf.gp xdut.xbuf.gn )
set drains = ( vtune vtune vtune vtune xdut.tankp xdut.tankn xdut.tankp xdut.tankn xdut.xcore.xbank0_platep xdut.clkn xdut.clkp )
set sources = ( vtune vtune vtune vtune xdut.xcore.tail xdut.xcore.tail vdd vdd xdut.xcore.xbank0_platen xdut.xbuf.tail xdut.xbuf.tail )
set bulks = ( vtune vtune vdd vdd ground ground vdd vdd ground ground ground )

* Vtune at 0 and at VDD, bands 000 and 111: files stress_RAIL_CODE.txt
foreach rail 0 1
 foreach bit 0 1
  alterparam vtune_rail = $rail
  alterparam band0 = $bit
  alterparam band1 = $bit
  alterparam band2 = $bit
  reset
  save $gates $drains $sources vdd vtune
  tran 5p 25n 0 5p
  let ground = 0 * v(vdd)
  let vtune = v(vtune)
  let vdd = v(vdd)
  set columns = ( vtune vdd )
  let index = 1
  repeat 11
    set name = $names[$&index]
    let {$name}_g = v($gates[$&index])
    let {$name}_d = v($drains[$&index])
    let {$name}_s = v($sources[$&index])
    let {$name}_b = $bulks[$&index]
    set columns = ( $columns {$name}_g {$name}_d {$name}_s {$name}_b )
    let index = index + 1
  end
  if $rail = 0
    set tag = vtune0
  else
    set tag = vtunevdd
  end
  wrdata stress_{$tag}_{$bit}{$bit}{$bit}.txt $columns
  destroy all
 end
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
