# Crossings

Written by `runs/record.py crossings` (`make crossings`) on 2026-12-26, from `signoff sim runs/crossings.toml` runs of each block's shortest bench, one sample each (ten for the divider), with the core as its extracted netlist (`make extract`) and the other blocks as schematics. The verdicts are signoff's own lines, which say 'on the schematic' for every row in a `signoff sim` run. At a crossing signoff judges every row of the bench, so amplitude and buffer_swing, which CI sets at the slow corners only, are held to their limits here too. The stress bench runs both supply ends at every corner, so it runs once for each process, passives and temperature that CI's four corners do not already cover.

| Corner | Block | Bench | Figures | Rows |
|---|---|---|---|---|
| ss_1v32_cold | vco_core | `factor` | startup_factor=6.3367, kick_mv=1.0611 | startup_factor, met on the schematic: 6.33667 (at least 3) at ss_1v32_cold |
| ss_1v32_cold | vco_core | `bands` | f_min_ghz=2.1569, f_max_ghz=2.7721, overlap_mhz=10.402, amp_min_mv=1199.5, tail_vds_min_mv=32.6 | band_low, met on the schematic: 2.15686 GHz (at most 2.35) at ss_1v32_cold<br>band_high, met on the schematic: 2.77211 GHz (at least 2.65) at ss_1v32_cold<br>band_overlap, met on the schematic: 10.4024 MHz (at least 0) at ss_1v32_cold<br>amplitude, met on the schematic: 1199.55 mV (at least 500) at ss_1v32_cold |
| ss_1v32_cold | cml_buffer | `buffer` | vpk_mv=414.31 | buffer_swing, met on the schematic: 414.308 mV (at least 300) at ss_1v32_cold |
| ss_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.08e-05), out_mv=295.21..316.42(sigma 5.61) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_1v32_hot | vco_core | `factor` | startup_factor=3.4416, kick_mv=0.99517 | startup_factor, met on the schematic: 3.44161 (at least 3) at ss_1v32_hot |
| ss_1v32_hot | vco_core | `bands` | f_min_ghz=2.1921, f_max_ghz=2.812, overlap_mhz=4.5196, amp_min_mv=980.08, tail_vds_min_mv=128.07 | band_low, met on the schematic: 2.19215 GHz (at most 2.35) at ss_1v32_hot<br>band_high, met on the schematic: 2.81196 GHz (at least 2.65) at ss_1v32_hot<br>band_overlap, met on the schematic: 4.5196 MHz (at least 0) at ss_1v32_hot<br>amplitude, met on the schematic: 980.076 mV (at least 500) at ss_1v32_hot |
| ss_1v32_hot | cml_buffer | `buffer` | vpk_mv=540.65 | buffer_swing, met on the schematic: 540.653 mV (at least 300) at ss_1v32_hot |
| ss_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 7.38e-06), out_mv=420.11..439.96(sigma 5.39) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_1v32_hot sample 2; 10 values from 2 to 2 |
| ff_1v08_cold | vco_core | `factor` | startup_factor=6.342, kick_mv=1.1531 | startup_factor, met on the schematic: 6.34198 (at least 3) at ff_1v08_cold |
| ff_1v08_cold | vco_core | `bands` | f_min_ghz=2.2244, f_max_ghz=2.798, overlap_mhz=48.531, amp_min_mv=1013, tail_vds_min_mv=32.907 | band_low, met on the schematic: 2.22438 GHz (at most 2.35) at ff_1v08_cold<br>band_high, met on the schematic: 2.79802 GHz (at least 2.65) at ff_1v08_cold<br>band_overlap, met on the schematic: 48.5313 MHz (at least 0) at ff_1v08_cold<br>amplitude, met on the schematic: 1012.95 mV (at least 500) at ff_1v08_cold |
| ff_1v08_cold | cml_buffer | `buffer` | vpk_mv=315.36 | buffer_swing, met on the schematic: 315.361 mV (at least 300) at ff_1v08_cold |
| ff_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.26e-05), out_mv=190.87..207.1(sigma 4.84) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ff_1v08_cold sample 1; 10 values from 2 to 2 |
| ff_1v08_hot | vco_core | `factor` | startup_factor=3.5152, kick_mv=1.0522 | startup_factor, met on the schematic: 3.5152 (at least 3) at ff_1v08_hot |
| ff_1v08_hot | vco_core | `bands` | f_min_ghz=2.25, f_max_ghz=2.8274, overlap_mhz=44.191, amp_min_mv=864.49, tail_vds_min_mv=104.62 | band_low, met on the schematic: 2.25005 GHz (at most 2.35) at ff_1v08_hot<br>band_high, met on the schematic: 2.82742 GHz (at least 2.65) at ff_1v08_hot<br>band_overlap, met on the schematic: 44.1911 MHz (at least 0) at ff_1v08_hot<br>amplitude, met on the schematic: 864.493 mV (at least 500) at ff_1v08_hot |
| ff_1v08_hot | cml_buffer | `buffer` | vpk_mv=419.06 | buffer_swing, met on the schematic: 419.062 mV (at least 300) at ff_1v08_hot |
| ff_1v08_hot | cml_latch | `divider` | div_ratio=2, out_mv=307.99..323.98(sigma 4.49) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ff_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_1v32_hot | vco_core | `factor` | startup_factor=3.6878, kick_mv=1.0652 | startup_factor, met on the schematic: 3.68784 (at least 3) at ff_1v32_hot |
| ff_1v32_hot | vco_core | `bands` | f_min_ghz=2.2604, f_max_ghz=2.7961, overlap_mhz=37.288, amp_min_mv=997.1, tail_vds_min_mv=142.45 | band_low, met on the schematic: 2.26038 GHz (at most 2.35) at ff_1v32_hot<br>band_high, met on the schematic: 2.7961 GHz (at least 2.65) at ff_1v32_hot<br>band_overlap, met on the schematic: 37.2885 MHz (at least 0) at ff_1v32_hot<br>amplitude, met on the schematic: 997.096 mV (at least 500) at ff_1v32_hot |
| ff_1v32_hot | cml_buffer | `buffer` | vpk_mv=428.31 | buffer_swing, met on the schematic: 428.31 mV (at least 300) at ff_1v32_hot |
| ff_1v32_hot | cml_latch | `divider` | div_ratio=1.9999..2(sigma 4.01e-05), out_mv=333.03..350.86(sigma 4.89) | divider_mismatch, met on the schematic: 1.99995 (at least 1.99, at most 2.01) at ff_1v32_hot sample 1; 10 values from 1.9999 to 2 |
| ss_bcs_1v08_cold | vco_core | `factor` | startup_factor=6.2776, kick_mv=1.1702 | startup_factor, met on the schematic: 6.27763 (at least 3) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.275, f_max_ghz=2.8786, overlap_mhz=35.204, amp_min_mv=1026, tail_vds_min_mv=22.012 | band_low, met on the schematic: 2.27503 GHz (at most 2.35) at ss_bcs_1v08_cold<br>band_high, met on the schematic: 2.87859 GHz (at least 2.65) at ss_bcs_1v08_cold<br>band_overlap, met on the schematic: 35.2036 MHz (at least 0) at ss_bcs_1v08_cold<br>amplitude, met on the schematic: 1025.95 mV (at least 500) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=341.27 | buffer_swing, met on the schematic: 341.274 mV (at least 300) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.48e-05), out_mv=191.43..203.47(sigma 3.85) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_bcs_1v08_cold sample 2; 10 values from 2 to 2 |
| ss_bcs_1v08_hot | vco_core | `factor` | startup_factor=3.4755, kick_mv=1.0754 | startup_factor, met on the schematic: 3.47552 (at least 3) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2918, f_max_ghz=2.9041, overlap_mhz=33.448, amp_min_mv=879.45, tail_vds_min_mv=82.777 | band_low, met on the schematic: 2.29176 GHz (at most 2.35) at ss_bcs_1v08_hot<br>band_high, met on the schematic: 2.9041 GHz (at least 2.65) at ss_bcs_1v08_hot<br>band_overlap, met on the schematic: 33.4477 MHz (at least 0) at ss_bcs_1v08_hot<br>amplitude, met on the schematic: 879.452 mV (at least 500) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=433.39 | buffer_swing, met on the schematic: 433.389 mV (at least 300) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.85e-05), out_mv=302.97..317.51(sigma 4.15) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ss_bcs_1v08_hot sample 3; 10 values from 2 to 2 |
| ss_bcs_1v32_cold | vco_core | `factor` | startup_factor=6.8084, kick_mv=1.1802 | startup_factor, met on the schematic: 6.80838 (at least 3) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.2609, f_max_ghz=2.8242, overlap_mhz=28.869, amp_min_mv=1247.7, tail_vds_min_mv=25.224 | band_low, met on the schematic: 2.26094 GHz (at most 2.35) at ss_bcs_1v32_cold<br>band_high, met on the schematic: 2.82421 GHz (at least 2.65) at ss_bcs_1v32_cold<br>band_overlap, met on the schematic: 28.869 MHz (at least 0) at ss_bcs_1v32_cold<br>amplitude, met on the schematic: 1247.7 mV (at least 500) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=353.27 | buffer_swing, met on the schematic: 353.271 mV (at least 300) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 6.32e-06), out_mv=211.79..231.9(sigma 5.39) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ss_bcs_1v32_cold sample 5; 10 values from 2 to 2 |
| ss_bcs_1v32_hot | vco_core | `factor` | startup_factor=3.7044, kick_mv=1.0888 | startup_factor, met on the schematic: 3.70437 (at least 3) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.2992, f_max_ghz=2.8668, overlap_mhz=24.752, amp_min_mv=1050.9, tail_vds_min_mv=111.1 | band_low, met on the schematic: 2.29921 GHz (at most 2.35) at ss_bcs_1v32_hot<br>band_high, met on the schematic: 2.86677 GHz (at least 2.65) at ss_bcs_1v32_hot<br>band_overlap, met on the schematic: 24.7524 MHz (at least 0) at ss_bcs_1v32_hot<br>amplitude, met on the schematic: 1050.87 mV (at least 500) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=447.41 | buffer_swing, met on the schematic: 447.407 mV (at least 300) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 5.27e-06), out_mv=329.85..347.48(sigma 4.74) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ss_bcs_1v32_hot sample 1; 10 values from 2 to 2 |
| ff_wcs_1v08_cold | vco_core | `factor` | startup_factor=5.7885, kick_mv=1.0435 | startup_factor, met on the schematic: 5.78855 (at least 3) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.1207, f_max_ghz=2.7541, overlap_mhz=38.553, amp_min_mv=971.74, tail_vds_min_mv=45.636 | band_low, met on the schematic: 2.1207 GHz (at most 2.35) at ff_wcs_1v08_cold<br>band_high, met on the schematic: 2.75411 GHz (at least 2.65) at ff_wcs_1v08_cold<br>band_overlap, met on the schematic: 38.5533 MHz (at least 0) at ff_wcs_1v08_cold<br>amplitude, met on the schematic: 971.741 mV (at least 500) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=385.76 | buffer_swing, met on the schematic: 385.765 mV (at least 300) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 7.38e-06), out_mv=277.92..297.53(sigma 5.41) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ff_wcs_1v08_cold sample 5; 10 values from 2 to 2 |
| ff_wcs_1v08_hot | vco_core | `factor` | startup_factor=3.225, kick_mv=0.95793 | startup_factor, met on the schematic: 3.22502 (at least 3) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.1436, f_max_ghz=2.7819, overlap_mhz=32.772, amp_min_mv=803.94, tail_vds_min_mv=126.41 | band_low, met on the schematic: 2.1436 GHz (at most 2.35) at ff_wcs_1v08_hot<br>band_high, met on the schematic: 2.78193 GHz (at least 2.65) at ff_wcs_1v08_hot<br>band_overlap, met on the schematic: 32.7715 MHz (at least 0) at ff_wcs_1v08_hot<br>amplitude, met on the schematic: 803.936 mV (at least 500) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=519.33 | buffer_swing, met on the schematic: 519.332 mV (at least 300) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 6.67e-06), out_mv=394.77..411.36(sigma 4.72) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ff_wcs_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_wcs_1v32_cold | vco_core | `factor` | startup_factor=6.1583, kick_mv=1.0525 | startup_factor, met on the schematic: 6.15833 (at least 3) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1167, f_max_ghz=2.6974, overlap_mhz=27.068, amp_min_mv=1149.7, tail_vds_min_mv=46.523 | band_low, met on the schematic: 2.11666 GHz (at most 2.35) at ff_wcs_1v32_cold<br>band_high, met on the schematic: 2.69738 GHz (at least 2.65) at ff_wcs_1v32_cold<br>band_overlap, met on the schematic: 27.0682 MHz (at least 0) at ff_wcs_1v32_cold<br>amplitude, met on the schematic: 1149.66 mV (at least 500) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=396.7 | buffer_swing, met on the schematic: 396.703 mV (at least 300) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 2.88e-05), out_mv=302.27..324.35(sigma 5.95) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at ff_wcs_1v32_cold sample 3; 10 values from 2 to 2 |
| ff_wcs_1v32_hot | vco_core | `factor` | startup_factor=3.444, kick_mv=0.97202 | startup_factor, met on the schematic: 3.44398 (at least 3) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.1553, f_max_ghz=2.7405, overlap_mhz=20.184, amp_min_mv=934.88, tail_vds_min_mv=157.72 | band_low, met on the schematic: 2.15527 GHz (at most 2.35) at ff_wcs_1v32_hot<br>band_high, met on the schematic: 2.74049 GHz (at least 2.65) at ff_wcs_1v32_hot<br>band_overlap, met on the schematic: 20.1845 MHz (at least 0) at ff_wcs_1v32_hot<br>amplitude, met on the schematic: 934.885 mV (at least 500) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=540.21 | buffer_swing, met on the schematic: 540.206 mV (at least 300) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.45e-05), out_mv=428.46..447.2(sigma 5.26) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ff_wcs_1v32_hot sample 9; 10 values from 2 to 2 |
| sf_1v08_hot | vco_core | `factor` | startup_factor=3.3773, kick_mv=1.0019 | startup_factor, met on the schematic: 3.37731 (at least 3) at sf_1v08_hot |
| sf_1v08_hot | vco_core | `bands` | f_min_ghz=2.2036, f_max_ghz=2.8203, overlap_mhz=38.428, amp_min_mv=849.76, tail_vds_min_mv=101.51 | band_low, met on the schematic: 2.2036 GHz (at most 2.35) at sf_1v08_hot<br>band_high, met on the schematic: 2.82035 GHz (at least 2.65) at sf_1v08_hot<br>band_overlap, met on the schematic: 38.4283 MHz (at least 0) at sf_1v08_hot<br>amplitude, met on the schematic: 849.76 mV (at least 500) at sf_1v08_hot |
| sf_1v08_hot | cml_buffer | `buffer` | vpk_mv=472.72 | buffer_swing, met on the schematic: 472.719 mV (at least 300) at sf_1v08_hot |
| sf_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 3.16e-06), out_mv=352.46..368.19(sigma 4.45) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at sf_1v08_hot sample 1; 10 values from 2 to 2 |
| sf_1v32_cold | vco_core | `factor` | startup_factor=6.4537, kick_mv=1.1112 | startup_factor, met on the schematic: 6.4537 (at least 3) at sf_1v32_cold |
| sf_1v32_cold | vco_core | `bands` | f_min_ghz=2.1747, f_max_ghz=2.7414, overlap_mhz=32.342, amp_min_mv=1192.6, tail_vds_min_mv=37.924 | band_low, met on the schematic: 2.17466 GHz (at most 2.35) at sf_1v32_cold<br>band_high, met on the schematic: 2.74141 GHz (at least 2.65) at sf_1v32_cold<br>band_overlap, met on the schematic: 32.3421 MHz (at least 0) at sf_1v32_cold<br>amplitude, met on the schematic: 1192.6 mV (at least 500) at sf_1v32_cold |
| sf_1v32_cold | cml_buffer | `buffer` | vpk_mv=366.02 | buffer_swing, met on the schematic: 366.025 mV (at least 300) at sf_1v32_cold |
| sf_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.06e-05), out_mv=256.97..278.17(sigma 5.58) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at sf_1v32_cold sample 8; 10 values from 2 to 2 |
| fs_1v08_hot | vco_core | `factor` | startup_factor=3.2821, kick_mv=1.0152 | startup_factor, met on the schematic: 3.28208 (at least 3) at fs_1v08_hot |
| fs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2256, f_max_ghz=2.8661, overlap_mhz=27.37, amp_min_mv=836.18, tail_vds_min_mv=106.92 | band_low, met on the schematic: 2.22555 GHz (at most 2.35) at fs_1v08_hot<br>band_high, met on the schematic: 2.8661 GHz (at least 2.65) at fs_1v08_hot<br>band_overlap, met on the schematic: 27.3703 MHz (at least 0) at fs_1v08_hot<br>amplitude, met on the schematic: 836.18 mV (at least 500) at fs_1v08_hot |
| fs_1v08_hot | cml_buffer | `buffer` | vpk_mv=473.98 | buffer_swing, met on the schematic: 473.977 mV (at least 300) at fs_1v08_hot |
| fs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.06e-05), out_mv=352.63..368.94(sigma 4.56) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at fs_1v08_hot sample 7; 10 values from 2 to 2 |
| fs_1v32_cold | vco_core | `factor` | startup_factor=6.4021, kick_mv=1.1147 | startup_factor, met on the schematic: 6.40213 (at least 3) at fs_1v32_cold |
| fs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1962, f_max_ghz=2.7809, overlap_mhz=22.836, amp_min_mv=1208.8, tail_vds_min_mv=35.739 | band_low, met on the schematic: 2.19617 GHz (at most 2.35) at fs_1v32_cold<br>band_high, met on the schematic: 2.78088 GHz (at least 2.65) at fs_1v32_cold<br>band_overlap, met on the schematic: 22.8356 MHz (at least 0) at fs_1v32_cold<br>amplitude, met on the schematic: 1208.78 mV (at least 500) at fs_1v32_cold |
| fs_1v32_cold | cml_buffer | `buffer` | vpk_mv=372.63 | buffer_swing, met on the schematic: 372.632 mV (at least 300) at fs_1v32_cold |
| fs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.16e-06), out_mv=257.72..279.7(sigma 5.78) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at fs_1v32_cold sample 1; 10 values from 2 to 2 |
| ff_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2026; max_terminal_v=1.4105 | gate_stress, met on the schematic: 1.41054 V (at most 1.65) at ff_1v08_hot vdd=1.32; 2 values from 1.2026 to 1.4105 |
| ss_bcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.3718; max_terminal_v=1.5178 | gate_stress, met on the schematic: 1.51783 V (at most 1.65) at ss_bcs_1v08_cold vdd=1.32; 2 values from 1.3718 to 1.5178 |
| ss_bcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3009; max_terminal_v=1.4329 | gate_stress, met on the schematic: 1.43288 V (at most 1.65) at ss_bcs_1v08_hot vdd=1.32; 2 values from 1.3009 to 1.4329 |
| ff_wcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.3205; max_terminal_v=1.4701 | gate_stress, met on the schematic: 1.47006 V (at most 1.65) at ff_wcs_1v08_cold vdd=1.32; 2 values from 1.3205 to 1.4701 |
| ff_wcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2485; max_terminal_v=1.4258 | gate_stress, met on the schematic: 1.42582 V (at most 1.65) at ff_wcs_1v08_hot vdd=1.32; 2 values from 1.2485 to 1.4258 |
| sf_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2986; max_terminal_v=1.4219 | gate_stress, met on the schematic: 1.42189 V (at most 1.65) at sf_1v08_hot vdd=1.32; 2 values from 1.2986 to 1.4219 |
| sf_1v32_cold | thin oxide | `stress` | max_terminal_v=1.3675; max_terminal_v=1.5085 | gate_stress, met on the schematic: 1.50853 V (at most 1.65) at sf_1v32_cold vdd=1.32; 2 values from 1.3675 to 1.5085 |
| fs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.2511; max_terminal_v=1.4142 | gate_stress, met on the schematic: 1.41424 V (at most 1.65) at fs_1v08_hot vdd=1.32; 2 values from 1.2511 to 1.4142 |
| fs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.3254; max_terminal_v=1.47 | gate_stress, met on the schematic: 1.47002 V (at most 1.65) at fs_1v32_cold vdd=1.32; 2 values from 1.3254 to 1.47 |

77 runs at 17 corners; 0 missed a row or failed.

## Band edges

The lowest band edge keeps 50.8 MHz below band_low's limit at its worst (ss_bcs_1v32_hot), the highest 47.4 MHz above band_high's (ff_wcs_1v32_cold); the aim is 30 MHz at every crossing: met.
