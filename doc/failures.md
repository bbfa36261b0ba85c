# Design failures

Each entry is a failure met while bringing the design up, with its cause and the fix. A figure
before a fix comes from a single design run (`signoff sim`) of the bench and corner named, on
the netlist named. The first six entries were met and fixed on the schematic before the core
was drawn; their figures after the fix come from the last CI run on the schematic, and the
README's table gives the figures of the drawn design. Later entries name their runs.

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
This is not fixed. The tail delivers 2.99 mA at its DC point but averages 2.62 mA while the
core runs (ss_hot, band 000, Vtune 0.6 V, schematic design run), because it leaves saturation
near each low point. Since the core is drawn, its devices are renumbered in the extracted
netlist and their Vdsat can no longer be probed, so `bands` now prints `tail_vds_min_mv`, the
least Vds of the tail over the window, for the datasheet.

## Bench probes that read one value

Device parameters saved with `save @n...[vdss]` before an `alterparam` and `reset` came back as
their operating-point value, so an early `tail_margin_mv` and `tail_settle_ns` were meaningless.
The decks now save after each `reset`, and the reducers refuse a column that never moves.
Since the core is drawn, no bench probes a core device: `startup` takes `tail_settle_ns` from
the `vdd` current, of which the tail is about two thirds, and `stress` reads node voltages.

## Bank switch gate at 1.70 V at slow, 1.32 V, -40 C

The design review ran `stress` at ss, 1.32 V, -40 C and found 1.700 V from gate to source of an
on bank switch at the enable step, in band 111. The plates of an on unit were held at `vss` only
through the two 99 kohm plate resistors, so the tank's common-mode drop at enable pulled them
below ground through the MIMs while the gate sat at VDD. CI ran no slow or typical corner at
1.32 V, so it never saw the case.

Fix: each plate now has its own small clamp to `vss`, gated by the bit (0.5 / 0.13 um, about
1.5 kohm, 0.3 ns with the MIM), so an on unit's plates recover within the enable edge. The
clamps add about 0.5 fF of junction to an off plate. `gate_stress` now runs at 1.08 and 1.32 V at
every corner; before the layout, the schematic gave 1.569 V at ss_cold, 1.32 V, and the worst
device became a varactor, gate to channel.

## Kvco read while vgb was pumped

`vgb` came from a 20 kohm ladder. Once the tank ran, the second varactor section's gates
pumped it about 50 mV above its DC value, and it relaxed with about 100 ns, so `kvco` read its
slope on a moving bias (341.0 MHz/V at ss_hot, schematic; 348.7 with `vgb` held at its DC value).

Fix: `vgb` now comes from an NMOS source follower whose gate is set by a matched diode over a
5 kohm rppd carrying 50 uA, always on. Its level is 0.31 to 0.33 V over the four corners
(the chain's DC operating point, which the `supply` bench prints as `vgb_mv`: 323 mV at tt,
306 at ss_cold, 327 at ss_hot, 318 at ff_cold, extracted core, design runs; the ladder gave
0.225 to 0.275 V with the supply), which puts the two C-V steps further apart. `kvco` prints
`bias_shift_mv`, the largest distance of `vgb`, `vbn`, `nbias` and `vtune` from their DC values
in its window, averaged over each tank period, and the project's row `kvco_bias_settled` holds
it under 5 mV.

## vbn recovering with 20 ns

With `vgb` mended, `vbn` still moved 16 mV after a kick and recovered with about 20 ns, because
its source impedance was the replica's 1/gm plus the 5.7 kohm resistor that sets the replica's
tail voltage, against 3 pF of bypass (`kvco`, ss_hot, schematic, run to 120 ns).

Fix: the replica branch runs at 200 uA with four times the device and a quarter of the
resistor, so `vbn` recovers with about 5 ns. The supply current rose by 0.25 mA.

## Frequency read 0.4% before it settles

