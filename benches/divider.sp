catchstart-lc-vco divider: buffer and divider on the running core, band 000 at Vtune 0.2 V
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* highest tank frequency, running from the start; a nodeset steers the latches to a defined
* state, where an .ic made some mismatch samples fail their operating point
.param band0=0 band1=0 band2=0 vtune_v=0.2 en_start=0 kick_charge=0.8p
.nodeset v(divp)=1.05 v(divn)=0.75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn divp divn
tran 5p 25n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vdiv = v(divp) - v(divn)
wrdata divider.txt vtank vdiv

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
