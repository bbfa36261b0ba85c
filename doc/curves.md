# Datasheet curves

Written by `runs/datasheet.py report` (`make curves`) on 2026-12-25, from `signoff sim runs/datasheet.toml` runs in `build/datasheet/`, one nominal sample each (no mismatch, signoff's fixed seed), one ngspice thread a run. Figures are reduced by `runs/curves.py`; the plots by `runs/plots.py` (`make plots`) come from the same runs. The core is its extracted netlist and bias, buffer and divider their schematics, except where a section says otherwise.

## Tuning family (`tuning`, extracted core)

Frequency in GHz, read from 25 to 37 ns of a kicked run, each band at Vtune 0.2 to 1.0 V.

### tt

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8124 | 2.7944 | 2.7720 | 2.7474 | 2.7229 | 2.7011 | 2.6826 | 2.6681 | 2.6576 | 1135 mV |
| 001 | 2.7254 | 2.7091 | 2.6886 | 2.6660 | 2.6434 | 2.6233 | 2.6062 | 2.5930 | 2.5833 | 1122 mV |
| 010 | 2.6459 | 2.6310 | 2.6122 | 2.5913 | 2.5704 | 2.5517 | 2.5359 | 2.5237 | 2.5147 | 1109 mV |
| 011 | 2.5733 | 2.5596 | 2.5423 | 2.5229 | 2.5034 | 2.4860 | 2.4714 | 2.4600 | 2.4517 | 1096 mV |
| 100 | 2.5061 | 2.4937 | 2.4776 | 2.4595 | 2.4413 | 2.4250 | 2.4114 | 2.4008 | 2.3930 | 1083 mV |
| 101 | 2.4443 | 2.4327 | 2.4178 | 2.4009 | 2.3838 | 2.3685 | 2.3558 | 2.3459 | 2.3386 | 1069 mV |
| 110 | 2.3868 | 2.3761 | 2.3621 | 2.3463 | 2.3302 | 2.3157 | 2.3039 | 2.2946 | 2.2877 | 1056 mV |
| 111 | 2.3334 | 2.3235 | 2.3104 | 2.2954 | 2.2802 | 2.2665 | 2.2554 | 2.2467 | 2.2402 | 1042 mV |

Lowest 2.2402 GHz, highest 2.8124 GHz, least overlap of neighbouring bands 46 MHz.

### ss_cold

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8455 | 2.8318 | 2.8112 | 2.7849 | 2.7575 | 2.7303 | 2.7055 | 2.6858 | 2.6715 | 1081 mV |
| 001 | 2.7433 | 2.7309 | 2.7124 | 2.6887 | 2.6636 | 2.6391 | 2.6166 | 2.5988 | 2.5858 | 1072 mV |
| 010 | 2.6511 | 2.6398 | 2.6230 | 2.6015 | 2.5787 | 2.5562 | 2.5356 | 2.5195 | 2.5076 | 1063 mV |
| 011 | 2.5677 | 2.5574 | 2.5420 | 2.5224 | 2.5015 | 2.4807 | 2.4619 | 2.4471 | 2.4363 | 1054 mV |
| 100 | 2.4914 | 2.4819 | 2.4679 | 2.4498 | 2.4304 | 2.4113 | 2.3939 | 2.3805 | 2.3704 | 1045 mV |
| 101 | 2.4215 | 2.4127 | 2.3998 | 2.3832 | 2.3652 | 2.3474 | 2.3314 | 2.3189 | 2.3096 | 1037 mV |
| 110 | 2.3571 | 2.3489 | 2.3370 | 2.3217 | 2.3049 | 2.2883 | 2.2734 | 2.2619 | 2.2532 | 1029 mV |
| 111 | 2.2976 | 2.2900 | 2.2790 | 2.2647 | 2.2490 | 2.2335 | 2.2196 | 2.2089 | 2.2008 | 1020 mV |

Lowest 2.2008 GHz, highest 2.8455 GHz, least overlap of neighbouring bands 44 MHz.

### ss_hot

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.8685 | 2.8536 | 2.8319 | 2.8052 | 2.7771 | 2.7506 | 2.7286 | 2.7111 | 2.6974 | 971 mV |
| 001 | 2.7646 | 2.7512 | 2.7317 | 2.7075 | 2.6820 | 2.6577 | 2.6378 | 2.6218 | 2.6095 | 954 mV |
| 010 | 2.6708 | 2.6587 | 2.6411 | 2.6190 | 2.5955 | 2.5734 | 2.5552 | 2.5406 | 2.5294 | 937 mV |
| 011 | 2.5860 | 2.5750 | 2.5590 | 2.5387 | 2.5170 | 2.4967 | 2.4801 | 2.4665 | 2.4563 | 921 mV |
| 100 | 2.5085 | 2.4983 | 2.4837 | 2.4650 | 2.4449 | 2.4262 | 2.4107 | 2.3983 | 2.3888 | 904 mV |
| 101 | 2.4376 | 2.4282 | 2.4147 | 2.3973 | 2.3786 | 2.3613 | 2.3470 | 2.3354 | 2.3267 | 887 mV |
| 110 | 2.3722 | 2.3635 | 2.3510 | 2.3349 | 2.3174 | 2.3012 | 2.2879 | 2.2771 | 2.2690 | 871 mV |
| 111 | 2.3118 | 2.3037 | 2.2921 | 2.2771 | 2.2607 | 2.2455 | 2.2331 | 2.2229 | 2.2154 | 854 mV |

Lowest 2.2154 GHz, highest 2.8685 GHz, least overlap of neighbouring bands 43 MHz.

### ff_cold

| Band | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | least amplitude |
|---|---|---|---|---|---|---|---|---|---|---|
| 000 | 2.7507 | 2.7305 | 2.7087 | 2.6863 | 2.6652 | 2.6467 | 2.6317 | 2.6199 | 2.6115 | 1280 mV |
| 001 | 2.6792 | 2.6604 | 2.6402 | 2.6195 | 2.5996 | 2.5824 | 2.5684 | 2.5574 | 2.5496 | 1271 mV |
| 010 | 2.6129 | 2.5954 | 2.5767 | 2.5572 | 2.5386 | 2.5225 | 2.5094 | 2.4991 | 2.4918 | 1262 mV |
| 011 | 2.5516 | 2.5354 | 2.5179 | 2.4996 | 2.4821 | 2.4670 | 2.4546 | 2.4449 | 2.4381 | 1254 mV |
| 100 | 2.4943 | 2.4791 | 2.4627 | 2.4456 | 2.4291 | 2.4148 | 2.4031 | 2.3940 | 2.3876 | 1245 mV |
| 101 | 2.4410 | 2.4268 | 2.4114 | 2.3952 | 2.3796 | 2.3660 | 2.3549 | 2.3464 | 2.3404 | 1235 mV |
| 110 | 2.3911 | 2.3777 | 2.3632 | 2.3479 | 2.3330 | 2.3202 | 2.3097 | 2.3017 | 2.2959 | 1225 mV |
| 111 | 2.3443 | 2.3318 | 2.3181 | 2.3035 | 2.2894 | 2.2772 | 2.2672 | 2.2596 | 2.2541 | 1215 mV |

Lowest 2.2541 GHz, highest 2.7507 GHz, least overlap of neighbouring bands 48 MHz.

## Kvco in band 000 (`tuning`, extracted core)

Slope between neighbouring 0.1 V points in MHz/V, at the midpoints; negative: the frequency falls as Vtune rises.

| Corner | 0.25 V | 0.35 V | 0.45 V | 0.55 V | 0.65 V | 0.75 V | 0.85 V | 0.95 V | peak |
|---|---|---|---|---|---|---|---|---|---|
| tt | -180 | -224 | -246 | -245 | -218 | -185 | -145 | -106 | 246 |
| ss_cold | -137 | -207 | -263 | -274 | -272 | -248 | -197 | -143 | 274 |
| ss_hot | -149 | -217 | -267 | -280 | -266 | -220 | -175 | -136 | 280 |
| ff_cold | -202 | -218 | -224 | -212 | -184 | -150 | -117 | -84 | 224 |

## Tail headroom at ss_cold (`headroom`, extracted core; `vdsat`, schematic)

Band 000 at Vtune 0.6 V, kicked, over whole periods from 25 to 37 ns; the DC point is the first sample, tails on, before the kick.

- Extracted core: tail Vds 268 mV at the DC point, 21 to 258 mV while running at 1081 mV peak differential; vdd current 4.593 mA at the DC point and 4.019 mA averaged while running.
- Schematic: the mirror's Vdsat 160 mV at the DC point (Vds 268 mV); Vds below Vdsat for 59% of each period; tail current 2.986 mA at the DC point and 2.309 mA averaged while running; vdd current 4.593 and 3.990 mA.

## Start-up envelope (`startup`, extracted core)

The sign-off configuration's bench, band 111 and 000 at Vtune 0.6 V, enable edge with a 1 mV kick; t90 is enable to 90% of the final amplitude.

| Corner | Band | t90 | final peak |
|---|---|---|---|
| ss_cold | 000 | 8.5 ns | 1108 mV |
| ss_cold | 111 | 11.5 ns | 1046 mV |
| ss_hot | 000 | 8.9 ns | 1010 mV |
| ss_hot | 111 | 13.9 ns | 887 mV |

## Varactor section C-V at tt (`cv`, `varactor_pair` schematic)

Small-signal differential capacitance of one section at 2.5 GHz against gate-to-Vtune voltage; vgb from the whole chain's operating point (extracted core).

vgb = 0.323 V.

| Section | Gate | Gate to Vtune at Vtune 1.0 to 0.2 V | C at Vtune 0.2 V | C at Vtune 1.0 V |
|---|---|---|---|---|
| 0 | 0.000 V | -1.00 to -0.20 V | 74.9 fF | 169.3 fF |
| 1 | 0.323 V | -0.68 to 0.12 V | 75.8 fF | 165.4 fF |

## Amplitude and vdd current against ibias (`ibias`, extracted core)

Band 100 at Vtune 0.6 V, kicked, read from 25 to 37 ns; vdd pin only (core, bias and buffer), over whole periods.

| Corner | ibias | Frequency | Amplitude, peak differential | vdd current |
|---|---|---|---|---|
| tt | 25 uA | 2.5530 GHz | 861 mV | 2.56 mA |
| tt | 35 uA | 2.5018 GHz | 971 mV | 3.42 mA |
| tt | 50 uA | 2.4413 GHz | 1083 mV | 4.58 mA |
| tt | 70 uA | 2.4340 GHz | 1076 mV | 6.17 mA |
| tt | 100 uA | 2.4566 GHz | 1014 mV | 8.62 mA |
| ss_hot | 25 uA | 2.5156 GHz | 735 mV | 2.48 mA |
| ss_hot | 35 uA | 2.4757 GHz | 846 mV | 3.31 mA |
| ss_hot | 50 uA | 2.4449 GHz | 905 mV | 4.44 mA |
| ss_hot | 70 uA | 2.4464 GHz | 892 mV | 5.91 mA |
| ss_hot | 100 uA | 2.4520 GHz | 871 mV | 7.71 mA |

## Frequency settling (`settling`, extracted core)

Time from the event until every window of 10 periods (stepped by one) stays within 0.1% of the final value, the frequency over the last 30 ns. Enable: band 100 at Vtune 0.6 V, 1 mV kick, 200 ns. Band changes: running at Vtune 0.6 V, bits stepped at 40 ns, 200 ns after.

| Corner | From enable | 100 to 111 | 111 to 000 | Final frequencies |
|---|---|---|---|---|
| tt | 40.5 ns | 0.9 ns | 18.3 ns | 2.4411, 2.2801, 2.7225 GHz |
| ss_cold | 47.4 ns | 1.4 ns | 30.8 ns | 2.4296, 2.2485, 2.7563 GHz |
| ss_hot | 53.5 ns | 1.6 ns | 38.8 ns | 2.4438, 2.2599, 2.7756 GHz |
| ff_cold | 38.8 ns | 1.6 ns | 8.0 ns | 2.4290, 2.2894, 2.6649 GHz |

## Runs that failed or missed

None: every run listed above ran and was reduced.

43 runs: 0 failed or not run; 0 reductions failed or missed.

ngspice CPU seconds, summed over each bench's runs: settling 1810, tuning 6608, startup 115, ibias 213, headroom 45, vdsat 36, cv 11.
