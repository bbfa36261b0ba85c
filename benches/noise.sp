catchstart-lc-vco noise: Leeson estimate from .noise of tank, pairs and bias resistors
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* band 100 at Vtune 0.6 V; .noise uses the default solver (KLU breaks it)
.param band2=1 band1=0 band0=0 vtune_v=0.6 kick_charge=0.8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* running oscillator: f0 and amplitude
alterparam en_start = 0
reset
save xdut.tankp xdut.tankn
tran 5p 17n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
wrdata noise_tran.txt vtank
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

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
