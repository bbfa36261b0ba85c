* catchstart-lc-vco top level
.subckt vco vdd vss vdd_div vtune band0 band1 band2 en ibias divp divn
xbias vdd vss ibias en nbias ntail vbn vgb vgh vco_bias
xcore vdd vss tankp tankn vtune band0 band1 band2 en ntail vbn vgb vgh vco_core
xcoil tankp tankn vss coil
xbuf vdd vss tankp tankn clkp clkn nbias en cml_buffer
xdiv vdd_div vss clkp clkn divp divn nbias en cml_divider

* wire loads: buffer to divider, bias and enable lines
xwclkp clkp vss cparasitic c=12f
xwclkn clkn vss cparasitic c=12f
xwnbias nbias vss cparasitic c=30f
xwen en vss cparasitic c=30f
.ends vco
