catchstart-lc-vco stress: terminal voltages of the AC-coupled and tank devices through the enable edge, Vtune 1.0 V
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tails off until 2 ns, then the enable edge with a 1 mV kick
.param vtune_v=1.0 t_enable=2n t_kick=2n en_start=1 kick_charge=1.4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* devices whose terminals can leave the rails: core cell and device, then the buffer's inputs
set names = ( var0p var0n var1p var1n pairnp pairnn pairpp pairpn bank0 bank1 bank2 bank3 bank4 bank5 bank6 )
set cells = ( xvar0 xvar0 xvar1 xvar1 xpairn xpairn xpairp xpairp xbank0 xbank1 xbank2 xbank3 xbank4 xbank5 xbank6 )
set devices = ( xm1 xm2 xm1 xm2 xm1 xm2 xm1 xm2 xm1 xm1 xm1 xm1 xm1 xm1 xm1 )
set models = ( pmos pmos pmos pmos nmos nmos pmos pmos nmos nmos nmos nmos nmos nmos nmos )
set inputs = ( xmp xmn )

foreach bit 0 1
  alterparam band0 = $bit
  alterparam band1 = $bit
  alterparam band2 = $bit
  reset
  let index = 1
  repeat 15
    set path = xdut.xcore.$cells[$&index].$devices[$&index]
    set model = $models[$&index]
    save @n.{$path}.nsg13_lv_{$model}[vgs] @n.{$path}.nsg13_lv_{$model}[vds] @n.{$path}.nsg13_lv_{$model}[vsb]
    let index = index + 1
  end
  foreach device $inputs
    save @n.xdut.xbuf.{$device}.nsg13_lv_nmos[vgs] @n.xdut.xbuf.{$device}.nsg13_lv_nmos[vds] @n.xdut.xbuf.{$device}.nsg13_lv_nmos[vsb]
  end
  tran 5p 30n 0 5p
  set columns = ( )
  let index = 1
  repeat 15
    set name = $names[$&index]
    set path = xdut.xcore.$cells[$&index].$devices[$&index]
    set model = $models[$&index]
    let {$name}_vgs = @n.{$path}.nsg13_lv_{$model}[vgs]
    let {$name}_vds = @n.{$path}.nsg13_lv_{$model}[vds]
    let {$name}_vsb = @n.{$path}.nsg13_lv_{$model}[vsb]
    set columns = ( $columns {$name}_vgs {$name}_vds {$name}_vsb )
    let index = index + 1
  end
  foreach device $inputs
    let buffer{$device}_vgs = @n.xdut.xbuf.{$device}.nsg13_lv_nmos[vgs]
    let buffer{$device}_vds = @n.xdut.xbuf.{$device}.nsg13_lv_nmos[vds]
    let buffer{$device}_vsb = @n.xdut.xbuf.{$device}.nsg13_lv_nmos[vsb]
    set columns = ( $columns buffer{$device}_vgs buffer{$device}_vds buffer{$device}_vsb )
  end
  wrdata stress_{$bit}{$bit}{$bit}.txt $columns
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
