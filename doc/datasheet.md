# catchstart-lc-vco datasheet

catchstart-lc-vco is a 2.5 GHz LC VCO with a divide-by-two output for the PLL of a 2.5 Gb/s
optical-link transceiver, on IHP SG13G2 with sg13_lv devices only. A complementary
cross-coupled core on a 3 nH coil tunes inside a band with two sections of PMOS varactor
pairs, section 0 with its wells on `vtune` and section 1 inversion-mode with its wells on `vdd`,
and picks one of eight bands with a three-bit binary bank of cap_cmim units. Together the bands cover 2.35 to 2.65 GHz from Vtune 0.2 to 1.0 V at VDD
1.08 to 1.32 V and -40 to 85 C. A CML buffer with rsil loads drives a CML divide-by-two on its
own supply, whose f/2 outputs go to the PLL. The bias block runs from a 50 uA reference from
the PLL and stays biased while the tails are switched off.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V | core, bias and buffer |
| `vss` | ground | 0 V | ground and substrate |
| `vdd_div` | supply | 1.08 to 1.32 V, at or above `vdd` | CML divider |
| `vtune` | analog input | 0.2 to 1.0 V in lock; 0 to VDD without harm | tuning inside a band, from the loop filter; carries every varactor's channel, section 0's wells and 2.4 pF of on-chip decoupling; the frequency falls as Vtune rises, at every 0.1 V step from 0.2 to 1.0 V in every band (row `kvco_falls`); a charge pump may rail it during acquisition (the `gate_stress` row runs at Vtune 0 and VDD) |
| `band[2:0]` | digital input | 0 / VDD, static | band code; 000 is the highest band, 111 the lowest |
| `en` | digital input | 0 / VDD | high runs the core, buffer and divider tails; low switches them off, the bias stays on; rises only once `ibias` is present and the bias has settled (Power-up) |
| `ibias` | current input | 50 uA into the pin | reference current from the PLL; present before `en` rises (Power-up) |
| `divp`, `divn` | differential output | CML from rsil loads to `vdd_div` | f/2, for an AC-coupled PLL input |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| `vdd`, `vdd_div` | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| `vtune` | 0.2 | | 1.0 | V |
| `ibias` | | 50 | | uA |
| Tank frequency, over the eight bands | 2.35 | | 2.65 | GHz |

`vdd_div` is tied to `vdd` or held above it; with `vdd_div` below `vdd` the divider can stop.

The outputs `divp` and `divn` each drive the PLL's input: one sg13g2_inv_1 through an 8 by 8 um
cap_cmim, biased at VDD/2 through 20 kohm.

### Power-up

`ibias` must be present, and the bias settled, before `en` rises: the bias low-passes (below
15 kHz) settle over many time constants after `ibias` arrives, and with `ibias` and `en` rising
together the core fails to start within the start-up time. The settling times from enable
below assume a settled bias.

## Curves

The corners of the curves are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives),
ss_hot (ss, 1.08 V, 85 C, wcs passives) and ff_cold (ff, 1.32 V, -40 C, bcs passives). Every
curve is from `signoff sim runs/datasheet.toml`, one nominal sample without mismatch, with the
core as its extracted netlist and the bias, buffer and divider as schematics, unless its
caption says otherwise; `runs/datasheet.py` (`make curves`) runs them and records their figures
in Datasheet curves, and `runs/plots.py` (`make plots`) draws every image below from the same
runs.

### Tuning family

![tuning family at tt](img/tuning_tt.png)
![tuning family at ss_cold](img/tuning_ss_cold.png)
![tuning family at ss_hot](img/tuning_ss_hot.png)
![tuning family at ff_cold](img/tuning_ff_cold.png)

The eight bands from Vtune 0.2 to 1.0 V in 0.1 V steps at tt, ss_cold, ss_hot and ff_cold
(bench `tuning`, extracted core), each point read from 16 to 27 ns of a kicked run, as the
`kvco_falls` row reads it. At their Vtune ends the eight bands span 2.213 to 2.828 GHz at tt,
2.174 to 2.859 GHz at ss_cold, 2.188 to 2.889 GHz at ss_hot and 2.229 to 2.765 GHz at ff_cold,
so 2.35 to 2.65 GHz (shaded) is covered at every corner, and neighbouring bands overlap there
by at least 24.1 MHz (ss_cold). This window reads a point up to about 0.05% above its level
after 150 ns (`doc/settling.md`); the band rows are judged on the `bands` bench, read from 25 to
37 ns, in the results table. The least amplitude, in band 111, is 1026 mV peak differential at
tt, 987 mV at ss_cold, 815 mV at ss_hot and 1214 mV at ff_cold. Every point is tabulated in
Datasheet curves, section Tuning family.

### Kvco

![Kvco in band 000](img/kvco.png)

The slope between neighbouring 0.1 V points in band 000, plotted at the midpoints, from the same
`tuning` runs at the four corners (extracted core); negative because the frequency falls as
Vtune rises. Section 0 sets the slope below about 0.5 V and section 1 above it. The largest
|Kvco| is 250 MHz/V at tt, 296 at ss_cold, 279 at ss_hot and 227 at ff_cold, at Vtune 0.5 to
0.8 V; the least, from 0.2 to 0.3 V, is 66 MHz/V at ss_cold and 110 MHz/V at ff_cold.