A `kvco` point at ss_hot read 2.8239 GHz between 5 and 15 ns and 2.8118 GHz after 80 ns
(schematic). With `vgb` forced by an ideal source in a diagnostic copy of the deck, the drift was
still 0.35%, so the cause is not a bias line: the AC-coupled varactor and NMOS gates shift their
DC levels as the amplitude grows from the kick, and they recharge through their rppd with 3 to
5 ns while the amplitude itself settles over about 25 ns.

Fix: the frequency benches (`bands`, `kvco`, `pushing`) read from 25 to 37 ns and `whole` from
45 to 70 ns. `make settle` runs each bench's point to 172 ns at every corner and records in
`doc/settling.md` how far the bench's window reads from the point after 150 ns.

## Extracted core ten times slower than the schematic

The first extracted netlist took 24 s for an operating point and about 60 s for a 37 ns point
(`kvco`, ss_hot), which would not fit the CI time. Magic writes each of about 800 fingers as its
own transistor, each of 266 folded plate-resistor segments as its own rppd, and ties 272 floating
metal pieces (the Metal2 jumpers over the resistor folds) to ground through 1e15 ohm; those nodes
sent every operating point to gmin stepping.

Fix: `layout/merge.py` reduces signoff's own extraction without changing it: parallel fingers
become one multi-finger device, floating nodes are removed by the exact star-mesh transform,
series plate-resistor segments join, and capacitors under 10 aF go (0.2 fF of 1688 fF). The
configurations simulate that netlist through their `extracted` key, and signoff's LVS still
matches it to the schematic. A 10 ns transient now takes 3.9 s against 2.7 s on the schematic (design runs).

## Bias mirrors in triode at ss_cold

The design review found `vco_bias` M6 at a Vds of 0.156 V against a Vdsat of 0.204 V at ss_cold,
giving 43.9 uA for 50 uA, and the buffer's MPO giving 20.1 uA for 25 uA. Both PMOS mirrors were
widened eightfold together with their diodes, M6 in step with the 200 uA replica. At ss_cold
(schematic design run, operating point) M6 now sits at Vds 0.116 V against Vdsat 0.111 V and
gives 191 uA for 222 uA, and MPO at 0.100 V against 0.108 V gives 21.9 uA for 25 uA. The
remaining shortfall is headroom, not size: `vbn` sits 0.12 V below a 1.08 V supply at -40 C, and
Vdsat stays near 0.1 V in moderate inversion however wide the device.

## Band 111 above 2.35 GHz at slow MOS with bcs passives

The first crossings record put the lowest frequency of band 111 at 2.3524 GHz at slow MOS with
bcs passives, 1.32 V, 85 C (`bands`, extracted core, `runs/crossings.toml`), above the 2.35 GHz
of `band_low`. The bcs MIMs are at their smallest there, and no CI corner pairs them with slow
MOS.

Fix: the fixed trim capacitor grew from 7.2 to 7.9 um square. The same crossing now gives
2.3418 GHz, and `band_high` at ff_cold, the other edge that the trim sets, fell from 2.7692 to
2.7507 GHz against its 2.65 GHz (both design runs, `signoff sim ... bands`, extracted core).

## Model 2 to 5% above the transistors from the stopped core alone

The first model took every capacitance from `.ac` of the stopped core (whole chain at its
balanced operating point): the fixed part, the bank unit and the varactor sections' C-V,
averaged over the measured gate swing. Against the `bands` points of the CI run at ss_hot
(extracted core) it read 1.8% (band 111, Vtune 1.0 V) to 5.0% (band 000, 0.2 V) high. The
running core needed 57 to 93 fF more than the stopped one, and the excess fell by about 5 fF
for each bank unit turned on. The likely causes, which were not probed device by device: the
pairs spend part of each cycle in triode, where their gate capacitance grows, and an off bank
unit's switch conducts near the swing's extremes, so a running off unit holds more than a
stopped one.

Fix: two running points that the model is not judged at (band 000 and band 111, Vtune 0.4 V)
give the running excess `c_run` and the running bank unit: the capacitance that each point's
frequency needs, less what the model gives from the stopped core there. The model's worst error
over the 24 points then fell to 0.21% at ss_hot (band 000, Vtune 1.0 V; design run of the
`model` bench, extracted core). Those two frequencies no longer feed the model: see "Model
1.07% above the transistors with a sine describing function".

