# Crossings

Written by `runs/record.py crossings` (`make crossings`) on 2026-12-26, from `signoff sim runs/crossings.toml` runs of each block's shortest bench, one sample each (ten for the divider), with the core as its extracted netlist (`make extract`) and the other blocks as schematics. The verdicts are signoff's own lines, which say 'on the schematic' for every row in a `signoff sim` run. At a crossing signoff judges every row of the bench, so amplitude and buffer_swing, which CI sets at the slow corners only, are held to their limits here too. The stress bench runs both supply ends at every corner, so it runs once for each process, passives and temperature that CI's four corners do not already cover.

| Corner | Block | Bench | Figures | Rows |
|---|---|---|---|---|
| ss_1v32_cold | vco_core | `factor` | startup_factor=6.3572, kick_mv=1.0628 | startup_factor, met on the schematic: 6.35725 (at least 3) at ss_1v32_cold |
| ss_1v32_cold | vco_core | `bands` | f_min_ghz=2.1582, f_max_ghz=2.7749, overlap_mhz=10.441, amp_min_mv=1199.9, tail_vds_min_mv=32.064 | band_low, met on the schematic: 2.15824 GHz (at most 2.35) at ss_1v32_cold<br>band_high, met on the schematic: 2.77492 GHz (at least 2.65) at ss_1v32_cold<br>band_overlap, met on the schematic: 10.4411 MHz (at least 0) at ss_1v32_cold<br>amplitude, met on the schematic: 1199.89 mV (at least 500) at ss_1v32_cold |
| ss_1v32_cold | cml_buffer | `buffer` | vpk_mv=414.18 | buffer_swing, met on the schematic: 414.175 mV (at least 300) at ss_1v32_cold |
| ss_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 9.66e-06), out_mv=295.22..316.44(sigma 5.61) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_1v32_hot | vco_core | `factor` | startup_factor=3.4539, kick_mv=0.99791 | startup_factor, met on the schematic: 3.45395 (at least 3) at ss_1v32_hot |
| ss_1v32_hot | vco_core | `bands` | f_min_ghz=2.1937, f_max_ghz=2.8148, overlap_mhz=4.531, amp_min_mv=980.82, tail_vds_min_mv=127.3 | band_low, met on the schematic: 2.19366 GHz (at most 2.35) at ss_1v32_hot<br>band_high, met on the schematic: 2.81482 GHz (at least 2.65) at ss_1v32_hot<br>band_overlap, met on the schematic: 4.53101 MHz (at least 0) at ss_1v32_hot<br>amplitude, met on the schematic: 980.823 mV (at least 500) at ss_1v32_hot |
| ss_1v32_hot | cml_buffer | `buffer` | vpk_mv=540.53 | buffer_swing, met on the schematic: 540.534 mV (at least 300) at ss_1v32_hot |
| ss_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 6.32e-06), out_mv=420.07..439.79(sigma 5.36) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_1v32_hot sample 7; 10 values from 2 to 2 |
| ff_1v08_cold | vco_core | `factor` | startup_factor=6.3635, kick_mv=1.155 | startup_factor, met on the schematic: 6.36349 (at least 3) at ff_1v08_cold |
| ff_1v08_cold | vco_core | `bands` | f_min_ghz=2.2255, f_max_ghz=2.8002, overlap_mhz=48.62, amp_min_mv=1013.9, tail_vds_min_mv=32.272 | band_low, met on the schematic: 2.22551 GHz (at most 2.35) at ff_1v08_cold<br>band_high, met on the schematic: 2.80022 GHz (at least 2.65) at ff_1v08_cold<br>band_overlap, met on the schematic: 48.6198 MHz (at least 0) at ff_1v08_cold<br>amplitude, met on the schematic: 1013.88 mV (at least 500) at ff_1v08_cold |
| ff_1v08_cold | cml_buffer | `buffer` | vpk_mv=315.23 | buffer_swing, met on the schematic: 315.231 mV (at least 300) at ff_1v08_cold |
| ff_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.26e-05), out_mv=190.86..207.09(sigma 4.85) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ff_1v08_cold sample 1; 10 values from 2 to 2 |
| ff_1v08_hot | vco_core | `factor` | startup_factor=3.5285, kick_mv=1.054 | startup_factor, met on the schematic: 3.5285 (at least 3) at ff_1v08_hot |
| ff_1v08_hot | vco_core | `bands` | f_min_ghz=2.2513, f_max_ghz=2.8298, overlap_mhz=44.254, amp_min_mv=865.46, tail_vds_min_mv=103.8 | band_low, met on the schematic: 2.25131 GHz (at most 2.35) at ff_1v08_hot<br>band_high, met on the schematic: 2.82975 GHz (at least 2.65) at ff_1v08_hot<br>band_overlap, met on the schematic: 44.2544 MHz (at least 0) at ff_1v08_hot<br>amplitude, met on the schematic: 865.458 mV (at least 500) at ff_1v08_hot |
| ff_1v08_hot | cml_buffer | `buffer` | vpk_mv=419.07 | buffer_swing, met on the schematic: 419.067 mV (at least 300) at ff_1v08_hot |
| ff_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 3.16e-06), out_mv=307.99..323.99(sigma 4.48) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ff_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_1v32_hot | vco_core | `factor` | startup_factor=3.7018, kick_mv=1.0671 | startup_factor, met on the schematic: 3.70184 (at least 3) at ff_1v32_hot |
| ff_1v32_hot | vco_core | `bands` | f_min_ghz=2.2618, f_max_ghz=2.7987, overlap_mhz=37.353, amp_min_mv=997.76, tail_vds_min_mv=141.9 | band_low, met on the schematic: 2.26185 GHz (at most 2.35) at ff_1v32_hot<br>band_high, met on the schematic: 2.79866 GHz (at least 2.65) at ff_1v32_hot<br>band_overlap, met on the schematic: 37.3531 MHz (at least 0) at ff_1v32_hot<br>amplitude, met on the schematic: 997.756 mV (at least 500) at ff_1v32_hot |
| ff_1v32_hot | cml_buffer | `buffer` | vpk_mv=428.26 | buffer_swing, met on the schematic: 428.261 mV (at least 300) at ff_1v32_hot |
| ff_1v32_hot | cml_latch | `divider` | div_ratio=1.9999..2(sigma 4.08e-05), out_mv=333..350.85(sigma 4.89) | divider_mismatch, met on the schematic: 1.99994 (at least 1.99, at most 2.01) at ff_1v32_hot sample 1; 10 values from 1.9999 to 2 |
| ss_bcs_1v08_cold | vco_core | `factor` | startup_factor=6.2991, kick_mv=1.172 | startup_factor, met on the schematic: 6.29912 (at least 3) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.2763, f_max_ghz=2.8811, overlap_mhz=35.27, amp_min_mv=1027.1, tail_vds_min_mv=21.498 | band_low, met on the schematic: 2.2763 GHz (at most 2.35) at ss_bcs_1v08_cold<br>band_high, met on the schematic: 2.88112 GHz (at least 2.65) at ss_bcs_1v08_cold<br>band_overlap, met on the schematic: 35.2695 MHz (at least 0) at ss_bcs_1v08_cold<br>amplitude, met on the schematic: 1027.07 mV (at least 500) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=341.28 | buffer_swing, met on the schematic: 341.277 mV (at least 300) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.29e-05), out_mv=191.41..203.48(sigma 3.86) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_bcs_1v08_cold sample 2; 10 values from 2 to 2 |
| ss_bcs_1v08_hot | vco_core | `factor` | startup_factor=3.4889, kick_mv=1.0772 | startup_factor, met on the schematic: 3.48893 (at least 3) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2931, f_max_ghz=2.9067, overlap_mhz=33.492, amp_min_mv=880.75, tail_vds_min_mv=82.02 | band_low, met on the schematic: 2.29312 GHz (at most 2.35) at ss_bcs_1v08_hot<br>band_high, met on the schematic: 2.90671 GHz (at least 2.65) at ss_bcs_1v08_hot<br>band_overlap, met on the schematic: 33.4915 MHz (at least 0) at ss_bcs_1v08_hot<br>amplitude, met on the schematic: 880.745 mV (at least 500) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=433.33 | buffer_swing, met on the schematic: 433.329 mV (at least 300) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.66e-05), out_mv=302.94..317.48(sigma 4.15) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ss_bcs_1v08_hot sample 3; 10 values from 2 to 2 |
| ss_bcs_1v32_cold | vco_core | `factor` | startup_factor=6.8322, kick_mv=1.1821 | startup_factor, met on the schematic: 6.83222 (at least 3) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.2624, f_max_ghz=2.827, overlap_mhz=28.934, amp_min_mv=1248.1, tail_vds_min_mv=24.862 | band_low, met on the schematic: 2.26243 GHz (at most 2.35) at ss_bcs_1v32_cold<br>band_high, met on the schematic: 2.82697 GHz (at least 2.65) at ss_bcs_1v32_cold<br>band_overlap, met on the schematic: 28.934 MHz (at least 0) at ss_bcs_1v32_cold<br>amplitude, met on the schematic: 1248.11 mV (at least 500) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=353.29 | buffer_swing, met on the schematic: 353.286 mV (at least 300) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 9.66e-06), out_mv=211.81..231.9(sigma 5.39) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ss_bcs_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_bcs_1v32_hot | vco_core | `factor` | startup_factor=3.7187, kick_mv=1.0906 | startup_factor, met on the schematic: 3.71874 (at least 3) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.3008, f_max_ghz=2.8696, overlap_mhz=24.801, amp_min_mv=1051.5, tail_vds_min_mv=110.84 | band_low, met on the schematic: 2.3008 GHz (at most 2.35) at ss_bcs_1v32_hot<br>band_high, met on the schematic: 2.86962 GHz (at least 2.65) at ss_bcs_1v32_hot<br>band_overlap, met on the schematic: 24.8014 MHz (at least 0) at ss_bcs_1v32_hot<br>amplitude, met on the schematic: 1051.5 mV (at least 500) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=447.3 | buffer_swing, met on the schematic: 447.296 mV (at least 300) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 5.16e-06), out_mv=329.8..347.49(sigma 4.75) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ss_bcs_1v32_hot sample 5; 10 values from 2 to 2 |
| ff_wcs_1v08_cold | vco_core | `factor` | startup_factor=5.8067, kick_mv=1.0452 | startup_factor, met on the schematic: 5.80673 (at least 3) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.1218, f_max_ghz=2.7565, overlap_mhz=38.629, amp_min_mv=972.87, tail_vds_min_mv=44.741 | band_low, met on the schematic: 2.12177 GHz (at most 2.35) at ff_wcs_1v08_cold<br>band_high, met on the schematic: 2.75648 GHz (at least 2.65) at ff_wcs_1v08_cold<br>band_overlap, met on the schematic: 38.6287 MHz (at least 0) at ff_wcs_1v08_cold<br>amplitude, met on the schematic: 972.866 mV (at least 500) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=385.72 | buffer_swing, met on the schematic: 385.724 mV (at least 300) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 7.38e-06), out_mv=277.9..297.52(sigma 5.42) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ff_wcs_1v08_cold sample 5; 10 values from 2 to 2 |
| ff_wcs_1v08_hot | vco_core | `factor` | startup_factor=3.2363, kick_mv=0.96035 | startup_factor, met on the schematic: 3.23628 (at least 3) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.1448, f_max_ghz=2.7844, overlap_mhz=32.826, amp_min_mv=804.95, tail_vds_min_mv=125.38 | band_low, met on the schematic: 2.14483 GHz (at most 2.35) at ff_wcs_1v08_hot<br>band_high, met on the schematic: 2.78436 GHz (at least 2.65) at ff_wcs_1v08_hot<br>band_overlap, met on the schematic: 32.8259 MHz (at least 0) at ff_wcs_1v08_hot<br>amplitude, met on the schematic: 804.948 mV (at least 500) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=519.26 | buffer_swing, met on the schematic: 519.256 mV (at least 300) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 4.71e-06), out_mv=394.78..411.26(sigma 4.69) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ff_wcs_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_wcs_1v32_cold | vco_core | `factor` | startup_factor=6.178, kick_mv=1.0542 | startup_factor, met on the schematic: 6.17796 (at least 3) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1179, f_max_ghz=2.6999, overlap_mhz=27.131, amp_min_mv=1150.2, tail_vds_min_mv=46.021 | band_low, met on the schematic: 2.11795 GHz (at most 2.35) at ff_wcs_1v32_cold<br>band_high, met on the schematic: 2.69991 GHz (at least 2.65) at ff_wcs_1v32_cold<br>band_overlap, met on the schematic: 27.1307 MHz (at least 0) at ff_wcs_1v32_cold<br>amplitude, met on the schematic: 1150.18 mV (at least 500) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=396.64 | buffer_swing, met on the schematic: 396.643 mV (at least 300) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 2.63e-05), out_mv=302.25..324.34(sigma 5.95) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ff_wcs_1v32_cold sample 3; 10 values from 2 to 2 |
| ff_wcs_1v32_hot | vco_core | `factor` | startup_factor=3.4561, kick_mv=0.97481 | startup_factor, met on the schematic: 3.45607 (at least 3) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.1567, f_max_ghz=2.7431, overlap_mhz=20.232, amp_min_mv=935.49, tail_vds_min_mv=157.04 | band_low, met on the schematic: 2.15668 GHz (at most 2.35) at ff_wcs_1v32_hot<br>band_high, met on the schematic: 2.74311 GHz (at least 2.65) at ff_wcs_1v32_hot<br>band_overlap, met on the schematic: 20.232 MHz (at least 0) at ff_wcs_1v32_hot<br>amplitude, met on the schematic: 935.486 mV (at least 500) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=540.08 | buffer_swing, met on the schematic: 540.078 mV (at least 300) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.55e-05), out_mv=428.38..447.1(sigma 5.25) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ff_wcs_1v32_hot sample 9; 10 values from 2 to 2 |
| sf_1v08_hot | vco_core | `factor` | startup_factor=3.3897, kick_mv=1.0036 | startup_factor, met on the schematic: 3.38968 (at least 3) at sf_1v08_hot |
| sf_1v08_hot | vco_core | `bands` | f_min_ghz=2.2049, f_max_ghz=2.8229, overlap_mhz=38.494, amp_min_mv=850.76, tail_vds_min_mv=100.67 | band_low, met on the schematic: 2.20489 GHz (at most 2.35) at sf_1v08_hot<br>band_high, met on the schematic: 2.82287 GHz (at least 2.65) at sf_1v08_hot<br>band_overlap, met on the schematic: 38.4938 MHz (at least 0) at sf_1v08_hot<br>amplitude, met on the schematic: 850.764 mV (at least 500) at sf_1v08_hot |
| sf_1v08_hot | cml_buffer | `buffer` | vpk_mv=472.68 | buffer_swing, met on the schematic: 472.682 mV (at least 300) at sf_1v08_hot |
| sf_1v08_hot | cml_latch | `divider` | div_ratio=2, out_mv=352.43..368.13(sigma 4.44) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at sf_1v08_hot sample 1; 10 values from 2 to 2 |
| sf_1v32_cold | vco_core | `factor` | startup_factor=6.4753, kick_mv=1.113 | startup_factor, met on the schematic: 6.47532 (at least 3) at sf_1v32_cold |
| sf_1v32_cold | vco_core | `bands` | f_min_ghz=2.176, f_max_ghz=2.7441, overlap_mhz=32.431, amp_min_mv=1193.1, tail_vds_min_mv=37.612 | band_low, met on the schematic: 2.17604 GHz (at most 2.35) at sf_1v32_cold<br>band_high, met on the schematic: 2.74408 GHz (at least 2.65) at sf_1v32_cold<br>band_overlap, met on the schematic: 32.4315 MHz (at least 0) at sf_1v32_cold<br>amplitude, met on the schematic: 1193.09 mV (at least 500) at sf_1v32_cold |
| sf_1v32_cold | cml_buffer | `buffer` | vpk_mv=365.89 | buffer_swing, met on the schematic: 365.894 mV (at least 300) at sf_1v32_cold |
| sf_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 9.94e-06), out_mv=256.96..278.17(sigma 5.58) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at sf_1v32_cold sample 3; 10 values from 2 to 2 |
| fs_1v08_hot | vco_core | `factor` | startup_factor=3.2942, kick_mv=1.0169 | startup_factor, met on the schematic: 3.29417 (at least 3) at fs_1v08_hot |
| fs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2269, f_max_ghz=2.8687, overlap_mhz=27.398, amp_min_mv=837.54, tail_vds_min_mv=105.92 | band_low, met on the schematic: 2.22685 GHz (at most 2.35) at fs_1v08_hot<br>band_high, met on the schematic: 2.8687 GHz (at least 2.65) at fs_1v08_hot<br>band_overlap, met on the schematic: 27.3978 MHz (at least 0) at fs_1v08_hot<br>amplitude, met on the schematic: 837.543 mV (at least 500) at fs_1v08_hot |
| fs_1v08_hot | cml_buffer | `buffer` | vpk_mv=473.92 | buffer_swing, met on the schematic: 473.924 mV (at least 300) at fs_1v08_hot |
| fs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.14e-05), out_mv=352.61..368.9(sigma 4.55) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at fs_1v08_hot sample 2; 10 values from 2 to 2 |
| fs_1v32_cold | vco_core | `factor` | startup_factor=6.4234, kick_mv=1.1165 | startup_factor, met on the schematic: 6.42342 (at least 3) at fs_1v32_cold |
| fs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1975, f_max_ghz=2.7835, overlap_mhz=22.88, amp_min_mv=1209.4, tail_vds_min_mv=35.222 | band_low, met on the schematic: 2.19753 GHz (at most 2.35) at fs_1v32_cold<br>band_high, met on the schematic: 2.78355 GHz (at least 2.65) at fs_1v32_cold<br>band_overlap, met on the schematic: 22.8795 MHz (at least 0) at fs_1v32_cold<br>amplitude, met on the schematic: 1209.38 mV (at least 500) at fs_1v32_cold |
| fs_1v32_cold | cml_buffer | `buffer` | vpk_mv=372.67 | buffer_swing, met on the schematic: 372.665 mV (at least 300) at fs_1v32_cold |
| fs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.16e-06), out_mv=257.7..279.69(sigma 5.79) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at fs_1v32_cold sample 1; 10 values from 2 to 2 |
| ff_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2031; max_terminal_v=1.4105 | gate_stress, met on the schematic: 1.41055 V (at most 1.65) at ff_1v08_hot vdd=1.32; 2 values from 1.2031 to 1.4105 |
| ss_bcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.3723; max_terminal_v=1.5179 | gate_stress, met on the schematic: 1.51795 V (at most 1.65) at ss_bcs_1v08_cold vdd=1.32; 2 values from 1.3723 to 1.5179 |
| ss_bcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3014; max_terminal_v=1.4331 | gate_stress, met on the schematic: 1.43311 V (at most 1.65) at ss_bcs_1v08_hot vdd=1.32; 2 values from 1.3014 to 1.4331 |
| ff_wcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.3208; max_terminal_v=1.4707 | gate_stress, met on the schematic: 1.47073 V (at most 1.65) at ff_wcs_1v08_cold vdd=1.32; 2 values from 1.3208 to 1.4707 |
| ff_wcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.249; max_terminal_v=1.4258 | gate_stress, met on the schematic: 1.42584 V (at most 1.65) at ff_wcs_1v08_hot vdd=1.32; 2 values from 1.249 to 1.4258 |
| sf_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2994; max_terminal_v=1.4222 | gate_stress, met on the schematic: 1.42221 V (at most 1.65) at sf_1v08_hot vdd=1.32; 2 values from 1.2994 to 1.4222 |
| sf_1v32_cold | thin oxide | `stress` | max_terminal_v=1.3676; max_terminal_v=1.5087 | gate_stress, met on the schematic: 1.50874 V (at most 1.65) at sf_1v32_cold vdd=1.32; 2 values from 1.3676 to 1.5087 |
| fs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2516; max_terminal_v=1.4143 | gate_stress, met on the schematic: 1.41425 V (at most 1.65) at fs_1v08_hot vdd=1.32; 2 values from 1.2516 to 1.4143 |
| fs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.3259; max_terminal_v=1.4707 | gate_stress, met on the schematic: 1.47067 V (at most 1.65) at fs_1v32_cold vdd=1.32; 2 values from 1.3259 to 1.4707 |

77 runs at 17 corners; 0 missed a row or failed.

## Band edges

The lowest band edge keeps 49.2 MHz below band_low's limit at its worst (ss_bcs_1v32_hot), the highest 49.9 MHz above band_high's (ff_wcs_1v32_cold); the aim is 30 MHz at every crossing: met.
