catchstart-lc-vco startup: enable edge with a 1 mV differential kick, band 111 and 000 at Vtune 0.6 V
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tails off until t_enable; the kick comes with the enable edge, zero coil current before it.
* The kick's charges give 1 mV across the tank alone; the factor bench rings them with the
* tails held off at every corner (tests/test_benches.py holds the two lists equal). The run
* ends at 35 ns: on the 40 mismatch samples of a CI run, t90 read from runs cut at 40 ns
* equalled t90 from 45 ns, and from 35 ns it was at most one half cycle (0.22 ns) later,
* since the amplitude overshoots slightly and falls back
.param vtune_v=0.6 t_enable=2n t_kick=2n en_start=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "t_enable = 2e-9" > enable.txt
set bits = ( 1 0 )
set charges = ( 2.1e-15 1.25e-15 )
let index = 1
repeat 2
  set bit = $bits[$&index]
  alterparam band0 = $bit
  alterparam band1 = $bit
  alterparam band2 = $bit
  alterparam kick_charge = $charges[$&index]

  reset
  save xdut.tankp xdut.tankn vdd#branch
  tran 8p 35n 0 8p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let idd = -i(vdd)
  wrdata startup_{$bit}{$bit}{$bit}.txt vtank idd
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
