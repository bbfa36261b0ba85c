catchstart-lc-vco model describing function: the tank driven with the running waveform, band 000 and 111 at Vtune 0.4 V
* The model bench (benches/model.py) puts the corner's header, the core's netlist and the
* schematic bias, buffer and latch first, and writes the run's bands and each band's drive in
* the lists below: the running point's fundamental (V peak differential) and its third and
* fifth harmonics (over the fundamental, phase in degrees with the fundamental as a sine), and
* the model's own frequency there (Hz). No frequency of the running core comes in. The first
* run, band 000 alone and short, drives at the stopped core's frequency and gives C_run
* near enough; the final runs, bands 000 and 111, drive at the model's frequency with it, since
* the capacitance depends on the drive's frequency: it rose 1% as the drive fell 11% from the
* stopped core's frequency (ff_cold, band 000, Vtune 0.6 V, extracted core). The coil stays in,
* and the bench takes its winding's current out exactly.
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the whole chain with the tails on from the start and no kick, as in the running points
.param en_start=0 df_amp=0 df_freq=2.5e9 df_h3=0 df_p3=0 df_h5=0 df_p5=0

* the drive: floating across the tank, so that the core sets the tank's common mode (its mean
* and its 2f motion) as it does running, and the whole chain loads the tank as it does running
* (buffer input, divider, the PLL's inverters). It starts on the balanced operating point.
* With a pure sine instead of the running waveform, the running capacitance came out 16 fF
* short in band 000 and 8 fF in band 111 (ss_hot, extracted core): the third harmonic, 5.7%
* and 3.1% of the fundamental there, carries reactive power that lowers the running frequency.
bdf xdut.tankp xdut.tankn v = df_amp * (sin(2 * pi * df_freq * time) + df_h3 * cos(6 * pi * df_freq * time + df_p3 * pi / 180) + df_h5 * cos(10 * pi * df_freq * time + df_p5 * pi / 180))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set df_bands = ( DF_BANDS )
set df_amplitudes = ( DF_AMPLITUDES )
set df_frequencies = ( DF_FREQUENCIES )
set df_h3s = ( DF_H3S )
set df_p3s = ( DF_P3S )
set df_h5s = ( DF_H5S )
set df_p5s = ( DF_P5S )

* Every run is at Vtune 0.4 V, as the running points. The bench reads the fundamental of
* vtank and itank over the whole drive periods of the last 4 ns of a final run, 12 ns long (the
* last 3 ns of the first, 6 ns long), when the varactor gates' mean has settled on their rppd
* feeds (tau under 5 ns); the bias lines' slower drift leaves the capacitance 0.19% (band 000)
* and 0.27% (band 111) above its level at 37 ns, against the running points' amplitude, 16 ns
* long, which takes 0.35% and 0.27% off. The time step is the 24 points' own, 5 ps, so that the
* tank's capacitive current is integrated as in the points that the model is judged on: at 2 ps
* the capacitance reads 0.5% lower, and the points run 0.22% slower at 5 ps than at 1 ps
* (ss_hot, band 000, extracted core).
alterparam vtune_v = 0.4
let index = 1
repeat $#df_bands
  set band = $df_bands[$&index]
  alterparam band0 = $band
  alterparam band1 = $band
  alterparam band2 = $band
  alterparam df_amp = $df_amplitudes[$&index]
  alterparam df_freq = $df_frequencies[$&index]
  alterparam df_h3 = $df_h3s[$&index]
  alterparam df_p3 = $df_p3s[$&index]
  alterparam df_h5 = $df_h5s[$&index]
  alterparam df_p5 = $df_p5s[$&index]
  reset
  save xdut.tankp xdut.tankn bdf#branch
  tran 5p DF_STOP 0 5p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  * the current that the drive sends into the tank at tankp (ngspice's branch current runs
  * from the source's + terminal through it)
  let itank = -bdf#branch
  wrdata model_df_DF_RUN_{$band}.txt vtank itank
  destroy all
  let index = index + 1
end

* CPU time of this run, for the CI log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds_df_DF_RUN.txt
.endc
.end
