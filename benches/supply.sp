catchstart-lc-vco supply: current of the vdd pin, band 100 at Vtune 0.6 V, and the bias levels
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude
.param band2=1 band1=0 band0=0 vtune_v=0.6 en_start=0 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the bias lines into the core are saved too: their first sample is the DC operating point
save xdut.tankp xdut.tankn vdd#branch xdut.nbias xdut.ntail xdut.vbn xdut.vgb xdut.vgh
tran 5p 17n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let idd = -i(vdd)
let nbias = v(xdut.nbias)
let ntail = v(xdut.ntail)
let vbn = v(xdut.vbn)
let vgb = v(xdut.vgb)
let vgh = v(xdut.vgh)
wrdata supply.txt vtank idd nbias ntail vbn vgb vgh

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
