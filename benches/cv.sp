catchstart-lc-vco cv: differential C-V of one varactor section, and its gate biases from the whole chain
.include spice/vco.spice
.include spice/cml_divider.spice
.include spice/coil.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/xschem/varactor_pair.spice

* the whole chain at its DC point gives the two sections' gate biases, vgb and vgh
.param en_start=0

* one section alone: well, source and drain at 0.6 V, gates at vgate_cv through the
* section's own rppd, a 1 A differential test current across its tank nodes, and
* 1 Gohm to hold the tank nodes' DC level behind the MIMs
.param vgate_cv=0
xsection cvp cvn cv_tune cv_gate cv_vdd 0 varactor_pair
vcv_tune cv_tune 0 0.6
vcv_gate cv_gate 0 {vgate_cv}
vcv_vdd cv_vdd 0 {vdd}
icv cvn cvp dc 0 ac 1
rcvp cvp 0 1g
rcvn cvn 0 1g

.control
set num_threads=1
op
let vgb = v(xdut.vgb)
let vgh = v(xdut.vgh)
echo "vgb = $&vgb" > cv_gates.txt
echo "vgh = $&vgh" >> cv_gates.txt
destroy all

* gate from -0.8 to 1.0 V against the well at 0.6 V: gate to Vtune -1.4 to 0.4 V
echo "vgv cdiff" > cv.txt
let vg = -0.8
while vg < 1.0001
  alter vcv_gate dc = $&vg
  ac lin 1 2.5e9 2.5e9
  let vgv = vg - 0.6
  let cdiff = imag(1 / (v(cvp) - v(cvn))) / (2 * pi * 2.5e9)
  echo "$&vgv $&cdiff" >> cv.txt
  destroy all
  let vg = vg + 0.025
end

* CPU time of this run, for the log
shell sh $ROOT/benches/cpu_seconds.sh cpu_seconds.txt
.endc
.end
