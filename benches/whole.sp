catchstart-lc-vco whole: core, coil, buffer and divider from enable, at the centre and both ends
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable edge with a 1 mV kick; the divider's latches start from a defined state
.param t_enable=1n t_kick=1n en_start=1 kick_charge=1.4f
.ic v(xdut.divp)={vdd} v(xdut.divn)={vdd-0.3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn xdut.divp xdut.divn
foreach point 100_0.6 000_0.2 111_1.0
  if $point eq '100_0.6'
    alterparam band2 = 1
    alterparam band1 = 0
    alterparam band0 = 0
    alterparam vtune_v = 0.6
  end
  if $point eq '000_0.2'
    alterparam band2 = 0
    alterparam band1 = 0
    alterparam band0 = 0
    alterparam vtune_v = 0.2
  end
  if $point eq '111_1.0'
    alterparam band2 = 1
    alterparam band1 = 1
    alterparam band0 = 1
    alterparam vtune_v = 1.0
  end
  reset
  tran 5p 50n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let vdiv = v(xdut.divp) - v(xdut.divn)
  wrdata whole_$point.txt vtank vdiv
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