## Reduced core 4.4% above its own extraction

The reducer of "Extracted core ten times slower than the schematic" wrote each set of parallel
fingers as one device with `ng` fingers and joined the 19 segments of each bank plate resistor
into one rppd. Both changed the circuit. The kit's MOS model divides its outer fringe
capacitance (`cfrw`) by `ng`, so the multi-finger form lost most of the fingers' fringe
capacitance: the disabled core held 13% less differential susceptance at 2.5 GHz than the raw
extraction (tank admittance deck, tt, band 000). The joined resistor put half of its whole body
capacitance, about 9 fF, straight on its plate, since the kit's rppd model carries half on each
terminal (band 000: susceptance 2.3% high, conductance 21% low, same deck).

Fix: parallel fingers become one instance with `m=` their count and every resistor segment is
kept; the floating rppd bodies are still eliminated exactly, which is right because the model
carries their capacitance. `tests/test_admittance.py` holds the reduced core's differential
admittance at 2.5 GHz within 0.1% of the raw extraction in bands 000 and 111 at tt, and runs in
CI. On the design of the earlier CI run, unchanged otherwise, band 000 at Vtune 0.2 V fell from
2.8685 to 2.7428 GHz and the peak Kvco from 280.3 to 252.7 MHz/V (`kvco`, ss_hot, extracted
core, design runs before and after), so every frequency that the earlier documents gave was
about 4.4% high. The bank and the fixed capacitance were re-centred on the faithful extraction
(see the varactor entries below).

The kept segments cost time: a 20 ns transient of the core on its coil took 14.2 s against 7.4 s
with each plate resistor joined (ss_hot, one thread, design runs). A ladder of five sections per
plate resistor, each dissolved node's capacitance shared between its section's ends by
distance, took 10.4 s but left band 000's conductance at 2.5 GHz 6.1% under the raw
extraction's (ten sections: 1.7%), against the test's 0.1%, so the segments stay.

## Varactor gate oxide at 1.91 V with Vtune railed

With the wells and channels at `vtune`, section 0's gates biased at `vss` saw 1.911 V between
gate and channel at ss, 1.32 V, -40 C with Vtune 1.32 V, on every cycle; `gate_stress` ran only
at Vtune 1.0 V and missed it. A charge pump rails `vtune` in acquisition, so the port must take
0 to VDD.