The frequency falls at every step, in every band and at every corner (row `kvco_falls`). The
flattest step is band 111's from 0.2 to 0.3 V: -27.5 MHz/V at ss_cold, -31.0 at ss_hot, -51.2
at tt and -63.0 at ff_cold. The band is to be chosen with Vtune held at 0.6 V. A band so chosen
does not hold lock over every later change of temperature or supply across their ranges; the
PLL chooses the band again when Vtune nears 0.2 or 1.0 V. Every point is in Datasheet curves,
section Tuning family.

### Tail mirror headroom at ss_cold

![tail headroom](img/headroom.png)

The tail's Vds over two cycles of the running core at ss_cold, band 000 at Vtune 0.6 V, from
`headroom` on the extracted core (solid) and from `vdsat` on the schematic (dashed), with the
mirror's Vdsat, the PSP model's vdss of tail_mirror's XM1, which exists only in the schematic
netlist (`vdsat`, dotted); grey is the tank of the extracted run. At the DC point (tails on,
before the kick) the tail sits at a Vds of 268 mV against a Vdsat of 160 mV (schematic); running
at 1.06 V peak differential, its Vds swings from 34 to 264 mV on the extracted core, and on the
schematic it is below Vdsat for 60% of each period.

The tank's common mode sits near VDD - |Vgs,p|, about 0.45 to 0.5 V at 1.08 V, so at the low
point of each swing the conducting NMOS's drain falls towards its source and pulls the tail node
down with it, and the mirror leaves saturation twice a period. The mirror then delivers less
than it copies: averaged over whole periods from 25 to 37 ns the tail carries 2.16 mA against
2.97 mA at the DC point (schematic, the device's own current), and the `vdd` pin draws 4.18 mA
against 4.68 mA (extracted core), so the running core has 27% less tail current than its DC
point.

### Start-up envelope

![start-up envelope](img/startup.png)

The half-cycle peaks of the differential tank from the enable edge with a 1 mV kick, bands 111
and 000 at Vtune 0.6 V, at ss_cold and ss_hot (bench `startup` of the sign-off configuration,
one nominal sample, `--samples 0`, extracted core). The kick rings down for the first 2 to 3 ns,
while the `en` pin rises and the tails turn on. The envelope reaches 90% of its final value 6.3
ns (band 000) and 8.4 ns (band 111) after enable at ss_cold, and 6.9 and 10.3 ns at ss_hot,
where band 111 settles at 829 mV peak; the sign-off row over 20 mismatch samples is given in the
results table.

### Varactor sections' C-V

![varactor C-V](img/cv.png)

Each varactor section alone (the `varactor_pair` and `varactor_pair_vdd` schematics: two PMOS
varactors, their cap_cmim couplers and gate rppd), differential capacitance at 2.5 GHz against
Vtune (bench `cv`). The dotted curve is the small-signal capacitance at the section's gate bias
at tt; the whole chain's operating point puts `vgb` at 0.143 V and `vgh` at 0.438 V there
(extracted core). The others are the large-signal capacitance at each corner: at each Vtune the
small-signal C-V averaged over the section's own gate swing in the running chain, band 000
(over bands 000 and 111 the gates swing 254 to 393 mV in section 0 and 337 to 461 mV in
section 1 at tt).

Section 0, its wells on `vtune`, steps from 85 to 143 fF over Vtune 0.2 to 1.0 V at tt, mostly
below 0.8 V. Section 1, its wells on `vdd`, stays between 81 and 86 fF up to 0.5 V and steps
above it to 150 fF, its step moved up by its gates' higher bias and by the well's body effect.
At its DC gate level section 0 sits at the flat minimum of its C-V from Vtune 0.2 to 0.3 V, but
its gates swing into inversion there, and averaged over that swing its capacitance rises with
Vtune. Section 1's gates never rise above its wells, so it cannot accumulate. Over 0.2 to
1.0 V each section's large-signal capacitance rises at every 0.1 V step, in bands 000 and 111
at the four corners: by at least 6.6 fF/V in section 0 (near 1.0 V at ff_cold, where it is fully
inverted) and 8.0 fF/V in section 1 (near 0.35 V at ss_hot). Every figure is in Datasheet
curves, section Varactor sections' C-V.

### Amplitude and supply current against ibias

![amplitude and current against ibias](img/ibias.png)

The peak differential tank amplitude and the `vdd` pin's current (core, bias and buffer,
averaged over whole periods) against `ibias`, band 100 at Vtune 0.6 V, at tt and ss_hot (bench
`ibias`, extracted core). The current follows `ibias` (2.62, 3.49, 4.66, 6.32 and 8.81 mA at 25,
35, 50, 70 and 100 uA, tt; 2.54 to 8.05 mA at ss_hot), but the amplitude peaks at the nominal 50
uA (1071 mV at tt, 878 mV at ss_hot) and falls beyond it (963 and 812 mV at 100 uA): the core is
voltage-limited, and a larger `ibias` buys current, not swing.

### Frequency settling

![frequency settling](img/settling.png)

