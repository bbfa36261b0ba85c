catchstart-lc-vco bands: the eight bands at the Vtune ends
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param en_start=0 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach vt 0.2 1.0
        alterparam band0 = $b0
        alterparam band1 = $b1
        alterparam band2 = $b2
        alterparam vtune_v = $vt
        reset
        * inner nets as the extracted core names them
        save xdut.tankp xdut.tankn xdut.xcore.tail xdut.xcore.xtail_source
        tran 5p 37n 0 5p
        let vtank = v(xdut.tankp) - v(xdut.tankn)
        let vds_tail = v(xdut.xcore.tail) - v(xdut.xcore.xtail_source)
        wrdata bands_{$b2}{$b1}{$b0}_{$vt}.txt vtank vds_tail
        destroy all
      end
    end
  end
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
