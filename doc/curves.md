# Datasheet curves

Written by `runs/datasheet.py report` (`make curves`) on 2026-12-26, from `signoff sim runs/datasheet.toml` runs in `build/datasheet/`, one nominal sample each (no mismatch, signoff's fixed seed), one ngspice thread a run. Figures are reduced by `runs/curves.py`; the plots by `runs/plots.py` (`make plots`) come from the same runs. The core is its extracted netlist and bias, buffer and divider their schematics, except where a section says otherwise.

## Tuning family (`tuning`, extracted core)

Frequency in GHz, read from 25 to 37 ns of a kicked run, each band at Vtune 0.2 to 1.0 V.

### tt

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8040 | 2.8040 | 2.7972 | 2.7844 | 2.7647 | 2.7401 | 2.7131 | 2.6867 | 2.6647 | 1113 mV |
| 001 | 2.7063 | 2.7066 | 2.7008 | 2.6892 | 2.6714 | 2.6492 | 2.6246 | 2.6006 | 2.5804 | 1099 mV |
| 010 | 2.6183 | 2.6188 | 2.6136 | 2.6032 | 2.5872 | 2.5669 | 2.5443 | 2.5222 | 2.5037 | 1086 mV |
| 011 | 2.5386 | 2.5392 | 2.5346 | 2.5253 | 2.5108 | 2.4921 | 2.4712 | 2.4508 | 2.4338 | 1073 mV |
| 100 | 2.4657 | 2.4665 | 2.4624 | 2.4539 | 2.4407 | 2.4235 | 2.4041 | 2.3852 | 2.3693 | 1060 mV |
| 101 | 2.3990 | 2.3998 | 2.3962 | 2.3885 | 2.3764 | 2.3604 | 2.3424 | 2.3247 | 2.3099 | 1046 mV |
| 110 | 2.3375 | 2.3385 | 2.3352 | 2.3282 | 2.3170 | 2.3021 | 2.2852 | 2.2686 | 2.2548 | 1032 mV |
| 111 | 2.2807 | 2.2817 | 2.2788 | 2.2724 | 2.2620 | 2.2481 | 2.2323 | 2.2166 | 2.2037 | 1018 mV |

Lowest 2.2037 GHz, highest 2.8040 GHz, least overlap of neighbouring bands 27 MHz.

### ss_cold

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8318 | 2.8351 | 2.8331 | 2.8236 | 2.8058 | 2.7802 | 2.7502 | 2.7185 | 2.6884 | 1051 mV |
| 001 | 2.7187 | 2.7216 | 2.7200 | 2.7118 | 2.6960 | 2.6730 | 2.6462 | 2.6177 | 2.5907 | 1041 mV |
| 010 | 2.6179 | 2.6205 | 2.6191 | 2.6119 | 2.5979 | 2.5771 | 2.5530 | 2.5271 | 2.5027 | 1032 mV |
| 011 | 2.5277 | 2.5300 | 2.5289 | 2.5225 | 2.5099 | 2.4910 | 2.4691 | 2.4454 | 2.4232 | 1022 mV |
| 100 | 2.4458 | 2.4479 | 2.4471 | 2.4413 | 2.4300 | 2.4129 | 2.3927 | 2.3710 | 2.3507 | 1013 mV |
| 101 | 2.3715 | 2.3733 | 2.3727 | 2.3675 | 2.3573 | 2.3417 | 2.3230 | 2.3030 | 2.2844 | 1004 mV |
| 110 | 2.3036 | 2.3052 | 2.3048 | 2.3001 | 2.2908 | 2.2764 | 2.2591 | 2.2405 | 2.2233 | 995 mV |
| 111 | 2.2412 | 2.2428 | 2.2425 | 2.2381 | 2.2296 | 2.2164 | 2.2002 | 2.1829 | 2.1669 | 986 mV |

Lowest 2.1669 GHz, highest 2.8351 GHz, least overlap of neighbouring bands 20 MHz.

### ss_hot

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8558 | 2.8611 | 2.8594 | 2.8501 | 2.8321 | 2.8063 | 2.7748 | 2.7421 | 2.7139 | 939 mV |
| 001 | 2.7405 | 2.7453 | 2.7441 | 2.7360 | 2.7201 | 2.6971 | 2.6688 | 2.6393 | 2.6140 | 921 mV |
| 010 | 2.6379 | 2.6422 | 2.6414 | 2.6343 | 2.6202 | 2.5995 | 2.5737 | 2.5469 | 2.5240 | 904 mV |
| 011 | 2.5461 | 2.5499 | 2.5494 | 2.5432 | 2.5306 | 2.5117 | 2.4882 | 2.4637 | 2.4428 | 886 mV |
| 100 | 2.4629 | 2.4663 | 2.4661 | 2.4605 | 2.4493 | 2.4319 | 2.4103 | 2.3877 | 2.3686 | 868 mV |
| 101 | 2.3873 | 2.3904 | 2.3904 | 2.3855 | 2.3752 | 2.3592 | 2.3392 | 2.3183 | 2.3007 | 851 mV |
| 110 | 2.3181 | 2.3210 | 2.3212 | 2.3167 | 2.3074 | 2.2926 | 2.2739 | 2.2545 | 2.2382 | 833 mV |
| 111 | 2.2546 | 2.2573 | 2.2575 | 2.2535 | 2.2450 | 2.2313 | 2.2138 | 2.1956 | 2.1804 | 815 mV |

Lowest 2.1804 GHz, highest 2.8611 GHz, least overlap of neighbouring bands 19 MHz.

### ff_cold

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.7479 | 2.7423 | 2.7314 | 2.7140 | 2.6928 | 2.6699 | 2.6469 | 2.6254 | 2.6081 | 1269 mV |
| 001 | 2.6669 | 2.6619 | 2.6521 | 2.6363 | 2.6168 | 2.5958 | 2.5744 | 2.5545 | 2.5385 | 1261 mV |
| 010 | 2.5927 | 2.5883 | 2.5794 | 2.5650 | 2.5470 | 2.5276 | 2.5076 | 2.4892 | 2.4742 | 1252 mV |
| 011 | 2.5248 | 2.5208 | 2.5127 | 2.4994 | 2.4829 | 2.4648 | 2.4462 | 2.4289 | 2.4150 | 1243 mV |
| 100 | 2.4619 | 2.4583 | 2.4510 | 2.4388 | 2.4234 | 2.4065 | 2.3891 | 2.3729 | 2.3598 | 1233 mV |
| 101 | 2.4036 | 2.4004 | 2.3937 | 2.3825 | 2.3683 | 2.3524 | 2.3360 | 2.3207 | 2.3084 | 1223 mV |
| 110 | 2.3495 | 2.3466 | 2.3405 | 2.3302 | 2.3168 | 2.3020 | 2.2865 | 2.2721 | 2.2605 | 1212 mV |
| 111 | 2.2991 | 2.2966 | 2.2910 | 2.2814 | 2.2689 | 2.2549 | 2.2403 | 2.2265 | 2.2156 | 1202 mV |

Lowest 2.2156 GHz, highest 2.7479 GHz, least overlap of neighbouring bands 39 MHz.

## Kvco in band 000 (`tuning`, extracted core)

Slope between neighbouring 0.1 V points in MHz/V, at the midpoints; negative: the frequency falls as Vtune rises.

| Corner | 0.25 V | 0.35 V | 0.45 V | 0.55 V | 0.65 V | 0.75 V | 0.85 V | 0.95 V | peak |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | -67 | -128 | -197 | -246 | -271 | -263 | -221 | 271 |
| ss_cold | 33 | -20 | -95 | -178 | -256 | -299 | -318 | -300 | 318 |
| ss_hot | 54 | -18 | -93 | -180 | -257 | -315 | -327 | -282 | 327 |
| ff_cold | -56 | -109 | -174 | -212 | -228 | -231 | -215 | -173 | 231 |

## Tail headroom at ss_cold (`headroom`, extracted core; `vdsat`, schematic)

Band 000 at Vtune 0.6 V, kicked, over whole periods from 25 to 37 ns; the DC point is the first sample, tails on, before the kick.

- Extracted core: tail Vds 268 mV at the DC point, 35 to 263 mV while running at 1055 mV peak differential; vdd current 4.677 mA at the DC point and 4.188 mA averaged while running.
- Schematic: the mirror's Vdsat 160 mV at the DC point (Vds 268 mV); Vds below Vdsat for 61% of each period; tail current 2.968 mA at the DC point and 2.163 mA averaged while running; vdd current 4.677 and 3.961 mA.

## Start-up envelope (`startup`, extracted core)

The sign-off configuration's bench, band 111 and 000 at Vtune 0.6 V, enable edge with a 1 mV kick; t90 is enable to 90% of the final amplitude.

| Corner | Band | t90 | final peak |
|---|---|---|---|
| ss_cold | 000 | 6.5 ns | 1062 mV |
| ss_cold | 111 | 8.6 ns | 998 mV |
| ss_hot | 000 | 6.9 ns | 951 mV |
| ss_hot | 111 | 10.3 ns | 825 mV |

## Varactor section C-V at tt (`cv`, `varactor_pair` schematic)

Small-signal differential capacitance of one section at 2.5 GHz against gate-to-Vtune voltage; section 0's gates at vgb and section 1's at vgh, both from the whole chain's operating point (extracted core).

vgb = 0.323 V, vgh = 0.548 V.

| Section | Gate | Gate to Vtune at Vtune 1.0 to 0.2 V | C at Vtune 0.2 V | C at Vtune 1.0 V |
|---|---|---|---|---|
| 0 | 0.323 V | -0.68 to 0.12 V | 90.3 fF | 173.0 fF |
| 1 | 0.548 V | -0.45 to 0.35 V | 93.8 fF | 156.6 fF |

## Amplitude and vdd current against ibias (`ibias`, extracted core)

Band 100 at Vtune 0.6 V, kicked, read from 25 to 37 ns; vdd pin only (core, bias and buffer), over whole periods.

| Corner | ibias | Frequency | Amplitude, peak differential | vdd current |
|---|---|---|---|---|
| tt | 25 uA | 2.5373 GHz | 867 mV | 2.63 mA |
| tt | 35 uA | 2.4931 GHz | 970 mV | 3.50 mA |
| tt | 50 uA | 2.4407 GHz | 1066 mV | 4.68 mA |
| tt | 70 uA | 2.4446 GHz | 1037 mV | 6.32 mA |
| tt | 100 uA | 2.4707 GHz | 963 mV | 8.79 mA |
| ss_hot | 25 uA | 2.5056 GHz | 734 mV | 2.54 mA |
| ss_hot | 35 uA | 2.4713 GHz | 836 mV | 3.38 mA |
| ss_hot | 50 uA | 2.4493 GHz | 874 mV | 4.57 mA |
| ss_hot | 70 uA | 2.4549 GHz | 848 mV | 6.10 mA |
| ss_hot | 100 uA | 2.4618 GHz | 811 mV | 8.03 mA |

## Frequency settling (`settling`, extracted core)

Time from the event until every window of 10 periods (stepped by one) stays within 0.1% of the final value, the frequency over the last 30 ns. Enable: band 100 at Vtune 0.6 V, 1 mV kick, 200 ns. Band changes: running at Vtune 0.6 V, bits stepped at 40 ns, 200 ns after.

| Corner | From enable | 100 to 111 | 111 to 000 | Final frequencies |
|---|---|---|---|---|
| tt | 14.5 ns | 0.9 ns | 30.6 ns | 2.4402, 2.2620, 2.7643 GHz |
| ss_cold | 18.9 ns | 2.2 ns | 42.4 ns | 2.4280, 2.2289, 2.8035 GHz |
| ss_hot | 16.0 ns | 2.3 ns | 42.5 ns | 2.4486, 2.2444, 2.8300 GHz |
| ff_cold | 16.1 ns | 0.4 ns | 9.3 ns | 2.4216, 2.2687, 2.6924 GHz |

## Runs that failed or missed

None: every run listed above ran and was reduced.

43 runs: 0 failed or not run; 0 reductions failed or missed.

ngspice CPU seconds, summed over each bench's runs: settling 1340, tuning 5575, startup 58, ibias 162, headroom 35, vdsat 35, cv 24.
