# Frequency settling

Written by `runs/record.py settle` (`make settle`) on 2026-12-26, with the core as its extracted netlist and the other blocks as schematics.

## Time to settle

From `signoff sim runs/datasheet.toml settling` (the datasheet's bench): the time from the event until every window of ten periods, stepped by one, reads within 0.1% of the final frequency (the last 30 ns). Enable: band 100 at Vtune 0.6 V, 1 mV kick. Band changes: running at Vtune 0.6 V. The aim from enable is 20 ns.

| Corner | From enable | 100 to 111 | 111 to 000 |
|---|---|---|---|
| tt | 14.5 ns | 0.9 ns | 30.6 ns |
| ss_cold | 18.9 ns | 2.2 ns | 42.4 ns |
| ss_hot | 16.0 ns | 2.3 ns | 42.5 ns |
| ff_cold | 16.1 ns | 0.4 ns | 9.3 ns |

## Each frequency bench's window

From `signoff sim runs/settle.toml settle`. Each frequency bench's point is run for 172 ns and read in the bench's own window and again from 150 ns; the two must agree within 0.1%.

| Corner | Worst difference | Readings |
|---|---|---|
| tt | settle_error_pct=0.015794 | settle_bands_000.txt 2.80396 GHz in its window, 2.80377 GHz after 150 ns<br>settle_bands_111.txt 2.20371 GHz in its window, 2.20371 GHz after 150 ns<br>settle_kvco_000.txt 2.74014 GHz in its window, 2.73971 GHz after 150 ns<br>settle_pushing_100.txt 2.44497 GHz in its window, 2.44463 GHz after 150 ns<br>settle_whole_100.txt 2.44006 GHz in its window, 2.44012 GHz after 150 ns |
| ss_cold | settle_error_pct=0.078091 | settle_bands_000.txt 2.83182 GHz in its window, 2.83036 GHz after 150 ns<br>settle_bands_111.txt 2.16689 GHz in its window, 2.16613 GHz after 150 ns<br>settle_kvco_000.txt 2.78017 GHz in its window, 2.77800 GHz after 150 ns<br>settle_pushing_100.txt 2.43951 GHz in its window, 2.43831 GHz after 150 ns<br>settle_whole_100.txt 2.42763 GHz in its window, 2.42800 GHz after 150 ns |
| ss_hot | settle_error_pct=0.077466 | settle_bands_000.txt 2.85575 GHz in its window, 2.85468 GHz after 150 ns<br>settle_bands_111.txt 2.18043 GHz in its window, 2.17986 GHz after 150 ns<br>settle_kvco_000.txt 2.80633 GHz in its window, 2.80416 GHz after 150 ns<br>settle_pushing_100.txt 2.45367 GHz in its window, 2.45249 GHz after 150 ns<br>settle_whole_100.txt 2.44834 GHz in its window, 2.44852 GHz after 150 ns |
| ff_cold | settle_error_pct=0.016398 | settle_bands_000.txt 2.74795 GHz in its window, 2.74749 GHz after 150 ns<br>settle_bands_111.txt 2.21558 GHz in its window, 2.21539 GHz after 150 ns<br>settle_kvco_000.txt 2.66995 GHz in its window, 2.66956 GHz after 150 ns<br>settle_pushing_100.txt 2.42488 GHz in its window, 2.42469 GHz after 150 ns<br>settle_whole_100.txt 2.42153 GHz in its window, 2.42136 GHz after 150 ns |

8 runs at 4 corners; 0 failed, or read above 0.1% in a bench's window.
