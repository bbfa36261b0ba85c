# Datasheet curves

Written by `runs/datasheet.py report` (`make curves`) on 2026-12-26, from `signoff sim runs/datasheet.toml` runs in `build/datasheet/`, one nominal sample each (no mismatch, signoff's fixed seed), one ngspice thread a run. Figures are reduced by `runs/curves.py`; the plots by `runs/plots.py` (`make plots`) come from the same runs. The core is its extracted netlist and bias, buffer and divider their schematics, except where a section says otherwise.

## Tuning family (`tuning`, extracted core)

Frequency in GHz, read from 16 to 27 ns of a kicked run as the `tuning` bench reads it, each band at Vtune 0.2 to 1.0 V.

### tt

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8283 | 2.8183 | 2.8059 | 2.7898 | 2.7669 | 2.7419 | 2.7198 | 2.7005 | 2.6827 | 1122 mV |
| 001 | 2.7284 | 2.7194 | 2.7082 | 2.6939 | 2.6733 | 2.6506 | 2.6306 | 2.6130 | 2.5967 | 1109 mV |
| 010 | 2.6383 | 2.6302 | 2.6200 | 2.6071 | 2.5886 | 2.5679 | 2.5494 | 2.5334 | 2.5185 | 1095 mV |
| 011 | 2.5569 | 2.5496 | 2.5403 | 2.5285 | 2.5117 | 2.4927 | 2.4758 | 2.4609 | 2.4473 | 1082 mV |
| 100 | 2.4826 | 2.4760 | 2.4674 | 2.4566 | 2.4413 | 2.4238 | 2.4081 | 2.3944 | 2.3817 | 1068 mV |
| 101 | 2.4146 | 2.4085 | 2.4006 | 2.3907 | 2.3767 | 2.3605 | 2.3459 | 2.3330 | 2.3213 | 1055 mV |
| 110 | 2.3519 | 2.3464 | 2.3390 | 2.3299 | 2.3170 | 2.3020 | 2.2883 | 2.2763 | 2.2653 | 1040 mV |
| 111 | 2.2942 | 2.2890 | 2.2821 | 2.2737 | 2.2618 | 2.2478 | 2.2351 | 2.2237 | 2.2133 | 1026 mV |

At the bands' Vtune ends: lowest 2.2133 GHz, highest 2.8283 GHz, least overlap of neighbouring bands 28.8 MHz.

### ss_cold

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8592 | 2.8527 | 2.8407 | 2.8260 | 2.8055 | 2.7768 | 2.7472 | 2.7227 | 2.7015 | 1052 mV |
| 001 | 2.7429 | 2.7372 | 2.7266 | 2.7135 | 2.6954 | 2.6699 | 2.6434 | 2.6215 | 2.6025 | 1042 mV |
| 010 | 2.6395 | 2.6345 | 2.6250 | 2.6132 | 2.5971 | 2.5741 | 2.5504 | 2.5305 | 2.5133 | 1033 mV |
| 011 | 2.5471 | 2.5427 | 2.5342 | 2.5235 | 2.5090 | 2.4882 | 2.4666 | 2.4487 | 2.4330 | 1023 mV |
| 100 | 2.4635 | 2.4596 | 2.4519 | 2.4422 | 2.4290 | 2.4102 | 2.3904 | 2.3740 | 2.3596 | 1014 mV |
| 101 | 2.3877 | 2.3842 | 2.3772 | 2.3683 | 2.3563 | 2.3391 | 2.3210 | 2.3058 | 2.2925 | 1005 mV |
| 110 | 2.3184 | 2.3154 | 2.3089 | 2.3007 | 2.2897 | 2.2739 | 2.2572 | 2.2431 | 2.2308 | 996 mV |
| 111 | 2.2549 | 2.2522 | 2.2462 | 2.2385 | 2.2285 | 2.2139 | 2.1983 | 2.1854 | 2.1740 | 987 mV |

At the bands' Vtune ends: lowest 2.1740 GHz, highest 2.8592 GHz, least overlap of neighbouring bands 24.1 MHz.

### ss_hot

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8891 | 2.8815 | 2.8689 | 2.8528 | 2.8305 | 2.8025 | 2.7748 | 2.7504 | 2.7285 | 940 mV |
| 001 | 2.7702 | 2.7636 | 2.7525 | 2.7381 | 2.7184 | 2.6935 | 2.6689 | 2.6467 | 2.6269 | 922 mV |
| 010 | 2.6645 | 2.6588 | 2.6488 | 2.6359 | 2.6183 | 2.5960 | 2.5738 | 2.5538 | 2.5356 | 904 mV |
| 011 | 2.5701 | 2.5651 | 2.5561 | 2.5443 | 2.5286 | 2.5083 | 2.4883 | 2.4699 | 2.4534 | 887 mV |
| 100 | 2.4847 | 2.4803 | 2.4720 | 2.4612 | 2.4471 | 2.4287 | 2.4104 | 2.3935 | 2.3783 | 869 mV |
| 101 | 2.4072 | 2.4032 | 2.3957 | 2.3858 | 2.3729 | 2.3561 | 2.3393 | 2.3237 | 2.3095 | 852 mV |
| 110 | 2.3363 | 2.3328 | 2.3259 | 2.3167 | 2.3049 | 2.2895 | 2.2740 | 2.2594 | 2.2463 | 833 mV |
| 111 | 2.2713 | 2.2682 | 2.2618 | 2.2532 | 2.2424 | 2.2282 | 2.2139 | 2.2002 | 2.1879 | 815 mV |

At the bands' Vtune ends: lowest 2.1879 GHz, highest 2.8891 GHz, least overlap of neighbouring bands 25.0 MHz.

### ff_cold

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.7651 | 2.7540 | 2.7413 | 2.7232 | 2.7004 | 2.6783 | 2.6605 | 2.6453 | 2.6313 | 1279 mV |
| 001 | 2.6826 | 2.6725 | 2.6609 | 2.6444 | 2.6236 | 2.6034 | 2.5868 | 2.5728 | 2.5598 | 1271 mV |
| 010 | 2.6071 | 2.5979 | 2.5872 | 2.5721 | 2.5530 | 2.5344 | 2.5189 | 2.5059 | 2.4938 | 1262 mV |
| 011 | 2.5380 | 2.5295 | 2.5197 | 2.5059 | 2.4883 | 2.4709 | 2.4565 | 2.4443 | 2.4330 | 1253 mV |
| 100 | 2.4741 | 2.4663 | 2.4572 | 2.4444 | 2.4281 | 2.4120 | 2.3985 | 2.3871 | 2.3765 | 1244 mV |
| 101 | 2.4150 | 2.4077 | 2.3993 | 2.3875 | 2.3724 | 2.3573 | 2.3446 | 2.3339 | 2.3240 | 1234 mV |
| 110 | 2.3601 | 2.3534 | 2.3455 | 2.3346 | 2.3206 | 2.3064 | 2.2944 | 2.2843 | 2.2749 | 1224 mV |
| 111 | 2.3091 | 2.3028 | 2.2954 | 2.2853 | 2.2722 | 2.2588 | 2.2475 | 2.2379 | 2.2290 | 1214 mV |

At the bands' Vtune ends: lowest 2.2290 GHz, highest 2.7651 GHz, least overlap of neighbouring bands 34.2 MHz.

## Kvco in band 000 (`tuning`, extracted core)

Slope between neighbouring 0.1 V points in MHz/V, at the midpoints; negative: the frequency falls as Vtune rises.

| Corner | 0.25 V | 0.35 V | 0.45 V | 0.55 V | 0.65 V | 0.75 V | 0.85 V | 0.95 V | peak |
|---|---|---|---|---|---|---|---|---|---|
| tt | -100 | -124 | -161 | -229 | -250 | -222 | -193 | -177 | 250 |
| ss_cold | -66 | -120 | -147 | -205 | -287 | -296 | -245 | -212 | 296 |
| ss_hot | -76 | -126 | -161 | -223 | -279 | -277 | -244 | -220 | 279 |
| ff_cold | -110 | -127 | -181 | -227 | -221 | -178 | -152 | -140 | 227 |

## Tail headroom at ss_cold (`headroom`, extracted core; `vdsat`, schematic)

Band 000 at Vtune 0.6 V, kicked, over whole periods from 25 to 37 ns; the DC point is the first sample, tails on, before the kick.

- Extracted core: tail Vds 268 mV at the DC point, 34 to 264 mV while running at 1057 mV peak differential; vdd current 4.675 mA at the DC point and 4.179 mA averaged while running.
- Schematic: the mirror's Vdsat 160 mV at the DC point (Vds 268 mV); Vds below Vdsat for 60% of each period; tail current 2.968 mA at the DC point and 2.156 mA averaged while running; vdd current 4.675 and 3.950 mA.

## Start-up envelope (`startup`, extracted core)

The sign-off configuration's bench, band 111 and 000 at Vtune 0.6 V, enable edge with a 1 mV kick; t90 is enable to 90% of the final amplitude.

| Corner | Band | t90 | final peak |
|---|---|---|---|
| ss_cold | 000 | 6.3 ns | 1065 mV |
| ss_cold | 111 | 8.4 ns | 1001 mV |
| ss_hot | 000 | 6.9 ns | 953 mV |
| ss_hot | 111 | 10.3 ns | 829 mV |

## Varactor sections' C-V (`cv`, the sections' schematics)

Each section alone at 2.5 GHz, small signal, at its gate bias (`vgb` for section 0, wells on vtune; `vgh` for section 1, wells on vdd), both from the whole chain's operating point; and large signal, the small-signal C-V at each Vtune averaged over the section's own running gate swing, read from the chain running in band 000 and band 111 (extracted core). The least slope of the large-signal capacitance over the 0.1 V steps from 0.2 to 1.0 V is positive where the section stays off the accumulation side of its C-V.

| Corner | Section | Gate bias | Running gate swing | Small signal, 0.2 / 1.0 V | Large signal, band 000, 0.2 / 1.0 V | Least large-signal slope |
|---|---|---|---|---|---|---|
| tt | 0 | 0.143 V | 254 to 393 mV | 79.9 / 142.9 fF | 84.6 / 142.5 fF | 10.3 fF/V (band 111, 0.95 V) |
| tt | 1 | 0.438 V | 337 to 461 mV | 80.8 / 166.3 fF | 80.9 / 150.0 fF | 8.9 fF/V (band 000, 0.25 V) |
| ss_cold | 0 | 0.128 V | 251 to 381 mV | 80.5 / 149.2 fF | 81.7 / 148.7 fF | 15.2 fF/V (band 111, 0.95 V) |
| ss_cold | 1 | 0.410 V | 336 to 429 mV | 81.8 / 171.1 fF | 81.8 / 149.5 fF | 8.5 fF/V (band 000, 0.35 V) |
| ss_hot | 0 | 0.145 V | 207 to 337 mV | 80.8 / 147.2 fF | 83.5 / 146.7 fF | 13.5 fF/V (band 111, 0.95 V) |
| ss_hot | 1 | 0.441 V | 270 to 384 mV | 81.3 / 167.5 fF | 81.4 / 154.5 fF | 8.0 fF/V (band 111, 0.35 V) |
| ff_cold | 0 | 0.139 V | 288 to 430 mV | 78.9 / 137.6 fF | 85.1 / 137.2 fF | 6.6 fF/V (band 111, 0.95 V) |
| ff_cold | 1 | 0.432 V | 384 to 523 mV | 80.5 / 165.1 fF | 80.6 / 146.9 fF | 9.9 fF/V (band 111, 0.25 V) |

## Amplitude and vdd current against ibias (`ibias`, extracted core)

Band 100 at Vtune 0.6 V, kicked, read from 25 to 37 ns; vdd pin only (core, bias and buffer), over whole periods.

| Corner | ibias | Frequency | Amplitude, peak differential | vdd current |
|---|---|---|---|---|
| tt | 25 uA | 2.5464 GHz | 877 mV | 2.62 mA |
| tt | 35 uA | 2.4966 GHz | 979 mV | 3.49 mA |
| tt | 50 uA | 2.4411 GHz | 1071 mV | 4.66 mA |
| tt | 70 uA | 2.4409 GHz | 1039 mV | 6.32 mA |
| tt | 100 uA | 2.4606 GHz | 963 mV | 8.81 mA |
| ss_hot | 25 uA | 2.5103 GHz | 741 mV | 2.54 mA |
| ss_hot | 35 uA | 2.4713 GHz | 842 mV | 3.38 mA |
| ss_hot | 50 uA | 2.4460 GHz | 878 mV | 4.56 mA |
| ss_hot | 70 uA | 2.4474 GHz | 850 mV | 6.10 mA |
| ss_hot | 100 uA | 2.4530 GHz | 812 mV | 8.05 mA |

## Frequency settling (`settling`, extracted core)

Time from the event until every window of 10 periods (stepped by one) stays within 0.1% of the final value, the frequency over the last 30 ns. Enable: band 100 at Vtune 0.6 V, 1 mV kick, 200 ns. Band changes: running at Vtune 0.6 V, bits stepped at 40 ns, 200 ns after.

| Corner | From enable | 100 to 111 | 111 to 000 | Final frequencies |
|---|---|---|---|---|
| tt | 14.5 ns | 0.9 ns | 29.5 ns | 2.4407, 2.2617, 2.7662 GHz |
| ss_cold | 17.7 ns | 2.2 ns | 41.0 ns | 2.4258, 2.2268, 2.8011 GHz |
| ss_hot | 8.2 ns | 1.9 ns | 41.9 ns | 2.4455, 2.2413, 2.8269 GHz |
| ff_cold | 16.5 ns | 0.8 ns | 9.6 ns | 2.4260, 2.2716, 2.6996 GHz |

## Runs that failed or missed

None: every run listed above ran and was reduced.

46 runs: 0 failed or not run; 0 reductions failed or missed.

ngspice CPU seconds, summed over each bench's runs: settling 1942, tuning 4837, startup 57, ibias 209, headroom 39, vdsat 39, cv 2252.
