catchstart-lc-vco factor: tank conductance against the pairs' negative conductance, from .ac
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
foreach point 111_1.0 000_0.2
  if $point eq '111_1.0'
    alterparam band0 = 1
    alterparam band1 = 1
    alterparam band2 = 1
    alterparam vtune_v = 1.0
  else
    alterparam band0 = 0
    alterparam band1 = 0
    alterparam band2 = 0
    alterparam vtune_v = 0.2
  end
  foreach state off on
    if $state eq 'off'
      alterparam en_start = 1
    else
      alterparam en_start = 0
    end
    reset
    ac lin 721 1.6G 3.4G
    let zre = real(v(xdut.tankp) - v(xdut.tankn))
    let zim = imag(v(xdut.tankp) - v(xdut.tankn))
    wrdata factor_$point_$state.txt zre zim
    destroy all
  end
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