The frequency over sliding windows of ten periods, from the enable edge (band 100 at Vtune
0.6 V, 1 mV kick) and from a band change while running at Vtune 0.6 V, at the four corners
(bench `settling`, extracted core, 200 ns after each event). The settling time is the start of
the first window after which every window reads within 0.1% of the final value, the frequency
over the last 30 ns; it runs from the `en` pin or the first band bit pin crossing half its
swing. This answers finding RV-4 of the design review.

| Corner | From enable | Band 100 to 111 | Band 111 to 000 |
|---|---|---|---|
| tt | 14.5 ns | 0.9 ns | 29.5 ns |
| ss_cold | 17.7 ns | 2.2 ns | 41.0 ns |
| ss_hot | 8.2 ns | 1.9 ns | 41.9 ns |
| ff_cold | 16.5 ns | 0.8 ns | 9.6 ns |

The `en` pin crosses half its swing 0.7 to 1.5 ns after the fixture's driver edge, since one
sg13g2_inv_1 drives the three blocks' tail switches. After enable the frequency falls from
several tenths of a percent high as the amplitude grows and the AC-coupled varactor and NMOS
gates recharge, and at the slow corners undershoots by up to about 0.14% before it recovers.
Switching bank units on (100 to 111) settles within 2.2 ns; switching them off (111 to 000)
leaves the frequency low by up to about 0.28% for tens of nanoseconds, consistent with the
released plates rising slowly to their off level, and takes 10 to 42 ns. The times from enable
are for band 100 at Vtune 0.6 V; band 000 at Vtune 0.2 V fails the 20 ns: the same bench with
that band and Vtune gives 32.2 ns at ss_cold and 29.8 ns at ss_hot (design runs, `signoff sim
runs/datasheet.toml settling --at band2=0 --at vtune_v=0.2`). A PLL should allow 45 ns from a
band change before it trusts the frequency to 0.1%.
`make settle` records the same times together with each frequency bench's window
(`doc/settling.md`).

### The drawn core

![core layout](img/vco_core_layout.png)

The core as `layout/vco_core.tcl` draws it (picture by `layout/picture.py`, `make picture`);
the README gives its floorplan and area.

## Electromigration

Every wire and via array of the drawn core that carries tail or tank current, against the
process specification's limits (section "Maximum Current Densities", 11 years at 105 C): 1 mA/um
on Metal1 (0.36 mA up to 0.36 um wide), 2 mA/um on Metal2 to Metal5 (0.6 mA up to 0.3 um wide),
15 mA/um on TopMetal1 and 16 mA/um on TopMetal2; 0.4 mA a cut of Via1 to Via4, 1.4 mA of TopVia1
and 10 mA of TopVia2. The specification gives these figures from electromigration tests, for the
average current, and gives no RMS or peak figure: DC is held to them, and so is RMS, as a strict
bound on self-heating. "Used" is the larger of DC and RMS over the limit; peaks are given beside
them.

