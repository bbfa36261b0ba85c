catchstart-lc-vco tuning: one band from Vtune 0.2 to 1.0 V in 0.1 V steps
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude as in bands; the band is 000
* unless the run sets band0, band1 and band2 (the kvco_falls row's at, or signoff sim --at),
* and the bit pins are written with the tank so that each table names its own band. The
* points end at 27 ns and are read from 16 ns: a slope between neighbouring points settles
* sooner than either point does (make settle records both)
.param band0=0 band1=0 band2=0 en_start=0 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vt 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam vtune_v = $vt
  reset
  save xdut.tankp xdut.tankn band0 band1 band2
  tran 5p 27n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let bit0 = v(band0)
  let bit1 = v(band1)
  let bit2 = v(band2)
  wrdata tuning_{$vt}.txt vtank bit0 bit1 bit2
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
