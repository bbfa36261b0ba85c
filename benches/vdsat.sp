catchstart-lc-vco vdsat: the tail mirror's Vds, Vdsat and current, band 000 at Vtune 0.6 V, schematic only
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the same point as headroom; device parameters exist only in the schematic netlist
* (signoff sim --schematic), where the mirror is tail_mirror's XM1
.param band0=0 band1=0 band2=0 vtune_v=0.6 en_start=0 kick_charge=0.7p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.tankp xdut.tankn xdut.xcore.tail xdut.xcore.xtail.source vdd#branch
save @n.xdut.xcore.xtail.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xtail.xm1.nsg13_lv_nmos[ids]
tran 2p 37n 0 2p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vds_tail = v(xdut.xcore.tail) - v(xdut.xcore.xtail.source)
let vdsat_tail = @n.xdut.xcore.xtail.xm1.nsg13_lv_nmos[vdss]
let ids_tail = @n.xdut.xcore.xtail.xm1.nsg13_lv_nmos[ids]
let idd = -i(vdd)
wrdata vdsat.txt vtank vds_tail vdsat_tail ids_tail idd

* CPU time of this run, for the log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
