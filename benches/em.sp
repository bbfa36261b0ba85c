catchstart-lc-vco em: the core's device terminal currents, for its electromigration table
* build/em/vco_em.spice (make em: layout/em.py probe) is the top level of spice/vco.spice and
* the extracted core again, with a 0 V source in every device terminal on the tail, supply
* and tank nets and in the core's tank and supply ports; its .save line names them
.include build/em/vco_em.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param en_start=0 kick_charge=0.8p

.control
set num_threads=1
set filetype=ascii

* band 000 at Vtune 0.2 V, the highest frequency: the pairs', varactors' and coupling MIMs'
* largest AC currents; band 111 at Vtune 1.0 V: every bank unit on, carrying its tank current
set names = ( b000_v0.2 b111_v1.0 )
set bands = ( b000 b111 )
set bits = ( 0 1 )
set vtunes = ( 0.2 1.0 )
let index = 1
repeat 2
  alterparam band2 = $bits[$&index]
  alterparam band1 = $bits[$&index]
  alterparam band0 = $bits[$&index]
  alterparam vtune_v = $vtunes[$&index]
  reset
  save xdut.tankp xdut.tankn v.xdut.vem_core_vdd#branch
  tran 5p 30n 0 5p
  write em_$names[$&index].raw
  * the core's supply current over the run's last 10 ns, the bench's figure
  meas tran idd avg v.xdut.vem_core_vdd#branch from=20n to=30n
  let idd_ma = idd * 1e3
  echo "core_idd_$bands[$&index]_ma = $&idd_ma"
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