Tried, on one varactor pair alone driven by a 0.66 V peak differential sine at 2.5 GHz (ss,
-40 C, gate bias 0.2 V; "span" is the section's capacitance change from Vtune 0.2 to 1.0 V,
"swing" the gate's negative excursion at Vtune 1.32 V; design runs of a deck not kept):

| Section | Swing | Gate to channel | Span | Outcome |
|---|---|---|---|---|
| 28.3 um coupling MIM, 4 um fingers (the fault) | 0.478 V | 1.597 V | reference | |
| the same, bias raised to 0.3 V | 0.478 V | 1.498 V | -8% | dropped: the overlap was already near 17 MHz |
| a 15 um MIM from gate to `vss` | 0.397 V | 1.516 V | -26% | dropped: overlap |
| 20 um MIM, 6 um fingers | 0.307 V | 1.427 V | -10% | dropped: overlap |
| 24 um MIM, 6 um fingers | 0.367 V | | +13% | dropped: Kvco near 350 MHz/V once re-centred |
| 22 um MIM, 5 um fingers | 0.368 V | 1.488 V | -6% | kept, then scaled to 22.9 um and 5.4 um |

Fix: section 0's gates on `vgb` and section 1's on `vgh`, each from its own NMOS follower in
`vco_bias`; a coupling MIM of 22.9 um square against 32 fingers of 5.4 um, so that the gate
follows the tank by about 0.56 instead of 0.75. The bands were re-centred: the fixed trim MIM
went and the bank MIM grew from 11.25 to 11.65 um. `stress` now rails Vtune to 0 and to VDD in
bands 000 and 111 at both supply ends. A tank amplitude held against supply was not tried: the
start-up factor has about 4% margin at ss_hot.

## Bias-node noise 17 dB above the Leeson term

At review the bias nodes' baseband noise frequency-modulated the tank: about -102 dBc/Hz at
1 MHz against the Leeson term's -119.4 (tt), which the `noise` bench could not see.

Tried (design runs, `noise` and the datasheet's `settling`, extracted core):
- RC low-passes on the outputs `ntail`, `vbn`, `vgb` (2.1 to 5.9 Mohm rhigh on 5.4 to 10.9 pF),
  bypassed for 40 ns after enable: the total estimate reached -116.5 to -119.1 dBc/Hz over the
  four corners, but `kvco_bias_settled` read 32.1 mV at ss_hot: as the oscillation starts the
  pair and varactor gates' charge moved `vgb`, `vgh` and `vbn` by 20 to 32 mV, and behind
  2.1 Mohm they need microseconds to return. Dropped.
- Variants of that first cut at tt, enable only: without the hold switches and kick MIMs
  26.8 ns from enable to 0.1%; also without the dummy tail gate 38.9 ns (`ntail` left 7.9 mV
  low); without the kick MIMs 28.9 ns; without the hold switches 13.7 ns (kept so: eight
  devices fewer).
- Filters at the followers' gates without kick MIMs: 39.4 ns from enable at ss_hot (`vbn`
  dipped 94 mV, `vgb` 73 mV).

Fix: the low-passes sit on the gates of the devices that drive `vbn`, `vgb` and `vgh`, so those
nodes stay low-impedance; kick MIMs from the enable edge supply the charge that the enable
step draws; `ntail`, the tail mirror's gate, is filtered by 5.9 Mohm and 10.9 pF with a switch
that bypasses the resistor while `en` is low and for about 40 ns after it rises, and a dummy
tail gate returns the charge the tail takes at enable.

## A false operating point at ss_cold

With the filtered bias, one `kvco` point (ss_cold, Vtune 0.5 V) started from an operating point
with `ibias` at 6.3 V and `vbn` at 0.32 V: ngspice's dynamic gmin stepping failed at the default
100 iterations, source stepping followed, and it stopped on a solution that only an ideal
current source allows. With 500 iterations (`itl1`) the dynamic gmin stepping completed and
the same point started from `nbias` 0.539 V, `vbn` 0.963 V, as its neighbours do. The next CI
run still met the false point once, in the `model` bench's transistor points under the planted
bank fault (ss_cold, band 011, Vtune 0.6 V), so that fault ended in a failed run instead of a
missed row. With `rshunt=1e12` beside `itl1=500` (1e12 ohm from each node to ground, 6 ppm of
the 5.9 Mohm filter resistor) the same deck's six operating points all start from `nbias`
0.539 V (design runs of the operating points alone).

## CI over its time with 266 plate-resistor segments

The kept segments of "Reduced core 4.4% above its own extraction" made every transient of the extracted core about twice as
slow, and CI (30 min wall on 8 cores) no longer fitted: `bands` at ff_cold timed out at 20
minutes. Each off plate also carried 9 to 18 fF of the chain's body capacitance.

Fix: each plate-bias resistor is drawn in rhigh (1360 ohm/sq against rppd's 260) as 3 segments
of 0.5 x 10 um in series: 98.1 kohm at tt against the rppd chain's 99.1 kohm (operating point,
kit models). rhigh's temperature coefficient (-2300 ppm/K) and wider spread give 142 kohm at
ss_cold (rppd 108), 107 at ss_hot (110) and 86 at ff_cold (89). The chain's body capacitance
falls from about 20 to 3 fF, and the raw extraction from 1704 to 1570 fF in all. A `kvco` run
at tt took 231 s against 355 s before, the two run side by side (extracted core, one thread,
design runs). The
bands moved by under 3 MHz: ss_hot band_low 2.1818 GHz, band_high 2.8585 GHz, overlap 18.7 MHz;
ff_cold 2.2169 and 2.7504 GHz (`bands`, extracted core, design runs); `startup_factor` 3.128
at ss_hot, `gate_stress` 1.565 V at ss_cold. The higher rhigh at -40 C slows the plates'
release: from band 111 to 000 the frequency settles to 0.1% in 42.3 ns at ss_cold against
35.2 ns with rppd, and in 42.5 against 43.9 ns at ss_hot, so the worst of the two corners does
not grow (`settling` of runs/datasheet.toml, extracted core, design runs of this design with
and without the change; 377 s of CPU against 574 s at ss_hot).

On the way, the first rhigh layout failed LVS: Magic writes rhigh without nSD (7/0), so it was
extracted as rppd. `layout/extblock.py` now adds nSD over the resistors of the rhigh cells, as
it adds EXTBlock.

## Frequency 24 ns from enable: kick MIMs sized for the old coupling MIM

With the varactor sections on 22.9 um coupling MIMs, the kick MIMs KG and KH in `vco_bias`
(26 um, against the 28.3 um coupling MIMs of the design they were sized on) gave `vgb` and
`vgh` more charge than the varactor gates draw as the tank's common mode falls at enable:
`vgb` rose from 323 to 364 mV and `vgh` from 549 to 585 mV within 6 ns, and since a follower
pulls its output down only with its bias current they fell back over about 20 ns, holding the
frequency 0.19% high 18 ns after enable (tt, band 100, Vtune 0.6 V, extracted core, design run
saving the bias nodes). `make settle` gave 23.8 ns from enable at tt and 21.0 ns at ff_cold
against the aim of 20 ns.

Fix: KG and KH give the charge that a section's two coupling MIMs draw as the tank's common
mode falls about 0.5 V at enable, from `en`'s 1.2 V swing: 2 x 0.5/1.2 = 0.83 of one 22.9 um
MIM, 20.9 um square; their rppd grows from 6.3 to 6.5 um to keep the gate feed's time
constant. From enable, the datasheet's `settling` bench gave 14.5 ns at tt,
18.9 ns at ss_cold, 16.0 ns at ss_hot and 16.1 ns at ff_cold (design runs, extracted core):
the slow corners take longer than the 8.2 and 8.6 ns that they took with the larger kick
(not traced further), but every corner is within 20 ns. `gate_stress` at
1.32 V moved from 1.569 to 1.568 V at ss_cold and from 1.447 to 1.456 V at ff_cold, where a
varactor gate is the worst device (`stress`, design runs).

## CI over 30 minutes

A clean-clone `.ci/run` of 6643b02 took 1838 s of wall time, over CI's 30 minutes (the run
before, of the same design, 1718 s). Nearly all of it is ngspice: the `spec` check's benches
took about 10 000 CPU seconds on 8 cores and the planted bank fault reruns the `model` bench at
every corner (3591 s of CPU, 470 s of wall time). `startup` alone took 2104 s: each of its 40
mismatch samples also rang the kick on the tank with the tails off, and ran 45 ns.

