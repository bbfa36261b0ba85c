catchstart-lc-vco tank admittance: differential Y of the core between tankp and tankn at 2.5 GHz
* run by tests/test_admittance.py in a folder that holds header.spice (the kit's model
* sections at the corner) and core.spice (the netlist of vco_core under test)
.include header.spice
.include core.spice
.param vdd=1.2 band=0

xcore vdd 0 tankp tankn vtune band0 band1 band2 en nbias vbn vgb vgh vco_core

* other ports at DC; tails off, so the tank sits at vdd as in the disabled core
vdd vdd 0 {vdd}
ven en 0 0
vtune vtune 0 0.6
vnbias nbias 0 0.464
vvbn vbn 0 0.914
vvgb vgb 0 0.323
vvgh vgh 0 0.62
vband0 band0 0 {vdd*band}
vband1 band1 0 {vdd*band}
vband2 band2 0 {vdd*band}

* tank driven differentially, 1 V between the nodes
vp tankp 0 dc {vdd} ac 0.5
vn tankn 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
foreach code 0 1
  alterparam band = $code
  reset
  ac lin 1 2.5g 2.5g
  * current into the core, differential half-sum over the 1 V drive
  let y = (i(vn) - i(vp)) / 2
  let g = real(y)
  let b = imag(y)
  echo "band_$code$code$code g = $&g"
  echo "band_$code$code$code b = $&b"
  destroy all
end
.endc
.end
