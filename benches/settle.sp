catchstart-lc-vco settle: each frequency bench's point read in its own window and again after 150 ns
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_enable=1n
.ic v(divp)=1.05 v(divn)=0.75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bench, band code b2 b1 b0, Vtune, kick, supply step, enable edge; the last two are the
* lowest band's flattest step, whose slope the tuning bench reads
set names = ( bands_000 bands_111 kvco_000 pushing_100 whole_100 tuning_111_0.2 tuning_111_0.3 )
set b2s = ( 0 1 0 1 1 1 1 )
set b1s = ( 0 1 0 0 0 1 1 )
set b0s = ( 0 1 0 0 0 1 1 )
set vtunes = ( 0.2 1.0 0.7 0.6 0.6 0.2 0.3 )
set kicks = ( 0.8p 0.8p 0.7p 0.8p 1.4f 0.8p 0.8p )
set steps = ( 0 0 0 -0.06 0 0 0 )
set starts = ( 0 0 0 0 1 0 0 )
set kick_times = ( 0.2n 0.2n 0.2n 0.2n 1n 0.2n 0.2n )
let index = 1
repeat 7
  alterparam band2 = $b2s[$&index]
  alterparam band1 = $b1s[$&index]
  alterparam band0 = $b0s[$&index]
  alterparam vtune_v = $vtunes[$&index]
  alterparam kick_charge = $kicks[$&index]
  alterparam vdd_step = $steps[$&index]
  alterparam en_start = $starts[$&index]
  alterparam t_kick = $kick_times[$&index]
  reset
  save xdut.tankp xdut.tankn
  tran 5p 172n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  wrdata settle_$names[$&index].txt vtank
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