Fix: the kick's ring is a property of the tank with the tails off, which mismatch of the pairs
does not reach, so the `factor` bench rings it once a corner; `startup` runs end at 35 ns. On
the 40 samples of the 6643b02 run, t90 read from runs cut at 40 ns equalled t90 from 45 ns,
and cut at 35 ns it was at most one half cycle (0.22 ns) later, since the amplitude overshoots
by about 0.5% and falls back (`startup`, extracted core, the CI run's own waveforms). In the
next clean-clone run (033d5e4) `startup` took 1264 s of CPU against 2104 s, `pytest` spread
over the cores took 11 s against 53 s, and the whole run 1591 s; the run after it, of 8260fdc,
gave the same figures in 1751 s, with every bench's CPU time about 10% above the run before.
CI keeps under its 30 minutes, but with little margin while a planted fault reruns `model`.
The frequency benches' windows stay where `make settle` puts them: the slow corners still
drift 0.08% between 25 and 37 ns, so they cannot be shortened.

On the way, the next clean-clone run failed `signoff/vco_core.toml`: its `core` bench, the core
alone on its coil, had reused the `factor` reducer, which now also wants the kick's ring. The
core bench now has its own reducer, the start-up factor alone (`measure.py core`).

## Divider mismatch not measured at one crossing

In `make crossings`, the `divider` bench at sf, 1.08 V, 85 C printed a ratio of 2.00001 for
all ten mismatch samples, and signoff judged `divider_mismatch` not measured there: ten equal
figures show nothing of the mismatch. The ratio varies only in its seventh digit.

Fix: the bench also prints `out_mv`, the divider output's peak differential swing, an analog
figure beside the count; at that crossing it reads 352 to 368 mV over the ten samples and the
row is met (`signoff sim runs/crossings.toml divider --corner sf_1v08_hot`, design run).

## Electromigration: seven wires over the limit on their RMS current

The first electromigration table (`make em`: `signoff sim runs/em.toml em` at ff_cold and at ff,
1.32 V, 85 C, bands 000 and 111, extracted core with ammeters) met the process specification's
figures on DC everywhere, at most 78% (the 2 um vss link, 3.12 mA at 85 C), but seven wires
missed them on RMS, which the table holds to the same figures. The pair devices' drain currents
reach 3.9 mA (NMOS) and 5.2 mA (PMOS) RMS against 1.4 mA DC at ff_cold in band 000, since their
drain junctions and gate-drain charge swing with the tank, and the PMOS pair's sources draw
6.1 mA RMS against 2.9 mA DC, at twice the tank frequency, as the tank's common mode moves. Over
the limit were the crossovers' three Via3 cuts (216% in the PMOS pair, 164% in the NMOS pair,
111% for the NMOS gates), the PMOS pair's 1 um Metal4 bridge (129%), the 2 um vdd link and the
Metal1 of the 2 um vdd rail (154% and 137%), and the NMOS pair's 1.2 um gate tracks (111%, the
coupling MIM's 2.7 mA RMS).

