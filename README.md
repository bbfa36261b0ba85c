# catchstart-lc-vco

catchstart-lc-vco is a 2.5 GHz LC VCO for the PLL of a 2.5 Gb/s optical-link transceiver, on
IHP SG13G2 with sg13_lv devices only. It tunes 2.35 to 2.65 GHz from Vtune 0.2 to 1.0 V at
VDD 1.08 to 1.32 V and -40 to 85 C. A complementary cross-coupled core runs on a 3 nH coil
(a pi model derived from its geometry), two sections of PMOS varactor pairs tune inside a band,
and a three-bit binary cap_cmim bank picks one of eight bands. A CML buffer with rsil loads drives a
CML divide-by-two, whose f/2 outputs go to the PLL.

The NMOS pair's gates are AC-coupled from the opposite tank node through cap_cmim and biased
from a replica, so that the pairs stay at 0.13 um and the tail's mirror sits in saturation at
the DC point at 1.08 V; while the core runs, the conducting NMOS drain still pulls the tail
below its Vdsat near each cycle's low point, and the datasheet's headroom curve shows how long.

## Block diagram

```
 ibias ──► ┌──────────┐
           │ vco_bias │  biases stay up while en is low; ntail, vbn, vgb and vgh
           │          │  reach the core through low-passes below 15 kHz
           └────┬─────┘
                └───────────┬─────────────────┬─────────────────┐
 en ─────────────────────── │ ─────────────── │ ─────────────── │   tail switches
                      ┌─────┴──────┐    ┌─────┴──────┐    ┌─────┴───────┐
 vtune ─────────────► │  vco_core  │    │ cml_buffer │    │ cml_divider │──► divp/divn (f/2)
 band[2:0] ─────────► │            │───►│ rsil loads │───►│ 2 cml_latch │    on vdd_div
                      └─────┬──────┘    └────────────┘    └─────────────┘
                 tankp/tankn│                      clkp/clkn
                         ┌──┴───┐
                         │ coil │  lumped pi model from model/coil.py
                         └──────┘
```

## Results

All figures come from one `.ci/run` on a clean clone of commit b2e4019 (later commits change
only documents): `signoff run signoff/vco.toml` judges
every row on `vco_core` on the core's extracted netlist (signoff's own extraction of the drawn
core, with wiring capacitance, reduced by `layout/merge.py`) and the buffer, divider and bias
on their schematics (wire loads estimated with cap_cpara), all with the coil model of
`spice/coil.spice`. "Worst" is the worst value over the corners that the row runs at; start-up
covers 20 fixed-seed mismatch samples at each slow corner, the divider 10 at ss_hot.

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

Every bench holds the whole chain, so signoff's table marks each row "on the schematic" (some
of its cells are); its note names the schematic cells (bias, buffer, latch and the kit
inverter), and each bench's cell file includes `vco_core` "extracted by the project".

The phase noise is an estimate, and the figure that the documents and the model's jitter use is
the total, `phase_noise_total`: ngspice has no periodic noise analysis, so `noise` applies
Leeson's formula to the input-referred current noise of tank, pairs and rppd bias resistors
from `.noise` at the balanced operating point (the locked row `phase_noise`), and adds in power
the baseband FM of each bias input of the core, ½(K·v_n/fm)², with v_n from `.noise` of the
running chain's operating point and K = df/dV from a small offset in a transient. The datasheet
gives each term and df/d(`ibias`) at the four corners.