Widths and cut counts are measured on the GDS that `layout/vco_core.tcl` writes, at a probe
point inside each wire; where a leaf is placed more than once, the least is kept. "Share" is the
part of the named current that the wire carries: half for a crossover (ABBA BAAB puts half of
each pair device across the centre line from its stripe), two fingers over the device's finger
count for a finger's lane or column, an eighth for a gate lane (four pieces a device, each gate
bar fed from both ends), a fifth for one of a varactor section's five gate stacks, and for a
rail or track drawn on two or three metals joined by via bands, each metal's sheet conductance
over their sum (the specification's typical sheet resistances); a via band carries its whole
wire's current over all its cuts. The mirror's source track is given the whole tail current, a
bound. The tank bus is read where it meets the coil terminal, and each row's stripe and TopVia2
array carry that row's current alone.

| Wire | Layer | Width or cuts | Share | DC mA | RMS mA | Peak mA | Limit mA | Used | Run |
|---|---|---|---|---|---|---|---|---|---|
| vss rail of the tail mirror | Metal1 | 2.00 um | 0.444 | 1.384 | 1.385 | 1.516 | 2.00 | 69% | ff_1v32_hot, 111, 1.0 V |
| vss rail of the tail mirror | Metal2 | 2.00 um | 0.556 | 1.730 | 1.731 | 1.894 | 4.00 | 43% | ff_1v32_hot, 111, 1.0 V |
| vss rail of the tail mirror, via band | Via1 | 281 cuts | 1 | 3.113 | 3.117 | 3.410 | 112.40 | 3% | ff_1v32_hot, 111, 1.0 V |
| vss link, rail to strap | Metal2 | 2.00 um | 1 | 3.113 | 3.117 | 3.410 | 4.00 | 78% | ff_1v32_hot, 111, 1.0 V |
| vss strap | Metal2 | 4.00 um | 1 | 3.113 | 4.491 | 7.846 | 8.00 | 56% | ff_cold, 000, 0.2 V |
| tail switch source column, two fingers | Metal1 | 0.30 um | 1 | 0.104 | 0.104 | 0.114 | 0.36 | 29% | ff_1v32_hot, 111, 1.0 V |
| tail switch drain lane, two fingers | Metal2 | 0.20 um | 1 | 0.104 | 0.104 | 0.114 | 0.60 | 17% | ff_1v32_hot, 111, 1.0 V |
| tail switch drain lane via | Via2 | 1 cut | 1 | 0.104 | 0.104 | 0.114 | 0.40 | 26% | ff_1v32_hot, 111, 1.0 V |
| mirror source track | Metal3 | 2.00 um | 1 | 3.113 | 3.144 | 4.472 | 4.00 | 79% | ff_1v32_hot, 111, 1.0 V |
| mirror source lane via | Via2 | 1 cut | 1 | 0.104 | 0.105 | 0.149 | 0.40 | 26% | ff_1v32_hot, 111, 1.0 V |
| mirror drain lane, two fingers | Metal2 | 0.20 um | 1 | 0.104 | 0.105 | 0.149 | 0.60 | 17% | ff_1v32_hot, 111, 1.0 V |
| mirror drain lane via | Via2 | 1 cut | 1 | 0.104 | 0.105 | 0.149 | 0.40 | 26% | ff_1v32_hot, 111, 1.0 V |
| mirror tail track at its pin | Metal3 | 3.00 um | 1 | 3.113 | 3.144 | 4.472 | 6.00 | 52% | ff_1v32_hot, 111, 1.0 V |
| tail link between the rows | Metal3 | 3.00 um | 1 | 3.113 | 3.144 | 4.472 | 6.00 | 52% | ff_1v32_hot, 111, 1.0 V |
| NMOS pair tail track at its pin | Metal3 | 3.00 um | 1 | 3.113 | 3.144 | 4.472 | 6.00 | 52% | ff_1v32_hot, 111, 1.0 V |
| NMOS pair tail track | Metal1 | 3.00 um | 0.286 | 0.889 | 0.898 | 1.278 | 3.00 | 30% | ff_1v32_hot, 111, 1.0 V |
| NMOS pair tail track | Metal2 | 3.00 um | 0.357 | 1.112 | 1.123 | 1.597 | 6.00 | 19% | ff_1v32_hot, 111, 1.0 V |
| NMOS pair tail track | Metal3 | 3.00 um | 0.357 | 1.112 | 1.123 | 1.597 | 6.00 | 19% | ff_1v32_hot, 111, 1.0 V |
| NMOS pair tail track, via band | Via1 | 1145 cuts | 1 | 3.113 | 3.144 | 4.472 | 458.00 | 1% | ff_1v32_hot, 111, 1.0 V |
| NMOS pair tail track, via band | Via2 | 1145 cuts | 1 | 3.113 | 3.144 | 4.472 | 458.00 | 1% | ff_1v32_hot, 111, 1.0 V |
| NMOS source column, two fingers | Metal1 | 0.30 um | 1 | 0.035 | 0.060 | 0.136 | 0.36 | 17% | ff_cold, 000, 0.2 V |
| NMOS drain lane, two fingers | Metal2 | 0.20 um | 1 | 0.035 | 0.089 | 0.208 | 0.60 | 15% | ff_cold, 000, 0.2 V |
| NMOS drain lane via | Via2 | 1 cut | 1 | 0.035 | 0.089 | 0.208 | 0.40 | 22% | ff_cold, 000, 0.2 V |
| NMOS tank track | Metal3 | 3.00 um | 1 | 1.556 | 3.923 | 9.151 | 6.00 | 65% | ff_cold, 000, 0.2 V |
| NMOS tank crossover | Metal3 | 1.50 um | 0.5 | 0.778 | 1.961 | 4.575 | 3.00 | 65% | ff_cold, 000, 0.2 V |
| NMOS tank crossover | Via3 | 18 cuts | 0.5 | 0.778 | 1.961 | 4.575 | 7.20 | 27% | ff_cold, 000, 0.2 V |
| NMOS tank crossover bridge | Metal4 | 2.00 um | 0.5 | 0.778 | 1.961 | 4.575 | 4.00 | 49% | ff_cold, 000, 0.2 V |
| NMOS track to stripe | Via3 | 70 cuts | 1 | 1.556 | 3.923 | 9.151 | 28.00 | 14% | ff_cold, 000, 0.2 V |
| NMOS track to stripe | Via4 | 70 cuts | 1 | 1.556 | 3.923 | 9.151 | 28.00 | 14% | ff_cold, 000, 0.2 V |
| NMOS track to stripe | TopVia1 | 14 cuts | 1 | 1.556 | 3.923 | 9.151 | 19.60 | 20% | ff_cold, 000, 0.2 V |
| coupling MIM to gate track | Via4 | 51 cuts | 1 | 0.002 | 2.708 | 5.540 | 20.40 | 13% | ff_cold, 000, 0.2 V |
| coupling MIM to gate track | Via3 | 51 cuts | 1 | 0.002 | 2.708 | 5.540 | 20.40 | 13% | ff_cold, 000, 0.2 V |
| NMOS gate track | Metal3 | 1.50 um | 1 | 0.002 | 2.708 | 5.540 | 3.00 | 90% | ff_cold, 000, 0.2 V |
| NMOS gate crossover | Metal3 | 1.50 um | 0.5 | 0.001 | 1.354 | 2.770 | 3.00 | 45% | ff_cold, 000, 0.2 V |
| NMOS gate crossover | Via3 | 9 cuts | 0.5 | 0.001 | 1.354 | 2.770 | 3.60 | 38% | ff_cold, 000, 0.2 V |
| NMOS gate crossover bridge | Metal4 | 2.00 um | 0.5 | 0.001 | 1.354 | 2.770 | 4.00 | 34% | ff_cold, 000, 0.2 V |
| NMOS gate lane | Metal2 | 0.20 um | 0.125 | 0.000 | 0.339 | 0.692 | 0.60 | 56% | ff_cold, 000, 0.2 V |
| NMOS gate lane via to track | Via2 | 1 cut | 0.125 | 0.000 | 0.339 | 0.692 | 0.40 | 85% | ff_cold, 000, 0.2 V |
| NMOS gate lane via to gate bar | Via1 | 1 cut | 0.125 | 0.000 | 0.339 | 0.692 | 0.40 | 85% | ff_cold, 000, 0.2 V |
| NMOS row tank stripe | TopMetal1 | 7.00 um | 1 | 1.556 | 5.834 | 11.069 | 105.00 | 6% | ff_cold, 000, 0.2 V |
| NMOS row stripe to bus | TopVia2 | 39 cuts | 1 | 1.556 | 5.834 | 11.069 | 390.00 | 1% | ff_cold, 000, 0.2 V |
| vdd strap | Metal2 | 4.00 um | 1 | 3.113 | 5.701 | 9.431 | 8.00 | 71% | ff_cold, 000, 0.2 V |
| vdd link, strap to rail | Metal2 | 4.00 um | 1 | 3.112 | 6.351 | 10.308 | 8.00 | 79% | ff_cold, 000, 0.2 V |
| vdd rail of the PMOS pair | Metal1 | 4.00 um | 0.444 | 1.383 | 2.823 | 4.581 | 4.00 | 71% | ff_cold, 000, 0.2 V |
| vdd rail of the PMOS pair | Metal2 | 4.00 um | 0.556 | 1.729 | 3.528 | 5.727 | 8.00 | 44% | ff_cold, 000, 0.2 V |
| vdd rail of the PMOS pair, via band | Via1 | 1245 cuts | 1 | 3.112 | 6.351 | 10.308 | 498.00 | 1% | ff_cold, 000, 0.2 V |
| PMOS source column, two fingers | Metal1 | 0.30 um | 1 | 0.035 | 0.103 | 0.228 | 0.36 | 28% | ff_cold, 000, 0.2 V |
| PMOS drain lane, two fingers | Metal2 | 0.20 um | 1 | 0.035 | 0.121 | 0.282 | 0.60 | 20% | ff_cold, 000, 0.2 V |
| PMOS drain lane via | Via2 | 1 cut | 1 | 0.035 | 0.121 | 0.282 | 0.40 | 30% | ff_cold, 000, 0.2 V |
| PMOS tank track | Metal3 | 3.00 um | 1 | 1.556 | 5.328 | 12.416 | 6.00 | 89% | ff_cold, 000, 0.2 V |
| PMOS tank crossover | Metal3 | 1.50 um | 0.5 | 0.778 | 2.664 | 6.208 | 3.00 | 89% | ff_cold, 000, 0.2 V |
| PMOS tank crossover | Via3 | 18 cuts | 0.5 | 0.778 | 2.664 | 6.208 | 7.20 | 37% | ff_cold, 000, 0.2 V |
| PMOS tank crossover bridge | Metal4 | 2.00 um | 0.5 | 0.778 | 2.664 | 6.208 | 4.00 | 67% | ff_cold, 000, 0.2 V |
| PMOS track to stripe | Via3 | 70 cuts | 1 | 1.556 | 5.328 | 12.416 | 28.00 | 19% | ff_cold, 000, 0.2 V |
| PMOS track to stripe | Via4 | 70 cuts | 1 | 1.556 | 5.328 | 12.416 | 28.00 | 19% | ff_cold, 000, 0.2 V |
| PMOS track to stripe | TopVia1 | 14 cuts | 1 | 1.556 | 5.328 | 12.416 | 19.60 | 27% | ff_cold, 000, 0.2 V |
| PMOS row tank stripe | TopMetal1 | 7.00 um | 1 | 1.556 | 5.328 | 12.416 | 105.00 | 5% | ff_cold, 000, 0.2 V |
| PMOS row stripe to bus | TopVia2 | 21 cuts | 1 | 1.556 | 5.328 | 12.416 | 210.00 | 3% | ff_cold, 000, 0.2 V |
| varactor section 0 row tank stripe | TopMetal1 | 7.00 um | 1 | 0.001 | 1.719 | 3.264 | 105.00 | 2% | ff_cold, 111, 1.0 V |
| varactor section 0 row stripe to bus | TopVia2 | 27 cuts | 1 | 0.001 | 1.719 | 3.264 | 270.00 | 1% | ff_cold, 111, 1.0 V |
| varactor section 0 MIM to gate strap, one stack | Via4 | 2 cuts | 0.2 | 0.000 | 0.344 | 0.653 | 0.80 | 43% | ff_cold, 111, 1.0 V |
| varactor section 0 MIM to gate strap, one stack | Via3 | 2 cuts | 0.2 | 0.000 | 0.344 | 0.653 | 0.80 | 43% | ff_cold, 111, 1.0 V |
| varactor section 0 MIM to gate strap, one stack | Via2 | 2 cuts | 0.2 | 0.000 | 0.344 | 0.653 | 0.80 | 43% | ff_cold, 111, 1.0 V |
| varactor section 0 MIM to gate strap, one stack | Via1 | 2 cuts | 0.2 | 0.000 | 0.344 | 0.653 | 0.80 | 43% | ff_cold, 111, 1.0 V |
| varactor section 1 row tank stripe | TopMetal1 | 7.00 um | 1 | 0.001 | 1.937 | 3.409 | 105.00 | 2% | ff_cold, 111, 1.0 V |
| varactor section 1 row stripe to bus | TopVia2 | 36 cuts | 1 | 0.001 | 1.937 | 3.409 | 360.00 | 1% | ff_cold, 111, 1.0 V |
| varactor section 1 MIM to gate strap, one stack | Via4 | 2 cuts | 0.2 | 0.000 | 0.387 | 0.682 | 0.80 | 48% | ff_cold, 111, 1.0 V |
| varactor section 1 MIM to gate strap, one stack | Via3 | 2 cuts | 0.2 | 0.000 | 0.387 | 0.682 | 0.80 | 48% | ff_cold, 111, 1.0 V |
| varactor section 1 MIM to gate strap, one stack | Via2 | 2 cuts | 0.2 | 0.000 | 0.387 | 0.682 | 0.80 | 48% | ff_cold, 111, 1.0 V |
| varactor section 1 MIM to gate strap, one stack | Via1 | 2 cuts | 0.2 | 0.000 | 0.387 | 0.682 | 0.80 | 48% | ff_cold, 111, 1.0 V |
| bank row tank stripe | TopMetal1 | 7.00 um | 1 | 0.000 | 1.187 | 2.081 | 105.00 | 1% | ff_cold, 111, 1.0 V |
| bank row stripe to bus | TopVia2 | 18 cuts | 1 | 0.000 | 1.187 | 2.081 | 180.00 | 1% | ff_cold, 111, 1.0 V |
| bank MIM to plate spine, one stack | Via4 | 24 cuts | 1 | 0.000 | 1.187 | 2.081 | 9.60 | 12% | ff_cold, 111, 1.0 V |
| bank MIM to plate spine, one stack | Via3 | 24 cuts | 1 | 0.000 | 1.187 | 2.081 | 9.60 | 12% | ff_cold, 111, 1.0 V |
| bank MIM to plate spine, one stack | Via2 | 24 cuts | 1 | 0.000 | 1.187 | 2.081 | 9.60 | 12% | ff_cold, 111, 1.0 V |
| bank plate spine | Metal2 | 1.00 um | 1 | 0.000 | 1.187 | 2.081 | 2.00 | 59% | ff_cold, 111, 1.0 V |
| bank plate comb stripe, two fingers | Metal2 | 0.24 um | 1 | 0.000 | 0.119 | 0.208 | 0.60 | 20% | ff_cold, 111, 1.0 V |
| bank plate comb stripe via | Via1 | 2 cuts | 1 | 0.000 | 0.119 | 0.208 | 0.80 | 15% | ff_cold, 111, 1.0 V |
| tank bus at the coil terminal | TopMetal2 | 9.00 um | 1 | 0.004 | 20.971 | 29.979 | 144.00 | 15% | ff_cold, 111, 1.0 V |

Written by `make em` (`layout/em.py table`) on 2026-12-26, from `signoff sim runs/em.toml em` at
ff_1v32_hot (ff, 1.32 V, 85 C) and ff_cold (ff, 1.32 V, -40 C): the fast corners at 1.32 V,
where the tail's current (largest hot) and the tank's AC currents (largest cold) peak. Each run
holds band 000 at Vtune 0.2 V, the highest frequency, where the pairs', varactors' and coupling
MIMs' AC currents are largest, and band 111 at Vtune 1.0 V, where every bank unit is on and
carries its tank current. The core is its extracted netlist (`make extract`) with an ammeter in
every device terminal on the tail, supply and tank nets and in its tank and supply ports
(`layout/em.py probe`); the bias, buffer and divider are schematics. Each figure is the largest
over the runs, over whole tank periods from 17 ns to the end of the run at 30 ns; "Run" names
the run that gave the larger of its DC and RMS.

Every wire meets its limit. The least margin is the NMOS gate track (Metal3, 1.50 um), at 90% of
its limit; on DC alone the least is the vss link, rail to strap (Metal2, 2.00 um), at 78%.

## Model

`model/vco.sv` is a real-number SystemVerilog model (Icarus Verilog, `iverilog -g2012`). It
gives the frequency from Vtune, the band bits, supply and temperature, the tank amplitude, and
the period jitter, and toggles a differential output with that jitter from a fixed seed:

    f         = sqrt(1 - R^2 C / L) / (2 pi sqrt(L C))
    C         = C_run + C_swing(Vtune) + (band[0] + 2 band[1] + 4 band[2]) C_unit
    C_swing   = (1/pi) * integral over a cycle of C_ss(Vtune - dVg - a sin th) cos^2 th dth
    sigma_T^2 = L(1 MHz) * (1 MHz)^2 / f^3

L and R are the coil's winding from `model/coil.py` (R at the set's temperature). C_ss(Vtune)
is the small-signal capacitance across the tank of the stopped core (the whole chain at its
balanced operating point, bank off), from `.ac` at Vtune levels from -0.8 to 2.0 V, which set
the varactor gates' level against their channels; the stopped bank unit is every unit on minus
off, over seven. Two running points (band 000 and band 111 at Vtune 0.4 V, 16 ns from a kick)
give the tank amplitude, the third and fifth harmonics of the tank voltage, and the varactor
gates' swing a and mean shift dVg (each the mean over both sections' gates), over which C_swing
averages C_ss. Their frequency is used only to find whole periods. C_swing takes a gate's swing
as an equal swing of Vtune the other way, which holds for section 0, whose wells sit on
`vtune`, and leaves out the body effect of section 1's wells on `vdd`.