Fix: each crossover's Via3 covers its track's height less 0.2 um a side (18 cuts on the 3 um tank
tracks, 9 on the gate tracks) and its Metal4 bridge is 2 um wide; the gate tracks are 1.5 um;
the PMOS pair's vdd rail and its link to the strap are 4 um, which makes the core 2 um taller
(50 011 um²). Every wire now meets its limit, the least margin the NMOS gate track at 89% (RMS);
those wires are now at 27 to 89%. `signoff run signoff/vco_core.toml` ends SIGNOFF PASS and
`make rules` finds no violation. The bands moved by the added wiring capacitance (`signoff sim
signoff/vco.toml bands --corner tt`, extracted core, design runs before and after): lowest band
2.2050 to 2.2037 GHz, highest 2.8065 to 2.8040 GHz, least overlap 29.74 to 29.68 MHz, least
amplitude 1020.5 to 1019.5 mV.

## The tuning slope turns at the bottom of the Vtune range

With both sections' wells on `vtune` and their gates on `vgb` (about 0.32 V) and `vgh` (about
0.55 V), chosen to keep the thin oxide within 1.65 V with Vtune railed, the frequency rose with
Vtune between 0.2 and 0.3 V in every band at tt (up to 10 MHz/V) and at the slow corners (up to
33 MHz/V at ss_cold and 53 MHz/V at ss_hot, band 000), and at ss_hot bands 101 to 111 stayed
flat up to 0.4 V (`make curves`, bench `tuning`, extracted core). At the bottom of the range
both sections' gates sat above their wells, on the accumulation side of the C-V, so lowering
Vtune added capacitance. The `kvco` reducer took |df| per step, so no row saw the sign. The
row `kvco_falls` (the largest signed slope in every band, at most -20 MHz/V) read up to
+10.5 MHz/V at tt, band 111 (`signoff sim signoff/vco.toml tuning --corner tt`).

Tried (design runs at the four corners, the extracted core and its schematic edited alike,
nominal sample):
- Section 0 with its wells on `vtune`, its gates fed from `vss` and an 18.6 um coupling MIM;
  section 1 with its wells on `vdd` and its gates on `vgb` (0.33 V): both bands 000 and 111
  fell at every step (least |slope| 64 MHz/V, band 111 at ff_cold), but `stress` at ss_cold,
  1.32 V read 1.735 V from section 0's gate to its channel with Vtune at VDD (1.663 V once
  settled, the rest at the enable step) and 1.684 V from section 1's gate to its well with
  Vtune at 0 (1.53 V settled). Dropped.