Outside CI, `make crossings` runs each block's shortest bench, the `tuning` bench in every band
and the `stress` bench at 17 further corners (slow and fast at the other supply and temperature
ends, passives against transistors, sf and fs) and records the band edges' margin to the band
limits, aiming at 30 MHz; `make settle` checks each frequency bench's window against a point
150 ns on and times the settling from enable and from band changes. Both are made on this
design: `doc/crossings.md` meets every row at the 17 crossings, with the lowest band edge
38.7 MHz inside band_low's limit (ss with bcs passives, 1.32 V, 85 C), the highest 64.4 MHz
beyond band_high's (ff with wcs passives, 1.32 V, -40 C) against the 30 MHz aim, the flattest
tuning step at -32.6 MHz/V (ss with bcs passives, 1.08 V, -40 C, band 111) and `gate_stress` at
most 1.588 V (ff with wcs passives, -40 C, 1.32 V); `doc/settling.md` puts every window within
0.069% of its point 150 ns on, the `tuning` bench's flattest step within 2.3 MHz/V of its
settled slope, and the frequency within 0.1% at most 17.7 ns after enable in band 100 at Vtune
0.6 V (ss_cold) and 41.9 ns after a band change (111 to 000, ss_hot).

## Model

`model/vco.sv` is a real-number SystemVerilog model that reads like its equations: frequency
from the coil's L and R and the tank capacitance, which adds the bank, the stopped core's C-V
averaged over the varactor gates' swing, and what the running core holds beyond the stopped
one; amplitude; and period jitter from the total phase-noise estimate (Leeson plus the bias
inputs' FM). The `model` bench makes its parameters from block runs of the extracted core at
each corner and judges it on 24 transistor points that give none of them: what the running core
holds beyond the stopped one comes from a describing function, the tank driven with the running
waveform at the model's own frequency, and no frequency of the running core feeds the model.
The datasheet (`doc/datasheet.md`) gives its equations, where each parameter comes from, and
its figures.

## Layout

`layout/vco_core.tcl` draws the core in Magic from the kit's device generators: 49 220 um² (184
by 267.5 um). One column holds from the bottom the `vtune` decoupling MIMs, the tail (mirror
units interleaved with their enable switches), the NMOS pair, the seven bank
units, the two varactor sections (section 1's wells tied on Metal2 to the `vdd` strap) and the
PMOS pair, each mirror-symmetric about the tank's
centre line; both pairs are common-centroid with dummies. The tank runs on two TopMetal2 buses
either side of the centre line, the controls come in on Metal4 from the left and the bias lines
from the right, and `vss` rails with substrate ties run along the rows. `signoff run
signoff/vco_core.toml` finds no DRC error and an LVS match, and `layout/rules.py` finds no LU.b
or wide-line spacing violation (worst LU.b distance 7.85 um of 20 um). `make em` writes the
datasheet's electromigration table: every wire and via array on the tail, supply and tank
paths, its width or cuts measured on the GDS and its currents from ammeters in the extracted
core at ff_cold and at ff, 1.32 V, 85 C, is within the process specification's limits on DC and
on RMS; the least margin is the NMOS pair's 1.5 um gate track at 90% of its limit (RMS), and on
DC the 2 um `vss` link at 78%.

![core layout](doc/img/vco_core_layout.png)

## Use

The build needs, on the `PATH`: ngspice (45 here), xschem (3.4.7), Magic (8.3), Icarus Verilog
(`iverilog` and `vvp`, 13.0), `signoff`, GNU make, `patch`, and Python 3.11 or later with its
`venv` module (Debian's `python3-venv`); and the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`, with `PDK=ihp-sg13g2`). The Python packages (numpy, the KLayout module, pytest and
pytest-xdist) are pinned in `requirements.txt`: the first make target that needs Python sets up
a virtual environment of them under `build/venv` (PyPI must be reachable once), and `make`
puts it first on the `PATH` for the benches' reducers.

The whole chain at typical, printing the tank frequency and the divide ratio:

```
make whole
```

The tests (coil model, leaf schematics, bench reducers, the model, the extraction reducer, the
layout rule script), spread over every core:

```
make test
```

On a clean clone with an empty HOME and no Python package installed beforehand, `make test`
set up, built and passed in 22 s (d349203), and `make whole` after it took 108 s (d1030b5); the times below come
from those runs, and for the records from their last runs.

| Target | Does | Needs | Time on this machine (8 cores) |
|---|---|---|---|
| `make venv` | the virtual environment of `requirements.txt` under `build/venv` | Python's `venv`, PyPI | 9 s |
| `make all` | netlists of the leaves, each cell's netlist, the core's layout and its reduced extraction | xschem, Magic, `signoff extract`, the kit | 6 s |
| `make whole` | `all`, then the `whole` bench at tt | ngspice | 108 s more (one ngspice run) |
| `make test` | `all`, then pytest | Icarus, ngspice | 10 s more |
| `make rules` | LU.b and wide-line spacing on the core's GDS | the KLayout module | seconds |
| `make picture` | redraws `doc/img/vco_core_layout.png` | the KLayout module | seconds |
| `make model-check` | the model's own tests | Icarus | seconds |
| `make crossings`, `make settle` | the records outside CI (`doc/crossings.md`, `doc/settling.md`) | ngspice | about 80 minutes on 8 cores, and 30 minutes beside `make curves` |
| `make model-sweep` | parameter sets at 1.08, 1.2 and 1.32 V and -40, 27 and 85 C and the model over the tuning family (`doc/model_sweep.md`) | ngspice, Icarus | about 40 minutes (nine `model` runs one after another, beside `make curves`) |
| `make curves`, `make plots` | the datasheet's curves (`doc/curves.md`), then their PNGs | ngspice; matplotlib in `PLOT_PYTHON` | about 55 minutes on 4 cores |

CI runs `.ci/run`, which installs the system packages, makes the same virtual environment (in a
temporary folder, named with `VENV`), builds from source, runs `make test` and `make rules`,
then `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off. In the CI run that made
the table above, `signoff run signoff/vco.toml` (every row of the specification, both circuit
faults) and `signoff run signoff/vco_core.toml` (the drawn core: DRC, LVS, its start-up factor
on the extracted netlist and the layout fault) both gave SIGNOFF PASS, and `signoff/pending`
listed nothing open.

That run took 2575 s of wall time on 8 cores, over CI's aim of 30 minutes (see Design
failures, "CI at 43 minutes with the tuning row"). The ngspice CPU time of each bench, summed
over corners and samples, was 5620 s for `tuning` (the 32 runs of `kvco_falls`, eight bands at
four corners), 3847 s for `model`, 1505 s for `bands`, 1376 s for `startup`, 990 s for `kvco`,
654 s for `whole`, 630 s for `noise`, 543 s for `stress`, 146 s for `divider`, 56 s for
`pushing`, 36 s for `factor`, 20 s for `buffer`, 12 s for `supply` and 10 s for `core`; the
faults' reruns (571 s of wall time, mostly `model` at every corner under the bank fault) are
not in these sums. `.ci/run` prints these times for its own run.

## Design notes

The plan's budgets held except where the first simulations showed otherwise, and
`doc/failures.md` records each case. The main departures:

| Item | Plan | Now | Reason |
|---|---|---|---|
| core tail | 2.2 mA, 44 units | 3.0 mA, 60 units at the DC point; 2.62 mA averaged while running (ss_hot, band 000, Vtune 0.6 V, schematic design run) | start-up factor of 3 at ss_hot; the tail leaves saturation near each cycle's low point |
| pairs | L at most 0.15 um, width from the gm budget | 176 um / 0.13 um each | negative conductance after gds and the coupling divider |
| coil | 12 um width, 3 um spacing | 10.4 um width, 5 um spacing, 224.6/142.2 um | TopMetal2 wide-line spacing; Q of 10 at 2.5 GHz |
| varactor n-wells | `vdd` | section 0 on `vtune`, section 1 on `vdd` | a well on `vtune` lets the gate rise above it, into accumulation, at low Vtune, so section 1 (gates near 0.44 V) has its wells on `vdd`; there a gate near 0.33 V already saw 1.684 V to its well (ss_cold, 1.32 V, Vtune at 0, design run), so section 0 (gates near 0.14 V) keeps its wells on `vtune` |
| reference unit | diode at its own Vgs | held at the tail's Vds under a replica | mirror copies 3.0 mA without DIBL error |
| varactor gate biases | section 0 on `vss`, section 1 on a resistor ladder | section 0 on `vgb` (about 0.14 V), section 1 on `vgh` (about 0.44 V), each from an NMOS follower, always on | each gate stays within 1.65 V of its channel and well with Vtune railed to 0 or VDD, and neither section reaches the accumulation side of its C-V; a ladder was pumped by the varactor gates |
| varactor sections | coupling MIM sized for the span | 18.6 um (section 0) and 22.9 um (section 1) square coupling MIMs against 32 fingers of 5.4 by 0.3 um a side | section 0's gate follows the tank by about 0.5 in inversion, which holds it within 1.65 V of a railed Vtune |
| bias inputs of the core | taken straight from `vco_bias` | low-passes at the gates that drive `vbn`, `vgb` and `vgh` (2.1 Mohm, 5.4 pF) and on `ntail` (5.9 Mohm, 10.9 pF, bypassed while `en` is low and for 40 ns after it rises); kick MIMs from `en` give `vbn`, `vgb` and `vgh` the charge that the pair and varactor gates draw at enable | the bias nodes' baseband noise frequency-modulated the tank; without the kicks the filtered nodes held the frequency for 40 to 60 ns after enable |
| bank plate-bias resistors | rppd | rhigh, three segments of 10 um (98 kohm at tt) | a sixth of rppd's body capacitance on each off plate, and a core that simulates twice as fast extracted |
| bank plates | held at `vss` through 99 kohm when on | a clamp to `vss` on each plate, gated by the bit | an on switch saw 1.70 V at the enable step at slow, 1.32 V, -40 C |

The review of the plan and the runs that cover each finding are in `doc/design_review.rst`.

## Files

| Path | Contents |
|---|---|
| `xschem/*.sch`, `*.sym` | the nine leaf cells (two of them the varactor sections) drawn in xschem with each device's sizing reason beside it, and their symbols; netlisted by `make` |
| `spice/vco_core.spice`, `spice/cml_divider.spice`, `spice/vco.spice` | hand-written higher levels |
| `model/coil.py`, `spice/coil.spice` | coil pi model and its generated subcircuit |
| `model/vco.sv`, `model/vco_points_tb.sv` | the real-number model, and its bench over a list of points |
| `benches/model.py`, `benches/model_blocks.sp`, `benches/model_points.sp` | the `model` command bench: block runs, parameter set, the model against 24 transistor points |
| `layout/vco_core.tcl` | the core's layout, drawn in Magic |
| `layout/extblock.py`, `layout/extract.toml`, `layout/merge.py` | marks the core as a block for extraction; reduces the extracted netlist |
| `layout/rules.py`, `layout/picture.py` | LU.b and wide-line spacing on the GDS; the layout picture |
| `benches/*.sp`, `benches/fixture.spice` | ngspice benches and their common pin drivers and load |
| `benches/measure.py` | reduces each bench's waveforms to its figures |
| `signoff/vco.toml`, `signoff/vco.limits.toml`, `signoff/pending` | configuration of the chain, locked limits, open items |
| `signoff/vco_core.toml` | configuration of the drawn core |
| `runs/` | the records outside CI: crossings, settling, the model sweep, the datasheet's curves (`datasheet.py` runs them, `curves.py` reduces them, `plots.py` draws them) |
| `doc/datasheet.md` | the datasheet: ports, operating conditions, curves, the model and the results |
| `doc/` | design review, design failures, the records of crossings, settling, the model sweep and the datasheet's curves, images |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted faults in `tests/faults/` |
