# Design failures

Each entry is a failure met while bringing the first cut up, with its cause and the fix. All
figures are schematic runs. A figure before a fix comes from a single design run of the bench
and corner named; a figure after it comes from the CI run that made the README's table.

## Start-up factor of 1.96 at ss_hot

The first core (88 um pairs, 44 tail units) gave a start-up factor of 2.82 at tt and 1.96 at
ss_hot (`factor`, band 111 at Vtune 1.0 V). The tank alone was 256 ohm there, as planned, but
the pairs gave only 7.6 mS of negative conductance. The budget's 24 mS of gm counted neither
the coupling capacitor's divider nor the pairs' output conductance, and the NMOS pair runs at a
Vds of only 0.2 V at 1.08 V. The tail also delivered 1.98 mA instead of 2.2 mA, because the
reference diode sat at 0.5 V of Vds against the tail's 0.25 V.

Fix: the reference unit now sits under a replica pair device whose gate is `vbn`, so its Vds
equals the tail's and the mirror copies exactly. The tail was raised to 60 units (3.0 mA), both
pairs to 176 um, and the NMOS coupling capacitor to 23.8 um square to keep its ratio. The fixed
trim capacitor was cut from 16.6 to 7.2 um square to pay for the larger pairs. The factor is now
3.61 at ss_hot in the CI run. The supply current rose to 4.30 mA at tt against the 6 mA limit.

## Divider silent for 25 ns after enable

In `whole` at tt the divider gave no output until about 26 ns after enable, and the first
measurement window caught its start (ratio 1.94). The buffer's gate bias `vb` had its own
enable switch, so it collapsed while `en` was low, and the tank's common-mode step at enable
then pulled the buffer gates below ground. The 25 uA replica recharged them slowly, and the
clock stayed under the divider's sensitivity.

Fix: the buffer's bias replica is always on, like the core's bias, and `vb` has a 3 pF bypass.
The divider now divides within 6 to 8 ns of enable, before the tank reaches 90% of its
final swing (`whole`, tt).

## Varactor gate to well at 1.8 V

With the n-well at `vdd`, a varactor gate pulled to about -0.5 V at ff_cold (enable step and
full swing) saw 1.8 V to its well. The well is now tied to `vtune` with source and drain, so
the worst pair is gate to channel, 1.50 V (`stress`, ff_cold). The varactor gate rppd was also
cut from 98 to 2.9 kohm, which brought the enable-edge drop of the gates from -0.76 to -0.48 V.

## Bank plates at 1.71 V to the switch gate

Off-state plates held at `vdd` reached 1.71 V against the switch gate at ff_cold. The off level
is now VDD - Vth from a small NMOS follower with a bleed device. The worst bank figure is now
1.61 V, gate to source of an on switch during the enable step (`stress`, ff_cold, band 111).

## Tail margin below zero at the cycle's lowest point

`bands` prints a tail margin of -141 mV at tt, -155 mV at ss_cold and -161 mV at ss_hot
(CI run). At the lowest point of
the cycle the conducting NMOS is in triode and pulls the tail node below the mirror's Vdsat.
With a tank common mode of VDD - |Vgs,p| (0.45 to 0.5 V at 1.08 V) any differential amplitude
above about 0.4 V peak does this, and the amplitude row asks for 500 mV. The plan's budget of
50 mV above Vdsat at the lowest point therefore conflicts with the amplitude row at 1.08 V.
This is not fixed. The tail's average current is still 3.0 mA in the running core, and the
figure is printed at every corner for the datasheet.

## Bench probes that read one value

Device parameters saved with `save @n...[vdss]` before an `alterparam` and `reset` came back as
their operating-point value, so an early `tail_margin_mv` and `tail_settle_ns` were meaningless.
The decks now save after each `reset`, and the reducers refuse a column that never moves.
