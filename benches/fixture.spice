* catchstart-lc-vco bench fixture: supplies, pin drivers and the PLL's load
.param band0=0 band1=0 band2=1 vtune_v=0.6 vdd_step=0
.param en_start=1 t_enable=1 kick_charge=0 t_kick=0.2n kick_width=100p ac_test=0

xdut vdd 0 vdd_div vtune band0 band1 band2 en ibias divp divn vco

* supplies; the pin drivers and the bias source have their own
vdd vdd 0 {vdd+vdd_step}
vdd_div vdd_div 0 {vdd}
vpins pins 0 {vdd}
vpll pll 0 {vdd}

* 50 uA reference from the PLL, and Vtune from the loop filter through 1 kohm
iibias pll ibias 50u
vtune_source vtune_in 0 {vtune_v}
rtune vtune_in vtune 1k

* enable and band bits through kit inverters for real edges
ven en_n 0 pwl(0 {vdd*en_start} {t_enable+1p} {vdd*en_start} {t_enable+51p} 0)
xien en en_n pins 0 sg13g2_inv_1
vband0 band0_n 0 {vdd*(1-band0)}
vband1 band1_n 0 {vdd*(1-band1)}
vband2 band2_n 0 {vdd*(1-band2)}
xib0 band0 band0_n pins 0 sg13g2_inv_1
xib1 band1 band1_n pins 0 sg13g2_inv_1
xib2 band2 band2_n pins 0 sg13g2_inv_1

* differential charge kick into the tank
ikick xdut.tankn xdut.tankp dc 0 ac {ac_test} pulse(0 {kick_charge/kick_width} {t_kick} 10p 10p {kick_width-10p} 1)

* PLL input: one sg13g2_inv_1 on each output through AC coupling
vmid mid 0 {vdd/2}
xcdivp divp loadp cap_cmim w=8u l=8u
xcdivn divn loadn cap_cmim w=8u l=8u
rloadp loadp mid 20k
rloadn loadn mid 20k
xloadp pllp loadp pins 0 sg13g2_inv_1
xloadn plln loadn pins 0 sg13g2_inv_1
