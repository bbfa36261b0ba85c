# Frequency settling

Written by `runs/record.py settle` (`make settle`) on 2026-12-25, from `signoff sim runs/settle.toml settle` on the schematic netlists. Each frequency bench's point is run for 172 ns and read in the bench's own window and again from 150 ns; the two must agree within 0.1%.

| Corner | Worst difference | Readings |
|---|---|---|
| tt | settle_error_pct=0.019806 | settle_bands_000.txt 2.88947 GHz in its window, 2.88895 GHz after 150 ns<br>settle_bands_111.txt 2.23671 GHz in its window, 2.23662 GHz after 150 ns<br>settle_kvco_000.txt 2.75624 GHz in its window, 2.75569 GHz after 150 ns<br>settle_pushing_100.txt 2.46064 GHz in its window, 2.46022 GHz after 150 ns<br>settle_whole_100.txt 2.45877 GHz in its window, 2.45836 GHz after 150 ns |
| ss_cold | settle_error_pct=0.072864 | settle_bands_000.txt 2.93086 GHz in its window, 2.92965 GHz after 150 ns<br>settle_bands_111.txt 2.19712 GHz in its window, 2.19671 GHz after 150 ns<br>settle_kvco_000.txt 2.79011 GHz in its window, 2.78874 GHz after 150 ns<br>settle_pushing_100.txt 2.45911 GHz in its window, 2.45816 GHz after 150 ns<br>settle_whole_100.txt 2.44695 GHz in its window, 2.44873 GHz after 150 ns |
| ss_hot | settle_error_pct=0.084885 | settle_bands_000.txt 2.95626 GHz in its window, 2.95509 GHz after 150 ns<br>settle_bands_111.txt 2.21393 GHz in its window, 2.21348 GHz after 150 ns<br>settle_kvco_000.txt 2.81338 GHz in its window, 2.81167 GHz after 150 ns<br>settle_pushing_100.txt 2.46999 GHz in its window, 2.46867 GHz after 150 ns<br>settle_whole_100.txt 2.46235 GHz in its window, 2.46444 GHz after 150 ns |
| ff_cold | settle_error_pct=0.014664 | settle_bands_000.txt 2.81936 GHz in its window, 2.81896 GHz after 150 ns<br>settle_bands_111.txt 2.25039 GHz in its window, 2.25036 GHz after 150 ns<br>settle_kvco_000.txt 2.69666 GHz in its window, 2.69627 GHz after 150 ns<br>settle_pushing_100.txt 2.44476 GHz in its window, 2.44452 GHz after 150 ns<br>settle_whole_100.txt 2.44488 GHz in its window, 2.44476 GHz after 150 ns |

4 corners; 0 above 0.1% or failed.
