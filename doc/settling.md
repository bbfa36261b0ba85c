# Frequency settling

Written by `runs/record.py settle` (`make settle`) on 2026-12-25, with the core as its extracted netlist and the other blocks as schematics.

## Time to settle

From `signoff sim runs/datasheet.toml settling` (the datasheet's bench): the time from the event until every window of ten periods, stepped by one, reads within 0.1% of the final frequency (the last 30 ns). Enable: band 100 at Vtune 0.6 V, 1 mV kick. Band changes: running at Vtune 0.6 V. The aim from enable is 20 ns.

| Corner | From enable | 100 to 111 | 111 to 000 |
|---|---|---|---|
| tt | 14.5 ns | 0.9 ns | 30.5 ns |
| ss_cold | 18.9 ns | 2.2 ns | 42.3 ns |
| ss_hot | 16.0 ns | 2.3 ns | 42.1 ns |
| ff_cold | 16.1 ns | 0.4 ns | 9.6 ns |

## Each frequency bench's window

From `signoff sim runs/settle.toml settle`. Each frequency bench's point is run for 172 ns and read in the bench's own window and again from 150 ns; the two must agree within 0.1%.

| Corner | Worst difference | Readings |
|---|---|---|
| tt | settle_error_pct=0.015719 | settle_bands_000.txt 2.80649 GHz in its window, 2.80629 GHz after 150 ns<br>settle_bands_111.txt 2.20504 GHz in its window, 2.20503 GHz after 150 ns<br>settle_kvco_000.txt 2.74253 GHz in its window, 2.74210 GHz after 150 ns<br>settle_pushing_100.txt 2.44659 GHz in its window, 2.44625 GHz after 150 ns<br>settle_whole_100.txt 2.44177 GHz in its window, 2.44183 GHz after 150 ns |
| ss_cold | settle_error_pct=0.07792 | settle_bands_000.txt 2.83446 GHz in its window, 2.83301 GHz after 150 ns<br>settle_bands_111.txt 2.16809 GHz in its window, 2.16733 GHz after 150 ns<br>settle_kvco_000.txt 2.78259 GHz in its window, 2.78043 GHz after 150 ns<br>settle_pushing_100.txt 2.44116 GHz in its window, 2.43995 GHz after 150 ns<br>settle_whole_100.txt 2.42926 GHz in its window, 2.42964 GHz after 150 ns |
| ss_hot | settle_error_pct=0.075883 | settle_bands_000.txt 2.85852 GHz in its window, 2.85746 GHz after 150 ns<br>settle_bands_111.txt 2.18175 GHz in its window, 2.18119 GHz after 150 ns<br>settle_kvco_000.txt 2.80888 GHz in its window, 2.80675 GHz after 150 ns<br>settle_pushing_100.txt 2.45544 GHz in its window, 2.45426 GHz after 150 ns<br>settle_whole_100.txt 2.45010 GHz in its window, 2.45028 GHz after 150 ns |
| ff_cold | settle_error_pct=0.014269 | settle_bands_000.txt 2.75042 GHz in its window, 2.75004 GHz after 150 ns<br>settle_bands_111.txt 2.21694 GHz in its window, 2.21674 GHz after 150 ns<br>settle_kvco_000.txt 2.67225 GHz in its window, 2.67187 GHz after 150 ns<br>settle_pushing_100.txt 2.42657 GHz in its window, 2.42637 GHz after 150 ns<br>settle_whole_100.txt 2.42329 GHz in its window, 2.42312 GHz after 150 ns |

8 runs at 4 corners; 0 failed, or read above 0.1% in a bench's window.
