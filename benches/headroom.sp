catchstart-lc-vco headroom: tail Vds and vdd current of the running core, band 000 at Vtune 0.6 V
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* running from the start, kicked near its final amplitude; the first sample is the DC
* point with the tails on, before the kick
.param band0=0 band1=0 band2=0 vtune_v=0.6 en_start=0 kick_charge=0.7p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* inner nets as the extracted core names them
save xdut.tankp xdut.tankn xdut.xcore.tail xdut.xcore.xtail_source vdd#branch
tran 2p 37n 0 2p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vds_tail = v(xdut.xcore.tail) - v(xdut.xcore.xtail_source)
let idd = -i(vdd)
wrdata headroom.txt vtank vds_tail idd

* CPU time of this run, for the log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
