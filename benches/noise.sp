catchstart-lc-vco noise: Leeson estimate from .noise of tank, pairs and bias resistors, and the bias inputs' baseband FM
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the top level of spice/vco.spice with a DC offset source in series with each bias input
* of the core; tests/test_noise_top.py holds the rest equal to spice/vco.spice
.subckt vco vdd vss vdd_div vtune band0 band1 band2 en ibias divp divn
xbias vdd vss ibias en nbias ntail vbn vgb vgh vco_bias
voffset_nbias nbias_core ntail dc {offset_nbias}
voffset_vbn vbn_core vbn dc {offset_vbn}
voffset_vgb vgb_core vgb dc {offset_vgb}
voffset_vgh vgh_core vgh dc {offset_vgh}
xcore vdd vss tankp tankn vtune band0 band1 band2 en nbias_core vbn_core vgb_core vgh_core vco_core
xcoil tankp tankn vss coil
xbuf vdd vss tankp tankn clkp clkn nbias en cml_buffer
xdiv vdd_div vss clkp clkn divp divn nbias en cml_divider

* wire loads: buffer to divider, bias and enable lines
xwclkp clkp vss cparasitic c=12f
xwclkn clkn vss cparasitic c=12f
xwnbias nbias vss cparasitic c=30f
xwen en vss cparasitic c=30f
.ends vco

* band 100 at Vtune 0.6 V; .noise uses the default solver (KLU breaks it)
.param band2=1 band1=0 band0=0 vtune_v=0.6 kick_charge=0.8p
.param offset_nbias=0 offset_vbn=0 offset_vgb=0 offset_vgh=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* running oscillator: f0 and amplitude from 5 to 17 ns, and the base frequency of the offset
* runs below, read from 25 ns as in kvco
alterparam en_start = 0
reset
save xdut.tankp xdut.tankn
tran 5p 37n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
wrdata noise_base.txt vtank
destroy all

* the core's bias inputs: each has an offset source in the top above and an entry here,
* in the order of benches/measure.py BIAS_INPUTS (tests/test_noise_top.py holds the three equal);
* the step is a few mV, small against each node's range. Each offset has its own run from its
* own operating point: stepped one after another into one running transient (tried at tt on the
* extracted core: 8 ns to settle, then 12 ns read), the offsets read K nbias -894, vbn -17.1,
* vgb 81.9 and vgh 59.5 MHz/V against -943, -16.3, 100.3 and 53.6 from separate runs, since
* a step of nbias pulls ntail down 0.65 mV through the tail mirror's gate capacitance, which the
* bias filter holds, and vgb and vgh reach the varactor gates through their rppd feeds, so the
* frequency was still moving 20 ns after the vgb step
set bias_inputs = ( nbias vbn vgb vgh )
set bias_steps = ( 5m 10m 10m 10m )
let index = 1
repeat $#bias_inputs
  let step_size = $bias_steps[$&index]
  alterparam offset_$bias_inputs[$&index] = $&step_size
  reset
  save xdut.tankp xdut.tankn
  tran 5p 37n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let step = 0 * vtank + step_size
  wrdata noise_step_$bias_inputs[$&index].txt vtank step
  destroy all
  alterparam offset_$bias_inputs[$&index] = 0
  let index = index + 1
end

* and against the reference current, 1 uA more
let ibias_step = 1u
reset
alter iibias dc = 51u
save xdut.tankp xdut.tankn
tran 5p 37n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let step = 0 * vtank + ibias_step
wrdata noise_step_ibias.txt vtank step
destroy all

* tank alone, tails off: Rp and Q
alterparam en_start = 1
alterparam ac_test = 1
reset
ac lin 721 1.6G 3.4G
let zre = real(v(xdut.tankp) - v(xdut.tankn))
let zim = imag(v(xdut.tankp) - v(xdut.tankn))
wrdata noise_tank.txt zre zim
destroy all

* tails on, at the operating point: input-referred current noise
alterparam en_start = 0
reset
noise v(xdut.tankp, xdut.tankn) ikick lin 721 1.6G 3.4G
setplot noise1
let inoise = inoise_spectrum
wrdata noise_in.txt inoise
destroy all

* baseband noise at each bias input of the core; the reference current source is
* noiseless, since the PLL adds its reference's noise through df/dibias
let index = 1
repeat $#bias_inputs
  reset
  noise v(xdut.$bias_inputs[$&index]_core) ikick dec 10 100k 10Meg
  setplot previous
  let vnoise = onoise_spectrum
  wrdata noise_$bias_inputs[$&index].txt vnoise
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