C_run, what the running core holds beyond the stopped one, and the running C_unit come from a
describing function: the whole chain with its coil, bank off and bank on, is driven across the
tank by the running points' waveform (fundamental, third and fifth harmonic at their own size
and phase) at the model's own frequency, and C is the quadrature part of the fundamental
current over the drive, after the coil's winding is taken out exactly. The model's frequency
for the drive comes from a short first run of band 000, since at ff_cold the driven capacitance
rises by 1% as the drive's frequency falls by 11%. No frequency of the running core feeds the
model. C_run is about 87 fF at ss_hot and 204 fF at ff_cold, and without it the stopped core
alone is 4.8 to 10.9% off (the CI run of the results table, extracted core). The harmonics
matter: with a sine drive the model missed by 1.07% at ss_hot, because the running tank's third
harmonic (5.7% of the fundamental there, 9.9% at ff_cold) lowers the frequency through its
reactive power (Design failures, and the attempts in `doc/attempts/`).

L(1 MHz) is the total estimate of the `noise` bench's deck at that corner (`pn_total_dbc`: the
Leeson term plus the baseband FM of the core's bias inputs), the parameter `pn_total_1mhz_dbc`;
it is an estimate, since ngspice has no periodic noise analysis. Supply and temperature enter
through the parameter set: each set is simulated at one supply and temperature, and the model
refuses any other.