- The final biases with both coupling MIMs at 18.6 um: `stress` 1.581 V, peak Kvco 269 MHz/V,
  but the least band overlap fell to 18.5 MHz (ss_cold) and every band rose by about 1%, which
  would leave the lowest band edge near 30 MHz inside band_low's limit at the crossings.
  Dropped.

Fix: section 1 becomes inversion-mode (`varactor_pair_vdd`, wells on `vdd`), so a gate never
rises above its well, and keeps its 22.9 um MIM; `vgh` falls to about 0.44 V (R4 14 um) so that
gate to well stays within 1.65 V with Vtune at 0. Section 0 keeps its wells on `vtune`, `vgb`
falls to about 0.14 V (R3 3 um) and its coupling MIM to 18.6 um, so that its gate stays within
1.65 V of its channel with Vtune at VDD; KG, the kick MIM that gives `vgb` the charge its gates
draw at enable, follows the smaller couplers (17 um). Section 0's C-V at its DC gate level is
flat at Vtune 0.2 to 0.3 V, but its gates swing about 0.36 to 0.39 V there, and averaged over
that swing its capacitance rises by 56 fF/V. Design runs of the fix (extracted core): every
band falls at every step at tt, least -51.2 MHz/V (band 111); `gate_stress` 1.578 V at
ss_cold, 1.32 V; each section's capacitance averaged over its running gate swing rises with
Vtune over 0.2 to 1.0 V in bands 000 and 111, least 10.3 fF/V for section 0 and 8.9 fF/V for
section 1 (`cv` of runs/datasheet.toml at tt).

## CI at 43 minutes with the tuning row

`kvco_falls` runs the `tuning` bench in each of the eight bands at the four corners: 32 runs of
nine points, 288 transients. In the clean-clone CI run of b2e4019 they took 5620 s of ngspice
CPU, and the whole run 2575 s of wall time on 8 cores, over the 30 minutes that CI aims at; the
other benches' CPU times rose by 25 to 40% against the run before (`model` 3847 s against
2724 s), as more runs shared the cores.

The tuning points already end at 27 ns and are read from 16 ns instead of the other frequency
benches' 25 to 37 ns, which `make settle` allows for a slope (the flattest step within 2.3 MHz/V
of its settled slope). Not fixed: the aim stays missed. Left untried: a still shorter window,
which would eat into the row's margin (band 111 reads -27.5 MHz/V at ss_cold against -20).

## Model 1.07% above the transistors with a sine describing function

The design review asked that no frequency of the running core feed the model. `c_run` and the
running bank unit then came from a describing function of the tank at band 000 and band 111,
Vtune 0.4 V: the whole chain driven by a sine across the tank at the running amplitude, the
coil's winding taken out exactly, C from the quadrature part of the fundamental current. The
model read 0.35 to 1.07% high at all 24 points and missed `model_agreement` at ss_hot with
1.065% (band 000, Vtune 0.6 V; design run of the `model` bench, extracted core, 2 ps step). The
sine gave 998.4 fF in band 000 where the running point's frequency needs 1019.6 fF. The running
tank voltage carries a third harmonic of 5.7% of the fundamental there (9.9% at ff_cold), and
the harmonics' reactive power lowers the running frequency, which a sine drive cannot see.

Fix: the drive is the running waveform, the fundamental with the third and fifth harmonics at
the running point's size and phase, at the model's own frequency (after one short run, since
at ff_cold the capacitance rose 1% as the drive's frequency fell 11%), on the 24 points' 5 ps
step. The largest error is now 0.31% at tt, 0.48% at ss_cold, 0.15% at ss_hot and 0.60% at
ff_cold (design runs of the `model` bench, extracted core); the stopped core alone is 4.7 to
10.8% off. The attempts are recorded in "model_agreement, attempt 1" and "attempt 2".
