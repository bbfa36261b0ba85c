# Crossings

Written by `runs/record.py crossings` (`make crossings`) on 2026-12-26, from `signoff sim runs/crossings.toml` runs of each block's shortest bench, one sample each (ten for the divider), and of the `tuning` bench in each of the eight bands, with the core as its extracted netlist (`make extract`) and the other blocks as schematics. The verdicts are signoff's own lines, which say 'on the schematic' for every row in a `signoff sim` run. At a crossing signoff judges every row of the bench, so amplitude and buffer_swing, which CI sets at the slow corners only, are held to their limits here too. The stress bench runs both supply ends at every corner, so it runs once for each process, passives and temperature that CI's four corners do not already cover.

| Corner | Block | Bench | Figures | Rows |
|---|---|---|---|---|
| ss_1v32_cold | vco_core | `factor` | startup_factor=6.4158, kick_mv=1.0516 | startup_factor, met on the schematic: 6.41575 (at least 3) at ss_1v32_cold |
| ss_1v32_cold | vco_core | `bands` | f_min_ghz=2.1611, f_max_ghz=2.7967, overlap_mhz=18.873, amp_min_mv=1210.8, tail_vds_min_mv=34.863 | band_low, met on the schematic: 2.16113 GHz (at most 2.35) at ss_1v32_cold<br>band_high, met on the schematic: 2.79675 GHz (at least 2.65) at ss_1v32_cold<br>band_overlap, met on the schematic: 18.873 MHz (at least 0) at ss_1v32_cold<br>amplitude, met on the schematic: 1210.83 mV (at least 500) at ss_1v32_cold |
| ss_1v32_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-89.725, peak_mhz_per_v=234.52; band=4, slope_max_mhz_per_v=-55.714, peak_mhz_per_v=159.15; band=2, slope_max_mhz_per_v=-69.395, peak_mhz_per_v=189.86; band=6, slope_max_mhz_per_v=-45.61, peak_mhz_per_v=136.5; band=1, slope_max_mhz_per_v=-79.023, peak_mhz_per_v=210.42; band=5, slope_max_mhz_per_v=-50.64, peak_mhz_per_v=146.81; band=3, slope_max_mhz_per_v=-62.413, peak_mhz_per_v=173.15; band=7, slope_max_mhz_per_v=-41.274, peak_mhz_per_v=127.08 | kvco_falls, met on the schematic: -41.2739 MHz/V (at most -20) at ss_1v32_cold band0=1 band1=1 band2=1; 8 values from -89.725 to -41.274 |
| ss_1v32_cold | cml_buffer | `buffer` | vpk_mv=413.07 | buffer_swing, met on the schematic: 413.073 mV (at least 300) at ss_1v32_cold |
| ss_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.27e-06), out_mv=295.28..316.44(sigma 5.59) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ss_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_1v32_hot | vco_core | `factor` | startup_factor=3.4785, kick_mv=0.97344 | startup_factor, met on the schematic: 3.47853 (at least 3) at ss_1v32_hot |
| ss_1v32_hot | vco_core | `bands` | f_min_ghz=2.1982, f_max_ghz=2.8467, overlap_mhz=18.376, amp_min_mv=988.68, tail_vds_min_mv=131.08 | band_low, met on the schematic: 2.19824 GHz (at most 2.35) at ss_1v32_hot<br>band_high, met on the schematic: 2.84674 GHz (at least 2.65) at ss_1v32_hot<br>band_overlap, met on the schematic: 18.3763 MHz (at least 0) at ss_1v32_hot<br>amplitude, met on the schematic: 988.677 mV (at least 500) at ss_1v32_hot |
| ss_1v32_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-83.096, peak_mhz_per_v=229.86; band=4, slope_max_mhz_per_v=-51.132, peak_mhz_per_v=155.62; band=2, slope_max_mhz_per_v=-64.041, peak_mhz_per_v=185.31; band=6, slope_max_mhz_per_v=-41.802, peak_mhz_per_v=133.21; band=1, slope_max_mhz_per_v=-72.766, peak_mhz_per_v=204.36; band=5, slope_max_mhz_per_v=-46.144, peak_mhz_per_v=143.86; band=3, slope_max_mhz_per_v=-57.002, peak_mhz_per_v=169.45; band=7, slope_max_mhz_per_v=-37.871, peak_mhz_per_v=123.53 | kvco_falls, met on the schematic: -37.8714 MHz/V (at most -20) at ss_1v32_hot band0=1 band1=1 band2=1; 8 values from -83.096 to -37.871 |
| ss_1v32_hot | cml_buffer | `buffer` | vpk_mv=537.53 | buffer_swing, met on the schematic: 537.533 mV (at least 300) at ss_1v32_hot |
| ss_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 4.83e-06), out_mv=418.82..438.62(sigma 5.34) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ss_1v32_hot sample 1; 10 values from 2 to 2 |
| ff_1v08_cold | vco_core | `factor` | startup_factor=6.4871, kick_mv=1.1437 | startup_factor, met on the schematic: 6.48711 (at least 3) at ff_1v08_cold |
| ff_1v08_cold | vco_core | `bands` | f_min_ghz=2.2389, f_max_ghz=2.8164, overlap_mhz=43.137, amp_min_mv=1017.8, tail_vds_min_mv=33.781 | band_low, met on the schematic: 2.23887 GHz (at most 2.35) at ff_1v08_cold<br>band_high, met on the schematic: 2.81638 GHz (at least 2.65) at ff_1v08_cold<br>band_overlap, met on the schematic: 43.1366 MHz (at least 0) at ff_1v08_cold<br>amplitude, met on the schematic: 1017.8 mV (at least 500) at ff_1v08_cold |
| ff_1v08_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-117.65, peak_mhz_per_v=272.96; band=4, slope_max_mhz_per_v=-82.882, peak_mhz_per_v=193.48; band=2, slope_max_mhz_per_v=-97.723, peak_mhz_per_v=228.27; band=6, slope_max_mhz_per_v=-71.272, peak_mhz_per_v=167.75; band=1, slope_max_mhz_per_v=-107.42, peak_mhz_per_v=248.54; band=5, slope_max_mhz_per_v=-76.725, peak_mhz_per_v=179.45; band=3, slope_max_mhz_per_v=-89.781, peak_mhz_per_v=209.82; band=7, slope_max_mhz_per_v=-66.371, peak_mhz_per_v=156.53 | kvco_falls, met on the schematic: -66.3707 MHz/V (at most -20) at ff_1v08_cold band0=1 band1=1 band2=1; 8 values from -117.65 to -66.371 |
| ff_1v08_cold | cml_buffer | `buffer` | vpk_mv=315.15 | buffer_swing, met on the schematic: 315.148 mV (at least 300) at ff_1v08_cold |
| ff_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.18e-05), out_mv=190.61..207.01(sigma 4.89) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ff_1v08_cold sample 1; 10 values from 2 to 2 |
| ff_1v08_hot | vco_core | `factor` | startup_factor=3.5862, kick_mv=1.0597 | startup_factor, met on the schematic: 3.58616 (at least 3) at ff_1v08_hot |
| ff_1v08_hot | vco_core | `bands` | f_min_ghz=2.2656, f_max_ghz=2.8497, overlap_mhz=37.692, amp_min_mv=871.04, tail_vds_min_mv=105.39 | band_low, met on the schematic: 2.26561 GHz (at most 2.35) at ff_1v08_hot<br>band_high, met on the schematic: 2.84971 GHz (at least 2.65) at ff_1v08_hot<br>band_overlap, met on the schematic: 37.6922 MHz (at least 0) at ff_1v08_hot<br>amplitude, met on the schematic: 871.04 mV (at least 500) at ff_1v08_hot |
| ff_1v08_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-99.716, peak_mhz_per_v=257.94; band=4, slope_max_mhz_per_v=-71.025, peak_mhz_per_v=182.43; band=2, slope_max_mhz_per_v=-84.382, peak_mhz_per_v=214.44; band=6, slope_max_mhz_per_v=-61.122, peak_mhz_per_v=157.02; band=1, slope_max_mhz_per_v=-90.796, peak_mhz_per_v=234.31; band=5, slope_max_mhz_per_v=-65.815, peak_mhz_per_v=168.78; band=3, slope_max_mhz_per_v=-76.857, peak_mhz_per_v=197.62; band=7, slope_max_mhz_per_v=-56.911, peak_mhz_per_v=146.63 | kvco_falls, met on the schematic: -56.9114 MHz/V (at most -20) at ff_1v08_hot band0=1 band1=1 band2=1; 8 values from -99.716 to -56.911 |
| ff_1v08_hot | cml_buffer | `buffer` | vpk_mv=418.12 | buffer_swing, met on the schematic: 418.125 mV (at least 300) at ff_1v08_hot |
| ff_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 5.68e-06), out_mv=307.65..323.66(sigma 4.49) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ff_1v08_hot sample 10; 10 values from 2 to 2 |
| ff_1v32_hot | vco_core | `factor` | startup_factor=3.7633, kick_mv=1.0682 | startup_factor, met on the schematic: 3.76325 (at least 3) at ff_1v32_hot |
| ff_1v32_hot | vco_core | `bands` | f_min_ghz=2.2743, f_max_ghz=2.8196, overlap_mhz=34.308, amp_min_mv=1007.6, tail_vds_min_mv=143.53 | band_low, met on the schematic: 2.27428 GHz (at most 2.35) at ff_1v32_hot<br>band_high, met on the schematic: 2.81961 GHz (at least 2.65) at ff_1v32_hot<br>band_overlap, met on the schematic: 34.3082 MHz (at least 0) at ff_1v32_hot<br>amplitude, met on the schematic: 1007.64 mV (at least 500) at ff_1v32_hot |
| ff_1v32_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-104.33, peak_mhz_per_v=220.75; band=4, slope_max_mhz_per_v=-75.999, peak_mhz_per_v=159.61; band=2, slope_max_mhz_per_v=-88.084, peak_mhz_per_v=185.8; band=6, slope_max_mhz_per_v=-67.497, peak_mhz_per_v=137.98; band=1, slope_max_mhz_per_v=-95.549, peak_mhz_per_v=201.94; band=5, slope_max_mhz_per_v=-71.61, peak_mhz_per_v=147.98; band=3, slope_max_mhz_per_v=-81.805, peak_mhz_per_v=171.79; band=7, slope_max_mhz_per_v=-63.977, peak_mhz_per_v=129.28 | kvco_falls, met on the schematic: -63.9767 MHz/V (at most -20) at ff_1v32_hot band0=1 band1=1 band2=1; 8 values from -104.33 to -63.977 |
| ff_1v32_hot | cml_buffer | `buffer` | vpk_mv=426.95 | buffer_swing, met on the schematic: 426.951 mV (at least 300) at ff_1v32_hot |
| ff_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.7e-05), out_mv=332.84..350.51(sigma 4.85) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ff_1v32_hot sample 1; 10 values from 2 to 2 |
| ss_bcs_1v08_cold | vco_core | `factor` | startup_factor=6.4125, kick_mv=1.1576 | startup_factor, met on the schematic: 6.41251 (at least 3) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.287, f_max_ghz=2.9039, overlap_mhz=36.442, amp_min_mv=1030.4, tail_vds_min_mv=21.925 | band_low, met on the schematic: 2.28702 GHz (at most 2.35) at ss_bcs_1v08_cold<br>band_high, met on the schematic: 2.90393 GHz (at least 2.65) at ss_bcs_1v08_cold<br>band_overlap, met on the schematic: 36.4423 MHz (at least 0) at ss_bcs_1v08_cold<br>amplitude, met on the schematic: 1030.42 mV (at least 500) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-64.292, peak_mhz_per_v=292.27; band=4, slope_max_mhz_per_v=-42.622, peak_mhz_per_v=206.35; band=2, slope_max_mhz_per_v=-52.107, peak_mhz_per_v=243.75; band=6, slope_max_mhz_per_v=-35.58, peak_mhz_per_v=178.58; band=1, slope_max_mhz_per_v=-57.729, peak_mhz_per_v=265.74; band=5, slope_max_mhz_per_v=-38.889, peak_mhz_per_v=191.22; band=3, slope_max_mhz_per_v=-47.135, peak_mhz_per_v=224.33; band=7, slope_max_mhz_per_v=-32.648, peak_mhz_per_v=167.45 | kvco_falls, met on the schematic: -32.6484 MHz/V (at most -20) at ss_bcs_1v08_cold band0=1 band1=1 band2=1; 8 values from -64.292 to -32.648 |
| ss_bcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=341.67 | buffer_swing, met on the schematic: 341.665 mV (at least 300) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 4.44e-05), out_mv=191.09..203.39(sigma 3.93) | divider_mismatch, met on the schematic: 1.99989 (at least 1.99, at most 2.01) at ss_bcs_1v08_cold sample 7; 10 values from 1.9999 to 2 |
| ss_bcs_1v08_hot | vco_core | `factor` | startup_factor=3.5403, kick_mv=1.0709 | startup_factor, met on the schematic: 3.5403 (at least 3) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.3044, f_max_ghz=2.9338, overlap_mhz=36.615, amp_min_mv=885.44, tail_vds_min_mv=82.764 | band_low, met on the schematic: 2.30438 GHz (at most 2.35) at ss_bcs_1v08_hot<br>band_high, met on the schematic: 2.93377 GHz (at least 2.65) at ss_bcs_1v08_hot<br>band_overlap, met on the schematic: 36.6153 MHz (at least 0) at ss_bcs_1v08_hot<br>amplitude, met on the schematic: 885.443 mV (at least 500) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-77.952, peak_mhz_per_v=285.43; band=4, slope_max_mhz_per_v=-50.873, peak_mhz_per_v=201.71; band=2, slope_max_mhz_per_v=-62.309, peak_mhz_per_v=237.35; band=6, slope_max_mhz_per_v=-42.39, peak_mhz_per_v=174.39; band=1, slope_max_mhz_per_v=-69.285, peak_mhz_per_v=259.09; band=5, slope_max_mhz_per_v=-46.41, peak_mhz_per_v=187.32; band=3, slope_max_mhz_per_v=-56.263, peak_mhz_per_v=218.37; band=7, slope_max_mhz_per_v=-38.849, peak_mhz_per_v=162.77 | kvco_falls, met on the schematic: -38.8487 MHz/V (at most -20) at ss_bcs_1v08_hot band0=1 band1=1 band2=1; 8 values from -77.952 to -38.849 |
| ss_bcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=432.39 | buffer_swing, met on the schematic: 432.388 mV (at least 300) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.2e-05), out_mv=302.29..316.93(sigma 4.18) | divider_mismatch, met on the schematic: 1.99998 (at least 1.99, at most 2.01) at ss_bcs_1v08_hot sample 6; 10 values from 2 to 2 |
| ss_bcs_1v32_cold | vco_core | `factor` | startup_factor=6.9574, kick_mv=1.1701 | startup_factor, met on the schematic: 6.95737 (at least 3) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.2721, f_max_ghz=2.8473, overlap_mhz=28.372, amp_min_mv=1256.2, tail_vds_min_mv=26.084 | band_low, met on the schematic: 2.27208 GHz (at most 2.35) at ss_bcs_1v32_cold<br>band_high, met on the schematic: 2.84731 GHz (at least 2.65) at ss_bcs_1v32_cold<br>band_overlap, met on the schematic: 28.3725 MHz (at least 0) at ss_bcs_1v32_cold<br>amplitude, met on the schematic: 1256.18 mV (at least 500) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-87.192, peak_mhz_per_v=235.39; band=4, slope_max_mhz_per_v=-60.016, peak_mhz_per_v=167.39; band=2, slope_max_mhz_per_v=-71.688, peak_mhz_per_v=196.97; band=6, slope_max_mhz_per_v=-50.323, peak_mhz_per_v=145.56; band=1, slope_max_mhz_per_v=-78.796, peak_mhz_per_v=214.57; band=5, slope_max_mhz_per_v=-54.634, peak_mhz_per_v=155.2; band=3, slope_max_mhz_per_v=-64.881, peak_mhz_per_v=180.13; band=7, slope_max_mhz_per_v=-46.997, peak_mhz_per_v=136.41 | kvco_falls, met on the schematic: -46.9968 MHz/V (at most -20) at ss_bcs_1v32_cold band0=1 band1=1 band2=1; 8 values from -87.192 to -46.997 |
| ss_bcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=353.74 | buffer_swing, met on the schematic: 353.737 mV (at least 300) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 8.76e-06), out_mv=211.83..231.87(sigma 5.37) | divider_mismatch, met on the schematic: 1.99998 (at least 1.99, at most 2.01) at ss_bcs_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_bcs_1v32_hot | vco_core | `factor` | startup_factor=3.774, kick_mv=1.0812 | startup_factor, met on the schematic: 3.77405 (at least 3) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.3113, f_max_ghz=2.8967, overlap_mhz=29.045, amp_min_mv=1060.9, tail_vds_min_mv=112 | band_low, met on the schematic: 2.31132 GHz (at most 2.35) at ss_bcs_1v32_hot<br>band_high, met on the schematic: 2.89675 GHz (at least 2.65) at ss_bcs_1v32_hot<br>band_overlap, met on the schematic: 29.0453 MHz (at least 0) at ss_bcs_1v32_hot<br>amplitude, met on the schematic: 1060.94 mV (at least 500) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-83.334, peak_mhz_per_v=234.91; band=4, slope_max_mhz_per_v=-56.216, peak_mhz_per_v=168.08; band=2, slope_max_mhz_per_v=-67.743, peak_mhz_per_v=196.83; band=6, slope_max_mhz_per_v=-47.478, peak_mhz_per_v=146.95; band=1, slope_max_mhz_per_v=-74.864, peak_mhz_per_v=213.38; band=5, slope_max_mhz_per_v=-51.488, peak_mhz_per_v=157.56; band=3, slope_max_mhz_per_v=-61.277, peak_mhz_per_v=181.5; band=7, slope_max_mhz_per_v=-43.746, peak_mhz_per_v=137.75 | kvco_falls, met on the schematic: -43.7464 MHz/V (at most -20) at ss_bcs_1v32_hot band0=1 band1=1 band2=1; 8 values from -83.334 to -43.746 |
| ss_bcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=445.95 | buffer_swing, met on the schematic: 445.948 mV (at least 300) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 4.71e-06), out_mv=329.47..347.1(sigma 4.73) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ss_bcs_1v32_hot sample 8; 10 values from 2 to 2 |
| ff_wcs_1v08_cold | vco_core | `factor` | startup_factor=5.8908, kick_mv=1.0239 | startup_factor, met on the schematic: 5.89076 (at least 3) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.1296, f_max_ghz=2.7729, overlap_mhz=38.929, amp_min_mv=977.5, tail_vds_min_mv=47.322 | band_low, met on the schematic: 2.12956 GHz (at most 2.35) at ff_wcs_1v08_cold<br>band_high, met on the schematic: 2.7729 GHz (at least 2.65) at ff_wcs_1v08_cold<br>band_overlap, met on the schematic: 38.9295 MHz (at least 0) at ff_wcs_1v08_cold<br>amplitude, met on the schematic: 977.5 mV (at least 500) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-120.7, peak_mhz_per_v=270.61; band=4, slope_max_mhz_per_v=-78.64, peak_mhz_per_v=184.5; band=2, slope_max_mhz_per_v=-95.589, peak_mhz_per_v=221.07; band=6, slope_max_mhz_per_v=-65.532, peak_mhz_per_v=156.53; band=1, slope_max_mhz_per_v=-107.37, peak_mhz_per_v=243.94; band=5, slope_max_mhz_per_v=-71.591, peak_mhz_per_v=169.64; band=3, slope_max_mhz_per_v=-86.554, peak_mhz_per_v=201.37; band=7, slope_max_mhz_per_v=-60.537, peak_mhz_per_v=145.53 | kvco_falls, met on the schematic: -60.537 MHz/V (at most -20) at ff_wcs_1v08_cold band0=1 band1=1 band2=1; 8 values from -120.7 to -60.537 |
| ff_wcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=384.94 | buffer_swing, met on the schematic: 384.941 mV (at least 300) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 2.08e-05), out_mv=277.86..297.41(sigma 5.39) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at ff_wcs_1v08_cold sample 8; 10 values from 2 to 2 |
| ff_wcs_1v08_hot | vco_core | `factor` | startup_factor=3.274, kick_mv=0.94978 | startup_factor, met on the schematic: 3.27396 (at least 3) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.1528, f_max_ghz=2.8066, overlap_mhz=34.26, amp_min_mv=810.62, tail_vds_min_mv=128.66 | band_low, met on the schematic: 2.15282 GHz (at most 2.35) at ff_wcs_1v08_hot<br>band_high, met on the schematic: 2.80665 GHz (at least 2.65) at ff_wcs_1v08_hot<br>band_overlap, met on the schematic: 34.2599 MHz (at least 0) at ff_wcs_1v08_hot<br>amplitude, met on the schematic: 810.62 mV (at least 500) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-123.56, peak_mhz_per_v=250.37; band=4, slope_max_mhz_per_v=-81.018, peak_mhz_per_v=164.58; band=2, slope_max_mhz_per_v=-97.936, peak_mhz_per_v=198.22; band=6, slope_max_mhz_per_v=-68.231, peak_mhz_per_v=139.85; band=1, slope_max_mhz_per_v=-109.9, peak_mhz_per_v=221.42; band=5, slope_max_mhz_per_v=-74.108, peak_mhz_per_v=151.32; band=3, slope_max_mhz_per_v=-88.875, peak_mhz_per_v=180.07; band=7, slope_max_mhz_per_v=-63.024, peak_mhz_per_v=129.87 | kvco_falls, met on the schematic: -63.0239 MHz/V (at most -20) at ff_wcs_1v08_hot band0=1 band1=1 band2=1; 8 values from -123.56 to -63.024 |
| ff_wcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=517.67 | buffer_swing, met on the schematic: 517.669 mV (at least 300) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 5.27e-06), out_mv=393.87..410.55(sigma 4.72) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ff_wcs_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_wcs_1v32_cold | vco_core | `factor` | startup_factor=6.2527, kick_mv=1.0325 | startup_factor, met on the schematic: 6.2527 (at least 3) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1243, f_max_ghz=2.7144, overlap_mhz=28.137, amp_min_mv=1160.2, tail_vds_min_mv=49.578 | band_low, met on the schematic: 2.1243 GHz (at most 2.35) at ff_wcs_1v32_cold<br>band_high, met on the schematic: 2.71435 GHz (at least 2.65) at ff_wcs_1v32_cold<br>band_overlap, met on the schematic: 28.137 MHz (at least 0) at ff_wcs_1v32_cold<br>amplitude, met on the schematic: 1160.18 mV (at least 500) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-111.89, peak_mhz_per_v=233.4; band=4, slope_max_mhz_per_v=-73.666, peak_mhz_per_v=157.6; band=2, slope_max_mhz_per_v=-89.924, peak_mhz_per_v=189.66; band=6, slope_max_mhz_per_v=-61.994, peak_mhz_per_v=134.29; band=1, slope_max_mhz_per_v=-99.698, peak_mhz_per_v=209.49; band=5, slope_max_mhz_per_v=-67.41, peak_mhz_per_v=144.69; band=3, slope_max_mhz_per_v=-81.069, peak_mhz_per_v=172.35; band=7, slope_max_mhz_per_v=-57.276, peak_mhz_per_v=124.83 | kvco_falls, met on the schematic: -57.276 MHz/V (at most -20) at ff_wcs_1v32_cold band0=1 band1=1 band2=1; 8 values from -111.89 to -57.276 |
| ff_wcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=395.46 | buffer_swing, met on the schematic: 395.461 mV (at least 300) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 2.44e-05), out_mv=302.37..324.41(sigma 5.94) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ff_wcs_1v32_cold sample 3; 10 values from 2 to 2 |
| ff_wcs_1v32_hot | vco_core | `factor` | startup_factor=3.4913, kick_mv=0.95653 | startup_factor, met on the schematic: 3.49131 (at least 3) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.1634, f_max_ghz=2.7674, overlap_mhz=25.877, amp_min_mv=943.68, tail_vds_min_mv=162.19 | band_low, met on the schematic: 2.16344 GHz (at most 2.35) at ff_wcs_1v32_hot<br>band_high, met on the schematic: 2.76737 GHz (at least 2.65) at ff_wcs_1v32_hot<br>band_overlap, met on the schematic: 25.877 MHz (at least 0) at ff_wcs_1v32_hot<br>amplitude, met on the schematic: 943.678 mV (at least 500) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-104.25, peak_mhz_per_v=210.59; band=4, slope_max_mhz_per_v=-72.643, peak_mhz_per_v=144.03; band=2, slope_max_mhz_per_v=-85.378, peak_mhz_per_v=172.06; band=6, slope_max_mhz_per_v=-63.061, peak_mhz_per_v=122.55; band=1, slope_max_mhz_per_v=-93.656, peak_mhz_per_v=189.55; band=5, slope_max_mhz_per_v=-67.498, peak_mhz_per_v=132.57; band=3, slope_max_mhz_per_v=-78.55, peak_mhz_per_v=157.09; band=7, slope_max_mhz_per_v=-58.991, peak_mhz_per_v=113.29 | kvco_falls, met on the schematic: -58.9911 MHz/V (at most -20) at ff_wcs_1v32_hot band0=1 band1=1 band2=1; 8 values from -104.25 to -58.991 |
| ff_wcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=537.71 | buffer_swing, met on the schematic: 537.705 mV (at least 300) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.95e-05), out_mv=427.69..446.37(sigma 5.24) | divider_mismatch, met on the schematic: 2.00005 (at least 1.99, at most 2.01) at ff_wcs_1v32_hot sample 5; 10 values from 2 to 2 |
| sf_1v08_hot | vco_core | `factor` | startup_factor=3.4361, kick_mv=1.0004 | startup_factor, met on the schematic: 3.43607 (at least 3) at sf_1v08_hot |
| sf_1v08_hot | vco_core | `bands` | f_min_ghz=2.2157, f_max_ghz=2.845, overlap_mhz=36.38, amp_min_mv=856.35, tail_vds_min_mv=102.71 | band_low, met on the schematic: 2.21575 GHz (at most 2.35) at sf_1v08_hot<br>band_high, met on the schematic: 2.84502 GHz (at least 2.65) at sf_1v08_hot<br>band_overlap, met on the schematic: 36.38 MHz (at least 0) at sf_1v08_hot<br>amplitude, met on the schematic: 856.353 mV (at least 500) at sf_1v08_hot |
| sf_1v08_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-114, peak_mhz_per_v=260.78; band=4, slope_max_mhz_per_v=-76.556, peak_mhz_per_v=176.31; band=2, slope_max_mhz_per_v=-92.767, peak_mhz_per_v=211.6; band=6, slope_max_mhz_per_v=-64.868, peak_mhz_per_v=151.78; band=1, slope_max_mhz_per_v=-102.76, peak_mhz_per_v=233.4; band=5, slope_max_mhz_per_v=-70.268, peak_mhz_per_v=163.32; band=3, slope_max_mhz_per_v=-83.905, peak_mhz_per_v=191.96; band=7, slope_max_mhz_per_v=-59.997, peak_mhz_per_v=141.72 | kvco_falls, met on the schematic: -59.9967 MHz/V (at most -20) at sf_1v08_hot band0=1 band1=1 band2=1; 8 values from -114 to -59.997 |
| sf_1v08_hot | cml_buffer | `buffer` | vpk_mv=471.3 | buffer_swing, met on the schematic: 471.301 mV (at least 300) at sf_1v08_hot |
| sf_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 4.71e-06), out_mv=351.87..367.6(sigma 4.45) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at sf_1v08_hot sample 5; 10 values from 2 to 2 |
| sf_1v32_cold | vco_core | `factor` | startup_factor=6.5808, kick_mv=1.0927 | startup_factor, met on the schematic: 6.58085 (at least 3) at sf_1v32_cold |
| sf_1v32_cold | vco_core | `bands` | f_min_ghz=2.1848, f_max_ghz=2.7595, overlap_mhz=31.3, amp_min_mv=1202.5, tail_vds_min_mv=39.903 | band_low, met on the schematic: 2.18481 GHz (at most 2.35) at sf_1v32_cold<br>band_high, met on the schematic: 2.75952 GHz (at least 2.65) at sf_1v32_cold<br>band_overlap, met on the schematic: 31.3 MHz (at least 0) at sf_1v32_cold<br>amplitude, met on the schematic: 1202.51 mV (at least 500) at sf_1v32_cold |
| sf_1v32_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-107.46, peak_mhz_per_v=234.25; band=4, slope_max_mhz_per_v=-72.165, peak_mhz_per_v=163.76; band=2, slope_max_mhz_per_v=-87.052, peak_mhz_per_v=193.7; band=6, slope_max_mhz_per_v=-61.441, peak_mhz_per_v=141.1; band=1, slope_max_mhz_per_v=-96.344, peak_mhz_per_v=212.61; band=5, slope_max_mhz_per_v=-66.386, peak_mhz_per_v=151.55; band=3, slope_max_mhz_per_v=-79.184, peak_mhz_per_v=177.49; band=7, slope_max_mhz_per_v=-56.813, peak_mhz_per_v=132.09 | kvco_falls, met on the schematic: -56.813 MHz/V (at most -20) at sf_1v32_cold band0=1 band1=1 band2=1; 8 values from -107.46 to -56.813 |
| sf_1v32_cold | cml_buffer | `buffer` | vpk_mv=364.91 | buffer_swing, met on the schematic: 364.907 mV (at least 300) at sf_1v32_cold |
| sf_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.16e-05), out_mv=256.93..278.14(sigma 5.58) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at sf_1v32_cold sample 7; 10 values from 2 to 2 |
| fs_1v08_hot | vco_core | `factor` | startup_factor=3.3353, kick_mv=1.0068 | startup_factor, met on the schematic: 3.33527 (at least 3) at fs_1v08_hot |
| fs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2349, f_max_ghz=2.8968, overlap_mhz=34.155, amp_min_mv=842.44, tail_vds_min_mv=107.36 | band_low, met on the schematic: 2.23493 GHz (at most 2.35) at fs_1v08_hot<br>band_high, met on the schematic: 2.89676 GHz (at least 2.65) at fs_1v08_hot<br>band_overlap, met on the schematic: 34.1553 MHz (at least 0) at fs_1v08_hot<br>amplitude, met on the schematic: 842.437 mV (at least 500) at fs_1v08_hot |
| fs_1v08_hot | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-90.148, peak_mhz_per_v=277.99; band=4, slope_max_mhz_per_v=-56.876, peak_mhz_per_v=189.84; band=2, slope_max_mhz_per_v=-70.791, peak_mhz_per_v=226.98; band=6, slope_max_mhz_per_v=-46.848, peak_mhz_per_v=161.16; band=1, slope_max_mhz_per_v=-79.577, peak_mhz_per_v=249.66; band=5, slope_max_mhz_per_v=-51.632, peak_mhz_per_v=174.66; band=3, slope_max_mhz_per_v=-63.363, peak_mhz_per_v=207.14; band=7, slope_max_mhz_per_v=-42.774, peak_mhz_per_v=149.6 | kvco_falls, met on the schematic: -42.7736 MHz/V (at most -20) at fs_1v08_hot band0=1 band1=1 band2=1; 8 values from -90.148 to -42.774 |
| fs_1v08_hot | cml_buffer | `buffer` | vpk_mv=472.45 | buffer_swing, met on the schematic: 472.447 mV (at least 300) at fs_1v08_hot |
| fs_1v08_hot | cml_latch | `divider` | div_ratio=1.9999..2(sigma 3.94e-05), out_mv=351.62..367.98(sigma 4.55) | divider_mismatch, met on the schematic: 1.99995 (at least 1.99, at most 2.01) at fs_1v08_hot sample 3; 10 values from 1.9999 to 2 |
| fs_1v32_cold | vco_core | `factor` | startup_factor=6.5139, kick_mv=1.1011 | startup_factor, met on the schematic: 6.51392 (at least 3) at fs_1v32_cold |
| fs_1v32_cold | vco_core | `bands` | f_min_ghz=2.2042, f_max_ghz=2.8034, overlap_mhz=26.826, amp_min_mv=1219.1, tail_vds_min_mv=37.599 | band_low, met on the schematic: 2.20423 GHz (at most 2.35) at fs_1v32_cold<br>band_high, met on the schematic: 2.80344 GHz (at least 2.65) at fs_1v32_cold<br>band_overlap, met on the schematic: 26.8256 MHz (at least 0) at fs_1v32_cold<br>amplitude, met on the schematic: 1219.08 mV (at least 500) at fs_1v32_cold |
| fs_1v32_cold | vco_core | `tuning` | band=0, slope_max_mhz_per_v=-95.116, peak_mhz_per_v=238.94; band=4, slope_max_mhz_per_v=-62.835, peak_mhz_per_v=163.12; band=2, slope_max_mhz_per_v=-76.35, peak_mhz_per_v=194.63; band=6, slope_max_mhz_per_v=-52.38, peak_mhz_per_v=139.02; band=1, slope_max_mhz_per_v=-84.733, peak_mhz_per_v=215.1; band=5, slope_max_mhz_per_v=-57.352, peak_mhz_per_v=149.73; band=3, slope_max_mhz_per_v=-69.139, peak_mhz_per_v=177.06; band=7, slope_max_mhz_per_v=-48, peak_mhz_per_v=129.14 | kvco_falls, met on the schematic: -47.9996 MHz/V (at most -20) at fs_1v32_cold band0=1 band1=1 band2=1; 8 values from -95.116 to -48 |
| fs_1v32_cold | cml_buffer | `buffer` | vpk_mv=371.87 | buffer_swing, met on the schematic: 371.871 mV (at least 300) at fs_1v32_cold |
| fs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.27e-06), out_mv=257.67..279.65(sigma 5.78) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at fs_1v32_cold sample 3; 10 values from 2 to 2 |
| ff_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2068; max_terminal_v=1.4784 | gate_stress, met on the schematic: 1.4784 V (at most 1.65) at ff_1v08_hot vdd=1.32; 2 values from 1.2068 to 1.4784 |
| ss_bcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.3708; max_terminal_v=1.5442 | gate_stress, met on the schematic: 1.54419 V (at most 1.65) at ss_bcs_1v08_cold vdd=1.32; 2 values from 1.3708 to 1.5442 |
| ss_bcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3047; max_terminal_v=1.4899 | gate_stress, met on the schematic: 1.48988 V (at most 1.65) at ss_bcs_1v08_hot vdd=1.32; 2 values from 1.3047 to 1.4899 |
| ff_wcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.3198; max_terminal_v=1.5883 | gate_stress, met on the schematic: 1.58829 V (at most 1.65) at ff_wcs_1v08_cold vdd=1.32; 2 values from 1.3198 to 1.5883 |
| ff_wcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2539; max_terminal_v=1.5095 | gate_stress, met on the schematic: 1.5095 V (at most 1.65) at ff_wcs_1v08_hot vdd=1.32; 2 values from 1.2539 to 1.5095 |
| sf_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3037; max_terminal_v=1.4974 | gate_stress, met on the schematic: 1.49737 V (at most 1.65) at sf_1v08_hot vdd=1.32; 2 values from 1.3037 to 1.4974 |
| sf_1v32_cold | thin oxide | `stress` | max_terminal_v=1.3667; max_terminal_v=1.5813 | gate_stress, met on the schematic: 1.58132 V (at most 1.65) at sf_1v32_cold vdd=1.32; 2 values from 1.3667 to 1.5813 |
| fs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2554; max_terminal_v=1.5006 | gate_stress, met on the schematic: 1.50063 V (at most 1.65) at fs_1v08_hot vdd=1.32; 2 values from 1.2554 to 1.5006 |
| fs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.3247; max_terminal_v=1.5585 | gate_stress, met on the schematic: 1.55853 V (at most 1.65) at fs_1v32_cold vdd=1.32; 2 values from 1.3247 to 1.5585 |

94 runs at 17 corners; 0 missed a row or failed.

## Band edges

The lowest band edge keeps 38.7 MHz below band_low's limit at its worst (ss_bcs_1v32_hot), the highest 64.4 MHz above band_high's (ff_wcs_1v32_cold); the aim is 30 MHz at every crossing: met.

## Tuning slope

The largest signed df/dVtune of any band over the 0.1 V steps from 0.2 to 1.0 V is -32.6 MHz/V (ss_bcs_1v08_cold, band 111); kvco_falls holds it at -20 MHz/V or less.
