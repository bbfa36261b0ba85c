catchstart-lc-vco model points: the transistor frequencies that the model is judged on
* The model bench (benches/model.py) puts the corner's header, the core's netlist and the
* schematic bias, buffer and latch first, and runs this deck once for each value of band[2]
* and band[1] (BAND2 and BAND1 below), four processes side by side.
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude, read like the bands bench
.param en_start=0 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach b2 BAND2
  foreach b1 BAND1
    foreach b0 0 1
      foreach vt 0.2 0.6 1.0
        alterparam band0 = $b0
        alterparam band1 = $b1
        alterparam band2 = $b2
        alterparam vtune_v = $vt
        reset
        save xdut.tankp xdut.tankn
        tran 5p 37n 0 5p
        let vtank = v(xdut.tankp) - v(xdut.tankn)
        wrdata model_point_{$b2}{$b1}{$b0}_{$vt}.txt vtank
        destroy all
      end
    end
  end
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds_points_BAND2BAND1.txt
.endc
.end