The `model` bench (`benches/model.py`, a command bench of `signoff/vco.toml`) makes the set at
every corner on the extracted core and judges the model on 24 transistor points, every band at
Vtune 0.2, 0.6 and 1.0 V, none of which gives a parameter. The largest error in the CI run that
made the results table:

| Corner | Largest error | Period jitter, model | Least amplitude, model |
|---|---|---|---|
| tt | 0.20 % | 12.8 fs rms | 1032 mV |
| ss_cold | 0.35 % | 20.6 fs rms | 979 mV |
| ss_hot | 0.17 % | 20.6 fs rms | 813 mV |
| ff_cold | 0.46 % | 23.0 fs rms | 1220 mV |

The period jitter is the largest over the 24 points and the amplitude the least; both are the
model's figures, the jitter from the total phase-noise estimate.

`make model-sweep` makes sets at typical process for 1.08, 1.2 and 1.32 V at -40, 27 and
85 C: the model covers 2.35 to 2.65 GHz at all nine with at least 21 MHz of band overlap (1.32 V,
-40 C), and agrees with the transistors within 0.32% (1.32 V, -40 C; Model sweep, extracted
core).

## Results

Every row of the specification's table, from one `.ci/run` on a clean clone of commit b2e4019 (`signoff run
signoff/vco.toml` and `signoff run signoff/vco_core.toml`). "Worst" is the worst value over the
corners that the row runs at; start-up covers 20 fixed-seed mismatch samples at each slow
corner, the divider 10 at ss_hot. The core is its extracted netlist, and the bias, buffer and
divider are schematics with estimated wire loads.

| Row | Limit | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| band_low: lowest band frequency | at most 2.35 GHz | 2.229 GHz | ff_cold | `bands` | core extracted, rest schematic |
| band_high: highest band frequency | at least 2.65 GHz | 2.765 GHz | ff_cold | `bands` | core extracted, rest schematic |
| band_overlap: least overlap of neighbouring bands | at least 0 MHz | 28.6 MHz | ss_cold | `bands` | core extracted, rest schematic |
| kvco: peak slope in band 000, 0.1 V steps | at most 350 MHz/V | 296 MHz/V | ss_cold | `kvco` | core extracted, rest schematic |
| startup_factor: Rp over the pairs' negative resistance | at least 3 | 3.16 | ss_hot | `factor` | core extracted, rest schematic |
| startup: enable to 90% amplitude from a 1 mV kick | at most 40 ns | 10.8 ns | ss_hot, sample 20 | `startup` | core extracted, rest schematic |
| amplitude: least differential tank amplitude, peak | at least 500 mV | 821 mV | ss_hot | `bands` | core extracted, rest schematic |
| buffer_swing: least peak differential buffer output | at least 300 mV | 519 mV | ss_hot | `buffer` | core extracted, rest schematic |
| supply_current: core, bias and buffer | at most 6 mA | 4.68 mA | tt | `supply` | core extracted, rest schematic |
| main_typical: whole chain, band 100 at Vtune 0.6 V | 2.35 to 2.65 GHz | 2.441 GHz | tt | `whole` | core extracted, rest schematic |
| main_divides: tank over divider frequency | 1.99 to 2.01 | 2.0000 | ff_cold | `whole` | core extracted, rest schematic |
| model_agreement: model against 24 transistor points | at most 1 % | 0.46 % | ff_cold | `model` | model against core extracted, rest schematic |
| phase_noise (stretch): Leeson estimate at 1 MHz | at most -110 dBc/Hz | -116.9 dBc/Hz (estimate) | ss_hot | `noise` | core extracted, rest schematic |
| phase_noise_total (own row): Leeson term plus the bias inputs' FM at 1 MHz | at most -110 dBc/Hz | -112.3 dBc/Hz (estimate) | ff_cold | `noise` | core extracted, rest schematic |
| pushing (stretch): not met | at most 100 MHz/V | 28.7 MHz/V in band 100 at Vtune 0.6 V with `en` and the band pins held; the higher bands at low Vtune exceed 100 MHz/V at tt (band 010 at 0.2 V, 2.64 GHz: 111 MHz/V, design run with `--at`) | tt | `pushing` | core extracted, rest schematic |
| gate_stress (own row): largest terminal voltage, Vtune at 0 and VDD, at 1.08 and 1.32 V | at most 1.65 V | 1.578 V | ss_cold, 1.32 V | `stress` | core extracted, rest schematic |
| kvco_bias_settled (own row): bias nodes' distance from DC in the `kvco` window | at most 5 mV | 3.20 mV | ss_cold | `kvco` | core extracted, rest schematic |
| kvco_falls (own row): largest signed df/dVtune over the 0.1 V steps, every band | at most -20 MHz/V | -27.5 MHz/V | ss_cold, band 111 | `tuning` | core extracted, rest schematic |
| divider_mismatch (own row): tank over divider frequency, 10 mismatch samples | 1.99 to 2.01 | 2.0001 | ss_hot, sample 1 | `divider` | core extracted, rest schematic |
| core_startup_factor (`signoff/vco_core.toml`): core alone on its coil | at least 3 | 3.21 | ss_hot | `core` | core extracted, bias schematic |

Every frequency is read from an ngspice transient with gear integration and a 5 ps step,
which reads a running tank slightly low: band 000 at Vtune 1.0 V at tt read 2.66687 GHz at
5 ps, 2.66945 GHz at 2.5 ps and 2.67053 GHz at 1.25 ps (the `bands` deck's point, extracted
core, design runs on the core before its varactor sections took their present arrangement), so
the benches read about 0.15% (4 MHz) below the step-free value, alike in every band. The lowest
band edge then sits about 3 MHz higher than printed, inside the 38.7 MHz that `make crossings`
leaves to band_low's limit.

The phase noise is an estimate. The Leeson term (the locked row `phase_noise`) comes from
`.noise` of tank, pairs and bias resistors at the balanced operating point, with the simulated
amplitude and the tank's loaded Q. The total (`phase_noise_total`, the figure for the PLL's
budget and the model's jitter) adds in power the baseband FM of each bias input of the core,
½(K·v_n/fm)² at fm = 1 MHz, where v_n is the node's `.noise` at the running chain's operating
point with a noiseless reference current and K its df/dV from a small offset in series with the
core's input (`noise` bench, band 100 at Vtune 0.6 V, the CI run above; K in MHz/V, v_n in
nV/√Hz, terms in dBc/Hz):

| Corner | Leeson | `ntail` K, v_n, term | `vbn` K, v_n, term | `vgb` K, v_n, term | `vgh` K, v_n, term | Total | df/d`ibias` |
|---|---|---|---|---|---|---|---|
| tt | -119.5 | -865, 0.72, -127.1 | -14, 22.2, -132.9 | 90, 7.43, -126.5 | 69, 8.89, -127.3 | -117.5 | -1.53 MHz/uA |
| ss_cold | -119.7 | -317, 0.48, -139.4 | 160, 15.5, -115.2 | 103, 6.13, -127.0 | 50, 7.26, -131.8 | -113.6 | +0.37 MHz/uA |
| ss_hot | -116.9 | -373, 0.67, -135.1 | 107, 18.4, -117.2 | 108, 7.92, -124.3 | 46, 10.0, -129.7 | -113.5 | -0.15 MHz/uA |
| ff_cold | -121.6 | -1158, 0.76, -124.1 | -140, 21.5, -113.4 | 76, 6.53, -129.1 | 81, 7.38, -127.5 | -112.3 | -2.51 MHz/uA |

`vtune`'s sensitivity is Kvco and `ibias`'s is df/d`ibias`: the noise of the loop filter and of
the PLL's reference current enters there, and is the PLL's to add. `vbn`, the NMOS pair's gate
bias from its replica, leaves the largest term at the slow and fast corners.

