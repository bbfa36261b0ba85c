catchstart-lc-vco settling: frequency after the enable edge and after a band change while running, 200 ns each
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* band 100 at Vtune 0.6 V from the enable edge at 2 ns with a 1 mV kick, as in whole
.param band2=1 band1=0 band0=0 vtune_v=0.6 t_enable=2n t_kick=2n en_start=1 kick_charge=1.4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* from the enable edge; en and the bit pins are written so that the reducer finds the edge
reset
save xdut.tankp xdut.tankn en band0 band1 band2
tran 5p 202n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let ven = v(en)
let bit0 = v(band0)
let bit1 = v(band1)
let bit2 = v(band2)
wrdata settling_enable.txt vtank ven bit0 bit1 bit2
destroy all

* running from the start, kicked near its final amplitude; at 40 ns the band bits'
* drivers step to the new code (the fixture's inverters make the edges) and the run
* goes on for 200 ns
alterparam en_start = 0
alterparam t_kick = 0.2n
alterparam kick_charge = 0.8p
set names = ( bands_100_111 bands_111_000 )
set firsts = ( 1 1 )
set seconds = ( 0 1 )
set thirds = ( 0 1 )
set news = ( 1 0 )
let index = 1
repeat 2
  alterparam band2 = $firsts[$&index]
  alterparam band1 = $seconds[$&index]
  alterparam band0 = $thirds[$&index]
  reset
  * each bit pin's driver is vdd for a 0 and 0 V for a 1
  let vdd_level = @vpins[dc]
  let driven = vdd_level * (1 - $news[$&index])
  save xdut.tankp xdut.tankn en band0 band1 band2
  stop when time > 40n
  tran 5p 240n 0 5p
  alter vband0 dc = $&driven
  alter vband1 dc = $&driven
  alter vband2 dc = $&driven
  delete all
  resume
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let ven = v(en)
  let bit0 = v(band0)
  let bit1 = v(band1)
  let bit2 = v(band2)
  wrdata settling_$names[$&index].txt vtank ven bit0 bit1 bit2
  destroy all
  let index = index + 1
end

* CPU time of this run, for the log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
