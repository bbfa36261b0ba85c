# Frequency settling

Written by `runs/record.py settle` (`make settle`) on 2026-12-25, with the core as its extracted netlist and the other blocks as schematics.

## Time to settle

From `signoff sim runs/datasheet.toml settling` (the datasheet's bench): the time from the event until every window of ten periods, stepped by one, reads within 0.1% of the final frequency (the last 30 ns). Enable: band 100 at Vtune 0.6 V, 1 mV kick. Band changes: running at Vtune 0.6 V. The aim from enable is 20 ns.

| Corner | From enable | 100 to 111 | 111 to 000 |
|---|---|---|---|
| tt | 23.8 ns | 0.9 ns | 30.5 ns |
| ss_cold | 8.2 ns | 2.2 ns | 42.3 ns |
| ss_hot | 8.6 ns | 2.3 ns | 42.5 ns |
| ff_cold | 21.0 ns | 0.4 ns | 9.6 ns |

## Each frequency bench's window

From `signoff sim runs/settle.toml settle`. Each frequency bench's point is run for 172 ns and read in the bench's own window and again from 150 ns; the two must agree within 0.1%.

| Corner | Worst difference | Readings |
|---|---|---|
| tt | settle_error_pct=0.016143 | settle_bands_000.txt 2.80649 GHz in its window, 2.80629 GHz after 150 ns<br>settle_bands_111.txt 2.20504 GHz in its window, 2.20503 GHz after 150 ns<br>settle_kvco_000.txt 2.74254 GHz in its window, 2.74210 GHz after 150 ns<br>settle_pushing_100.txt 2.44659 GHz in its window, 2.44625 GHz after 150 ns<br>settle_whole_100.txt 2.44185 GHz in its window, 2.44180 GHz after 150 ns |
| ss_cold | settle_error_pct=0.078753 | settle_bands_000.txt 2.83446 GHz in its window, 2.83299 GHz after 150 ns<br>settle_bands_111.txt 2.16810 GHz in its window, 2.16733 GHz after 150 ns<br>settle_kvco_000.txt 2.78262 GHz in its window, 2.78043 GHz after 150 ns<br>settle_pushing_100.txt 2.44117 GHz in its window, 2.43995 GHz after 150 ns<br>settle_whole_100.txt 2.42940 GHz in its window, 2.42964 GHz after 150 ns |
| ss_hot | settle_error_pct=0.076615 | settle_bands_000.txt 2.85850 GHz in its window, 2.85746 GHz after 150 ns<br>settle_bands_111.txt 2.18176 GHz in its window, 2.18119 GHz after 150 ns<br>settle_kvco_000.txt 2.80890 GHz in its window, 2.80675 GHz after 150 ns<br>settle_pushing_100.txt 2.45545 GHz in its window, 2.45426 GHz after 150 ns<br>settle_whole_100.txt 2.45040 GHz in its window, 2.45027 GHz after 150 ns |
| ff_cold | settle_error_pct=0.01441 | settle_bands_000.txt 2.75043 GHz in its window, 2.75003 GHz after 150 ns<br>settle_bands_111.txt 2.21694 GHz in its window, 2.21675 GHz after 150 ns<br>settle_kvco_000.txt 2.67224 GHz in its window, 2.67187 GHz after 150 ns<br>settle_pushing_100.txt 2.42656 GHz in its window, 2.42637 GHz after 150 ns<br>settle_whole_100.txt 2.42328 GHz in its window, 2.42309 GHz after 150 ns |

8 runs at 4 corners; 0 failed, or read above 0.1% in a bench's window.
