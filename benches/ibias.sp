catchstart-lc-vco ibias: amplitude and vdd current against the bias reference, band 100 at Vtune 0.6 V
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param band2=1 band1=0 band0=0 vtune_v=0.6 en_start=0 kick_charge=0.8p ibias_a=50u

* the fixture's 50 uA reference stays; this source adds the difference to ibias_a
iibias_step pll ibias {ibias_a-50u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ib 25 35 50 70 100
  alterparam ibias_a = {$ib}u
  reset
  save xdut.tankp xdut.tankn vdd#branch
  tran 5p 37n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let idd = -i(vdd)
  wrdata ibias_{$ib}.txt vtank idd
  destroy all
end

* CPU time of this run, for the log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
