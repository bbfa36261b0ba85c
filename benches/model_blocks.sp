catchstart-lc-vco model blocks: stopped-core capacitance against Vtune, the bank, two running points' amplitude
* The model bench (benches/model.py) puts the corner's header, the core's netlist and the
* schematic bias, buffer and latch first.
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the whole chain with the tails on from the start and no kick: .ac at the balanced operating
* point of the stopped core, 1 A across the tank
.param en_start=0 ac_test=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the bank: every unit on at Vtune 0.6 V; with every unit off it is the C-V's level 0.60 V below
alterparam band0 = 1
alterparam band1 = 1
alterparam band2 = 1
alterparam vtune_v = 0.6
reset
ac lin 11 2.0G 3.0G
let zre = real(v(xdut.tankp) - v(xdut.tankn))
let zim = imag(v(xdut.tankp) - v(xdut.tankn))
wrdata model_bank_1.txt zre zim
destroy all

* the varactor sections' C-V: bank off, Vtune over every level that the running gate swing reaches
alterparam band0 = 0
alterparam band1 = 0
alterparam band2 = 0
alterparam vtune_v = 0.6
reset
foreach vt -0.80 -0.75 -0.70 -0.65 -0.60 -0.55 -0.50 -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95 2.00
  alter vtune_source dc = $vt
  ac lin 11 2.0G 3.0G
  let zre = real(v(xdut.tankp) - v(xdut.tankn))
  let zim = imag(v(xdut.tankp) - v(xdut.tankn))
  wrdata model_cv_{$vt}.txt zre zim
  destroy all
end

* two running points that the model is not judged on: band 000 and band 111 at Vtune 0.4 V,
* kicked near their final amplitude. Over their last 4 ns they give the tank's amplitude and
* waveform (third and fifth harmonic), with which the describing function (model_df.sp) drives
* the tank, and the varactor gates' swing and mean level; their frequency feeds nothing. They
* end at 16 ns, since no frequency is read from them: the fundamental is then 1.35% (band 000)
* and 2.1% (band 111) under its level at 37 ns, which takes 0.35% and 0.27% off the describing
* function's capacitance (ss_hot, extracted core).
alterparam vtune_v = 0.4
alterparam ac_test = 0
alterparam kick_charge = 0.8p
foreach code 0 1
  alterparam band0 = $code
  alterparam band1 = $code
  alterparam band2 = $code
  reset
  save xdut.tankp xdut.tankn xdut.xcore.xvar0_gatep xdut.xcore.xvar0_gaten xdut.xcore.xvar1_gatep xdut.xcore.xvar1_gaten
  tran 5p 16n 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  let vcm = (v(xdut.tankp) + v(xdut.tankn)) / 2
  let g0p = v(xdut.xcore.xvar0_gatep)
  let g0n = v(xdut.xcore.xvar0_gaten)
  let g1p = v(xdut.xcore.xvar1_gatep)
  let g1n = v(xdut.xcore.xvar1_gaten)
  wrdata model_running_{$code}.txt vtank vcm g0p g0n g1p g1n
  destroy all
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds_blocks.txt
.endc
.end
