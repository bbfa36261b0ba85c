# Frequency settling

Written by `runs/record.py settle` (`make settle`) on 2026-12-26, with the core as its extracted netlist and the other blocks as schematics.

## Time to settle

From `signoff sim runs/datasheet.toml settling` (the datasheet's bench): the time from the event until every window of ten periods, stepped by one, reads within 0.1% of the final frequency (the last 30 ns). Enable: band 100 at Vtune 0.6 V, 1 mV kick. Band changes: running at Vtune 0.6 V. The aim from enable is 20 ns.

| Corner | From enable | 100 to 111 | 111 to 000 |
|---|---|---|---|
| tt | 14.5 ns | 0.9 ns | 29.5 ns |
| ss_cold | 17.7 ns | 2.2 ns | 41.0 ns |
| ss_hot | 8.2 ns | 1.9 ns | 41.9 ns |
| ff_cold | 16.5 ns | 0.8 ns | 9.6 ns |

## Each frequency bench's window

From `signoff sim runs/settle.toml settle`. Each frequency bench's point is run for 172 ns and read in the bench's own window and again from 150 ns; the two must agree within 0.1%. The tuning bench reads slopes from a shorter window, so its step of the lowest band from Vtune 0.2 to 0.3 V (band 111, its flattest at the slow corners) is run the same way, and the slope read in the window must lie within 5 MHz/V of the slope after 150 ns.

| Corner | Worst level difference | Tuning step's slope difference | Readings |
|---|---|---|---|
| tt | 0.011% | 0.4 MHz/V | settle_bands_000.txt 2.82829 GHz in its window, 2.82805 GHz after 150 ns<br>settle_bands_111.txt 2.21331 GHz in its window, 2.21334 GHz after 150 ns<br>settle_kvco_000.txt 2.74158 GHz in its window, 2.74127 GHz after 150 ns<br>settle_pushing_100.txt 2.44478 GHz in its window, 2.44451 GHz after 150 ns<br>settle_tuning_111_0.2.txt 2.29415 GHz in its window, 2.29435 GHz after 150 ns<br>settle_tuning_111_0.3.txt 2.28903 GHz in its window, 2.28918 GHz after 150 ns<br>settle_whole_100.txt 2.44055 GHz in its window, 2.44061 GHz after 150 ns |
| ss_cold | 0.069% | 2.0 MHz/V | settle_bands_000.txt 2.85783 GHz in its window, 2.85624 GHz after 150 ns<br>settle_bands_111.txt 2.17300 GHz in its window, 2.17242 GHz after 150 ns<br>settle_kvco_000.txt 2.77449 GHz in its window, 2.77258 GHz after 150 ns<br>settle_pushing_100.txt 2.43661 GHz in its window, 2.43558 GHz after 150 ns<br>settle_tuning_111_0.2.txt 2.25493 GHz in its window, 2.25395 GHz after 150 ns<br>settle_tuning_111_0.3.txt 2.25218 GHz in its window, 2.25100 GHz after 150 ns<br>settle_whole_100.txt 2.42541 GHz in its window, 2.42579 GHz after 150 ns |
| ss_hot | 0.061% | 2.3 MHz/V | settle_bands_000.txt 2.88806 GHz in its window, 2.88679 GHz after 150 ns<br>settle_bands_111.txt 2.18738 GHz in its window, 2.18699 GHz after 150 ns<br>settle_kvco_000.txt 2.80069 GHz in its window, 2.79898 GHz after 150 ns<br>settle_pushing_100.txt 2.44966 GHz in its window, 2.44874 GHz after 150 ns<br>settle_tuning_111_0.2.txt 2.27131 GHz in its window, 2.27088 GHz after 150 ns<br>settle_tuning_111_0.3.txt 2.26821 GHz in its window, 2.26755 GHz after 150 ns<br>settle_whole_100.txt 2.44524 GHz in its window, 2.44545 GHz after 150 ns |
| ff_cold | 0.014% | 0.1 MHz/V | settle_bands_000.txt 2.76460 GHz in its window, 2.76420 GHz after 150 ns<br>settle_bands_111.txt 2.22878 GHz in its window, 2.22857 GHz after 150 ns<br>settle_kvco_000.txt 2.67789 GHz in its window, 2.67753 GHz after 150 ns<br>settle_pushing_100.txt 2.42888 GHz in its window, 2.42869 GHz after 150 ns<br>settle_tuning_111_0.2.txt 2.30910 GHz in its window, 2.30861 GHz after 150 ns<br>settle_tuning_111_0.3.txt 2.30279 GHz in its window, 2.30227 GHz after 150 ns<br>settle_whole_100.txt 2.42599 GHz in its window, 2.42583 GHz after 150 ns |

8 runs at 4 corners; 0 failed, read a level above 0.1% in a bench's window, or read the tuning step's slope more than 5 MHz/V from its settled value.
