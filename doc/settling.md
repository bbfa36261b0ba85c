# Frequency settling

Written by `runs/record.py settle` (`make settle`) on 2026-12-25, from `signoff sim runs/settle.toml settle`, with the core as its extracted netlist and the other blocks as schematics. Each frequency bench's point is run for 172 ns and read in the bench's own window and again from 150 ns; the two must agree within 0.1%.

| Corner | Worst difference | Readings |
|---|---|---|
| tt | settle_error_pct=0.013849 | settle_bands_000.txt 2.81243 GHz in its window, 2.81212 GHz after 150 ns<br>settle_bands_111.txt 2.24018 GHz in its window, 2.24013 GHz after 150 ns<br>settle_kvco_000.txt 2.70110 GHz in its window, 2.70072 GHz after 150 ns<br>settle_pushing_100.txt 2.44384 GHz in its window, 2.44350 GHz after 150 ns<br>settle_whole_100.txt 2.44127 GHz in its window, 2.44105 GHz after 150 ns |
| ss_cold | settle_error_pct=0.069825 | settle_bands_000.txt 2.84551 GHz in its window, 2.84456 GHz after 150 ns<br>settle_bands_111.txt 2.20078 GHz in its window, 2.20038 GHz after 150 ns<br>settle_kvco_000.txt 2.73026 GHz in its window, 2.72918 GHz after 150 ns<br>settle_pushing_100.txt 2.44002 GHz in its window, 2.43920 GHz after 150 ns<br>settle_whole_100.txt 2.42794 GHz in its window, 2.42964 GHz after 150 ns |
| ss_hot | settle_error_pct=0.094399 | settle_bands_000.txt 2.86847 GHz in its window, 2.86747 GHz after 150 ns<br>settle_bands_111.txt 2.21541 GHz in its window, 2.21495 GHz after 150 ns<br>settle_kvco_000.txt 2.75053 GHz in its window, 2.74907 GHz after 150 ns<br>settle_pushing_100.txt 2.44889 GHz in its window, 2.44771 GHz after 150 ns<br>settle_whole_100.txt 2.44148 GHz in its window, 2.44378 GHz after 150 ns |
| ff_cold | settle_error_pct=0.011161 | settle_bands_000.txt 2.75066 GHz in its window, 2.75035 GHz after 150 ns<br>settle_bands_111.txt 2.25405 GHz in its window, 2.25407 GHz after 150 ns<br>settle_kvco_000.txt 2.64668 GHz in its window, 2.64642 GHz after 150 ns<br>settle_pushing_100.txt 2.42927 GHz in its window, 2.42911 GHz after 150 ns<br>settle_whole_100.txt 2.42906 GHz in its window, 2.42896 GHz after 150 ns |

4 corners; 0 above 0.1% or failed.
