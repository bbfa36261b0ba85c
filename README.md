# catchstart-lc-vco

catchstart-lc-vco is a 2.5 GHz LC VCO for the PLL of a 2.5 Gb/s optical-link transceiver, on
IHP SG13G2 with sg13_lv devices only. It tunes 2.35 to 2.65 GHz from Vtune 0.2 to 1.0 V at
VDD 1.08 to 1.32 V and -40 to 85 C. A complementary cross-coupled core runs on a 3 nH coil
(a pi model derived from its geometry), PMOS inversion-mode varactors tune inside a band, and a
three-bit binary cap_cmim bank picks one of eight bands. A CML buffer with rsil loads drives a
CML divide-by-two, whose f/2 outputs go to the PLL.

The NMOS pair's gates are AC-coupled from the opposite tank node through cap_cmim and biased
from a replica, which leaves the tail its headroom at 1.08 V while both pairs stay at 0.13 um.

## Block diagram

```
 ibias ──► ┌──────────┐
           │ vco_bias │  nbias, vbn, vgb stay biased while en is low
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

All figures come from the `signoff run signoff/vco.toml` of one `.ci/run`, on the schematic netlists (wire loads
estimated with cap_cpara), with the coil model of `spice/coil.spice`. "Worst" is the worst
value over the corners that the row runs at; start-up covers 20 fixed-seed mismatch samples at
each slow corner. No layout exists yet, so nothing here is extracted.

| Row | Limit | Worst | Where | Bench | Netlist |
|---|---|---|---|---|---|
| band_low: lowest band frequency | at most 2.35 GHz | 2.248 GHz | ff_cold | `bands` | schematic |
| band_high: highest band frequency | at least 2.65 GHz | 2.827 GHz | ff_cold | `bands` | schematic |
| band_overlap: least overlap of neighbouring bands | at least 0 MHz | 53 MHz | ff_cold | `bands` | schematic |
| kvco: peak slope in band 000, 0.1 V steps | at most 350 MHz/V | 341 MHz/V | ss_hot | `kvco` | schematic |
| startup_factor: Rp over the pairs' negative resistance | at least 3 | 3.61 | ss_hot | `factor` | schematic |
| startup: enable to 90% amplitude from a 1 mV kick | at most 40 ns | 16.1 ns | ss_hot, sample 19 | `startup` | schematic |
| amplitude: least differential tank amplitude, peak | at least 500 mV | 875 mV | ss_hot | `bands` | schematic |
| buffer_swing: least peak differential buffer output | at least 300 mV | 504 mV | ss_hot | `buffer` | schematic |
| supply_current: core, bias and buffer | at most 6 mA | 4.30 mA | tt | `supply` | schematic |
| main_typical: whole chain, band 100 at Vtune 0.6 V | 2.35 to 2.65 GHz | 2.456 GHz | tt | `whole` | schematic |
| main_divides: tank over divider frequency | 1.99 to 2.01 | 1.9996 | ss_hot | `whole` | schematic |
| model_agreement: model against transistors | at most 1 % | not built | | | |
| phase_noise (stretch): Leeson estimate at 1 MHz | at most -110 dBc/Hz | -117.3 dBc/Hz (estimate) | ss_hot | `noise` | schematic |
| pushing (stretch) | at most 100 MHz/V | 4.2 MHz/V | tt | `pushing` | schematic |
| gate_stress (own row): largest terminal voltage | at most 1.65 V | 1.61 V | ff_cold | `stress` | schematic |

The phase noise is an estimate: ngspice has no periodic noise analysis, so `noise` takes the
input-referred current noise of tank, pairs and rppd bias resistors from `.noise` at the
balanced operating point and applies Leeson's formula with the simulated amplitude and the
tank's loaded Q.

## Use

The whole chain at typical, printing the tank frequency and the divide ratio:

```
make whole
```

The tests (coil model, leaf schematics, bench reducers):

```
make test
```

CI runs `.ci/run`, which installs what it needs, builds from source, runs `make test`, then
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the verdict is
SIGNOFF OPEN: everything that fails is listed in `signoff/pending`, mostly the parts that are
not built yet (the model, the drawn core and its extraction, the layout fault, the datasheet).
The rows written for the extracted core are held on the schematic until the core is drawn.

In the CI run that made the table above, `.ci/run` took 427 s of wall time on 8 cores. The
ngspice CPU time of each bench, summed over corners and samples, was 1382 s for `startup`,
551 s for `bands`, 351 s for `kvco`, 240 s for `whole`, 87 s for `stress`, 32 s for `noise`,
14 s for `pushing`, 12 s for `buffer`, 9 s for `factor` and 7 s for `supply`. `.ci/run`
prints these times for its own run.

## Design notes

The plan's budgets held except where the first simulations showed otherwise, and
`doc/failures.md` records each case. The main departures:

| Item | Plan | Now | Reason |
|---|---|---|---|
| core tail | 2.2 mA, 44 units | 3.0 mA, 60 units | start-up factor of 3 at ss_hot |
| pairs | L at most 0.15 um, width from the gm budget | 176 um / 0.13 um each | negative conductance after gds and the coupling divider |
| coil | 12 um width, 3 um spacing | 10.4 um width, 5 um spacing, 224.6/142.2 um | TopMetal2 wide-line spacing; Q of 10 at 2.5 GHz |
| varactor n-well | `vdd` | `vtune` | gate to well stays under 1.65 V at ff_cold |
| reference unit | diode at its own Vgs | held at the tail's Vds under a replica | mirror copies 3.0 mA without DIBL error |

The review of the plan and the runs that cover each finding are in `doc/design_review.rst`.

## Files

| Path | Contents |
|---|---|
| `xschem/leaves.py` | device tables of the eight leaf cells; writes their `.sch` and `.sym` |
| `xschem/*.sch`, `*.sym` | leaf schematics (generated, netlisted by `make`) |
| `spice/vco_core.spice`, `spice/cml_divider.spice`, `spice/vco.spice` | hand-written higher levels |
| `model/coil.py`, `spice/coil.spice` | coil pi model and its generated subcircuit |
| `benches/*.sp`, `benches/fixture.spice` | ngspice benches and their common pin drivers and load |
| `benches/measure.py` | reduces each bench's waveforms to its figures |
| `signoff/vco.toml`, `signoff/vco.limits.toml`, `signoff/pending` | configuration, locked limits, open items |
| `tests/` | pytest tests, their inputs in `tests/cases/`, the planted fault in `tests/faults/` |
