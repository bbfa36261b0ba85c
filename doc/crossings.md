# Crossings

Written by `runs/record.py crossings` (`make crossings`) on 2026-12-25, from `signoff sim runs/crossings.toml` runs of each block's shortest bench on the schematic netlists, one sample each. The verdicts are signoff's own lines. A row limited to other corners (amplitude, buffer_swing, supply_current, main_typical) is not judged here, and its figure stands without a verdict.

| Corner | Block | Bench | Figures | Rows |
|---|---|---|---|---|
| ss_1v32_cold | vco_core | `factor` | startup_factor=6.7579 | startup_factor, met on the schematic: 6.75787 (at least 3) at ss_1v32_cold |
| ss_1v32_cold | vco_core | `bands` | f_min_ghz=2.1993, f_max_ghz=2.8069, overlap_mhz=39.672, amp_min_mv=1226.8, tail_vds_min_mv=26.572 | band_low, met on the schematic: 2.19935 GHz (at most 2.35) at ss_1v32_cold<br>band_high, met on the schematic: 2.80687 GHz (at least 2.65) at ss_1v32_cold<br>band_overlap, met on the schematic: 39.6722 MHz (at least 0) at ss_1v32_cold<br>amplitude, met on the schematic: 1226.84 mV (at least 500) at ss_1v32_cold |
| ss_1v32_cold | cml_buffer | `buffer` | vpk_mv=420.93 | buffer_swing, met on the schematic: 420.927 mV (at least 300) at ss_1v32_cold |
| ss_1v32_cold | cml_latch | `divider` | 1 of 10 runs failed: ngspice: exit code -15; see build/record/divider-ss_1v32_cold/spec/divider/ss_1v32_cold_sample_3/run.log | run failed (exit 1): Not a sign-off. Schematic of sg13g2_inv_1, vco_bias, cml_buffer, cml_latch; runs in build/record/divider-ss_1v32_cold/spec |
| ss_1v32_cold | thin oxide | `stress` | max_terminal_v=1.5102; max_terminal_v=1.5871 | gate_stress, met on the schematic: 1.58708 V (at most 1.65) at ss_1v32_cold vdd=1.32; 2 values from 1.5102 to 1.5871 |
| ss_1v32_hot | vco_core | `factor` | startup_factor=3.7297 | startup_factor, met on the schematic: 3.72973 (at least 3) at ss_1v32_hot |
| ss_1v32_hot | vco_core | `bands` | f_min_ghz=2.235, f_max_ghz=2.8502, overlap_mhz=36.84, amp_min_mv=1004.8, tail_vds_min_mv=123.14 | band_low, met on the schematic: 2.23497 GHz (at most 2.35) at ss_1v32_hot<br>band_high, met on the schematic: 2.8502 GHz (at least 2.65) at ss_1v32_hot<br>band_overlap, met on the schematic: 36.8404 MHz (at least 0) at ss_1v32_hot<br>amplitude, met on the schematic: 1004.76 mV (at least 500) at ss_1v32_hot |
| ss_1v32_hot | cml_buffer | `buffer` | vpk_mv=526.09 | buffer_swing, met on the schematic: 526.091 mV (at least 300) at ss_1v32_hot |
| ss_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 5.16e-06) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at ss_1v32_hot sample 1; 10 values from 2 to 2 |
| ss_1v32_hot | thin oxide | `stress` | max_terminal_v=1.448; max_terminal_v=1.5066 | gate_stress, met on the schematic: 1.50655 V (at most 1.65) at ss_1v32_hot vdd=1.32; 2 values from 1.448 to 1.5066 |
| ff_1v08_cold | vco_core | `factor` | startup_factor=6.8495 | startup_factor, met on the schematic: 6.84951 (at least 3) at ff_1v08_cold |
| ff_1v08_cold | vco_core | `bands` | f_min_ghz=2.2743, f_max_ghz=2.822, overlap_mhz=57.342, amp_min_mv=1039.9, tail_vds_min_mv=18.681 | band_low, met on the schematic: 2.27433 GHz (at most 2.35) at ff_1v08_cold<br>band_high, met on the schematic: 2.82203 GHz (at least 2.65) at ff_1v08_cold<br>band_overlap, met on the schematic: 57.3417 MHz (at least 0) at ff_1v08_cold<br>amplitude, met on the schematic: 1039.86 mV (at least 500) at ff_1v08_cold |
| ff_1v08_cold | cml_buffer | `buffer` | vpk_mv=327.04 | buffer_swing, met on the schematic: 327.041 mV (at least 300) at ff_1v08_cold |
| ff_1v08_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.23e-05) | divider_mismatch, met on the schematic: 2.00005 (at least 1.99, at most 2.01) at ff_1v08_cold sample 2; 10 values from 2 to 2 |
| ff_1v08_cold | thin oxide | `stress` | max_terminal_v=1.4543; max_terminal_v=1.5219 | gate_stress, met on the schematic: 1.52195 V (at most 1.65) at ff_1v08_cold vdd=1.32; 2 values from 1.4543 to 1.5219 |
| ff_1v08_hot | vco_core | `factor` | startup_factor=3.8609 | startup_factor, met on the schematic: 3.86095 (at least 3) at ff_1v08_hot |
| ff_1v08_hot | vco_core | `bands` | f_min_ghz=2.3015, f_max_ghz=2.847, overlap_mhz=50.822, amp_min_mv=893.73, tail_vds_min_mv=92.299 | band_low, met on the schematic: 2.30148 GHz (at most 2.35) at ff_1v08_hot<br>band_high, met on the schematic: 2.84702 GHz (at least 2.65) at ff_1v08_hot<br>band_overlap, met on the schematic: 50.8217 MHz (at least 0) at ff_1v08_hot<br>amplitude, met on the schematic: 893.734 mV (at least 500) at ff_1v08_hot |
| ff_1v08_hot | cml_buffer | `buffer` | vpk_mv=412.68 | buffer_swing, met on the schematic: 412.684 mV (at least 300) at ff_1v08_hot |
| ff_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 8.76e-06) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ff_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3902; max_terminal_v=1.4421 | gate_stress, met on the schematic: 1.44213 V (at most 1.65) at ff_1v08_hot vdd=1.32; 2 values from 1.3902 to 1.4421 |
| ff_1v32_hot | vco_core | `factor` | startup_factor=3.9899 | startup_factor, met on the schematic: 3.98992 (at least 3) at ff_1v32_hot |
| ff_1v32_hot | vco_core | `bands` | f_min_ghz=2.3128, f_max_ghz=2.8223, overlap_mhz=47.236, amp_min_mv=1008.6, tail_vds_min_mv=151.43 | band_low, met on the schematic: 2.31278 GHz (at most 2.35) at ff_1v32_hot<br>band_high, met on the schematic: 2.82234 GHz (at least 2.65) at ff_1v32_hot<br>band_overlap, met on the schematic: 47.2356 MHz (at least 0) at ff_1v32_hot<br>amplitude, met on the schematic: 1008.63 mV (at least 500) at ff_1v32_hot |
| ff_1v32_hot | cml_buffer | `buffer` | vpk_mv=425.41 | buffer_swing, met on the schematic: 425.414 mV (at least 300) at ff_1v32_hot |
| ff_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 4.22e-06) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ff_1v32_hot sample 4; 10 values from 2 to 2 |
| ff_1v32_hot | thin oxide | `stress` | max_terminal_v=1.3902; max_terminal_v=1.4421 | gate_stress, met on the schematic: 1.44213 V (at most 1.65) at ff_1v32_hot vdd=1.32; 2 values from 1.3902 to 1.4421 |
| ss_bcs_1v08_cold | vco_core | `factor` | startup_factor=6.7441 | startup_factor, met on the schematic: 6.7441 (at least 3) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.3283, f_max_ghz=2.9302, overlap_mhz=62.64, amp_min_mv=1057.2, tail_vds_min_mv=7.8369 | band_low, met on the schematic: 2.32833 GHz (at most 2.35) at ss_bcs_1v08_cold<br>band_high, met on the schematic: 2.9302 GHz (at least 2.65) at ss_bcs_1v08_cold<br>band_overlap, met on the schematic: 62.6402 MHz (at least 0) at ss_bcs_1v08_cold<br>amplitude, met on the schematic: 1057.25 mV (at least 500) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=352.86 | buffer_swing, met on the schematic: 352.856 mV (at least 300) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_latch | `divider` | div_ratio=1.9999..1.9999(sigma 1.1e-05) | divider_mismatch, met on the schematic: 1.99991 (at least 1.99, at most 2.01) at ss_bcs_1v08_cold sample 9; 10 values from 1.9999 to 1.9999 |
| ss_bcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.4525; max_terminal_v=1.5335 | gate_stress, met on the schematic: 1.53351 V (at most 1.65) at ss_bcs_1v08_cold vdd=1.32; 2 values from 1.4525 to 1.5335 |
| ss_bcs_1v08_hot | vco_core | `factor` | startup_factor=3.8101 | startup_factor, met on the schematic: 3.81011 (at least 3) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.3461, f_max_ghz=2.9524, overlap_mhz=59.042, amp_min_mv=915.71, tail_vds_min_mv=66.416 | band_low, met on the schematic: 2.34607 GHz (at most 2.35) at ss_bcs_1v08_hot<br>band_high, met on the schematic: 2.95238 GHz (at least 2.65) at ss_bcs_1v08_hot<br>band_overlap, met on the schematic: 59.0421 MHz (at least 0) at ss_bcs_1v08_hot<br>amplitude, met on the schematic: 915.706 mV (at least 500) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=429.54 | buffer_swing, met on the schematic: 429.537 mV (at least 300) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_latch | `divider` | div_ratio=1.9999..2(sigma 7.07e-06) | divider_mismatch, met on the schematic: 1.99994 (at least 1.99, at most 2.01) at ss_bcs_1v08_hot sample 2; 10 values from 1.9999 to 2 |
| ss_bcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3987; max_terminal_v=1.4568 | gate_stress, met on the schematic: 1.45683 V (at most 1.65) at ss_bcs_1v08_hot vdd=1.32; 2 values from 1.3987 to 1.4568 |
| ss_bcs_1v32_cold | vco_core | `factor` | startup_factor=7.2794 | startup_factor, met on the schematic: 7.2794 (at least 3) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.3139, f_max_ghz=2.8714, overlap_mhz=51.135, amp_min_mv=1266.1, tail_vds_min_mv=20.927 | band_low, met on the schematic: 2.31388 GHz (at most 2.35) at ss_bcs_1v32_cold<br>band_high, met on the schematic: 2.87135 GHz (at least 2.65) at ss_bcs_1v32_cold<br>band_overlap, met on the schematic: 51.1346 MHz (at least 0) at ss_bcs_1v32_cold<br>amplitude, met on the schematic: 1266.11 mV (at least 500) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=369.3 | buffer_swing, met on the schematic: 369.299 mV (at least 300) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.16e-06) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at ss_bcs_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_bcs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.4525; max_terminal_v=1.5335 | gate_stress, met on the schematic: 1.53351 V (at most 1.65) at ss_bcs_1v32_cold vdd=1.32; 2 values from 1.4525 to 1.5335 |
| ss_bcs_1v32_hot | vco_core | `factor` | startup_factor=4.042 | startup_factor, met on the schematic: 4.04203 (at least 3) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.3524, f_max_ghz=2.9139, overlap_mhz=50.606, amp_min_mv=1072.1, tail_vds_min_mv=107.45 | run failed (exit 1): Not a sign-off. Schematic of sg13g2_inv_1, vco_bias, cml_buffer, cml_latch; runs in build/record/bands-ss_bcs_1v32_hot/spec |
| ss_bcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=451.03 | buffer_swing, met on the schematic: 451.027 mV (at least 300) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 6.32e-06) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ss_bcs_1v32_hot sample 1; 10 values from 2 to 2 |
| ss_bcs_1v32_hot | thin oxide | `stress` | max_terminal_v=1.3987; max_terminal_v=1.4568 | gate_stress, met on the schematic: 1.45683 V (at most 1.65) at ss_bcs_1v32_hot vdd=1.32; 2 values from 1.3987 to 1.4568 |
| ff_wcs_1v08_cold | vco_core | `factor` | startup_factor=6.3062 | startup_factor, met on the schematic: 6.30624 (at least 3) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.1633, f_max_ghz=2.7681, overlap_mhz=50.36, amp_min_mv=1006.6, tail_vds_min_mv=32.035 | band_low, met on the schematic: 2.16327 GHz (at most 2.35) at ff_wcs_1v08_cold<br>band_high, met on the schematic: 2.76808 GHz (at least 2.65) at ff_wcs_1v08_cold<br>band_overlap, met on the schematic: 50.3604 MHz (at least 0) at ff_wcs_1v08_cold<br>amplitude, met on the schematic: 1006.57 mV (at least 500) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=378.9 | buffer_swing, met on the schematic: 378.897 mV (at least 300) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_latch | `divider` | 1 of 10 runs failed: ngspice: exit code -15; see build/record/divider-ff_wcs_1v08_cold/spec/divider/ff_wcs_1v08_cold_sample_6/run.log | run failed (exit 1): Not a sign-off. Schematic of sg13g2_inv_1, vco_bias, cml_buffer, cml_latch; runs in build/record/divider-ff_wcs_1v08_cold/spec |
| ff_wcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.5062; max_terminal_v=1.5681 | gate_stress, met on the schematic: 1.56808 V (at most 1.65) at ff_wcs_1v08_cold vdd=1.32; 2 values from 1.5062 to 1.5681 |
| ff_wcs_1v08_hot | vco_core | `factor` | startup_factor=3.5458 | startup_factor, met on the schematic: 3.54576 (at least 3) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.1879, f_max_ghz=2.7945, overlap_mhz=44.336, amp_min_mv=836.81, tail_vds_min_mv=114.23 | band_low, met on the schematic: 2.18794 GHz (at most 2.35) at ff_wcs_1v08_hot<br>band_high, met on the schematic: 2.79447 GHz (at least 2.65) at ff_wcs_1v08_hot<br>band_overlap, met on the schematic: 44.3363 MHz (at least 0) at ff_wcs_1v08_hot<br>amplitude, met on the schematic: 836.811 mV (at least 500) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=503.25 | buffer_swing, met on the schematic: 503.255 mV (at least 300) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 3.16e-06) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at ff_wcs_1v08_hot sample 2; 10 values from 2 to 2 |
| ff_wcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.4339; max_terminal_v=1.4813 | gate_stress, met on the schematic: 1.48129 V (at most 1.65) at ff_wcs_1v08_hot vdd=1.32; 2 values from 1.4339 to 1.4813 |
| ff_wcs_1v32_cold | vco_core | `factor` | startup_factor=6.6092 | startup_factor, met on the schematic: 6.60916 (at least 3) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1553, f_max_ghz=2.7083, overlap_mhz=42.907, amp_min_mv=1178, tail_vds_min_mv=44.229 | band_low, met on the schematic: 2.15534 GHz (at most 2.35) at ff_wcs_1v32_cold<br>band_high, met on the schematic: 2.70828 GHz (at least 2.65) at ff_wcs_1v32_cold<br>band_overlap, met on the schematic: 42.9068 MHz (at least 0) at ff_wcs_1v32_cold<br>amplitude, met on the schematic: 1177.96 mV (at least 500) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=395.19 | buffer_swing, met on the schematic: 395.187 mV (at least 300) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.16e-06) | divider_mismatch, met on the schematic: 2.00004 (at least 1.99, at most 2.01) at ff_wcs_1v32_cold sample 2; 10 values from 2 to 2 |
| ff_wcs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.5062; max_terminal_v=1.5681 | gate_stress, met on the schematic: 1.56808 V (at most 1.65) at ff_wcs_1v32_cold vdd=1.32; 2 values from 1.5062 to 1.5681 |
| ff_wcs_1v32_hot | vco_core | `factor` | startup_factor=3.6932 | startup_factor, met on the schematic: 3.69317 (at least 3) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.1984, f_max_ghz=2.7622, overlap_mhz=39.011, amp_min_mv=946.4, tail_vds_min_mv=172.12 | band_low, met on the schematic: 2.19843 GHz (at most 2.35) at ff_wcs_1v32_hot<br>band_high, met on the schematic: 2.76216 GHz (at least 2.65) at ff_wcs_1v32_hot<br>band_overlap, met on the schematic: 39.0113 MHz (at least 0) at ff_wcs_1v32_hot<br>amplitude, met on the schematic: 946.396 mV (at least 500) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=523.34 | buffer_swing, met on the schematic: 523.34 mV (at least 300) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2.0001(sigma 1.1e-05) | divider_mismatch, met on the schematic: 2.00007 (at least 1.99, at most 2.01) at ff_wcs_1v32_hot sample 1; 10 values from 2 to 2.0001 |
| ff_wcs_1v32_hot | thin oxide | `stress` | max_terminal_v=1.4339; max_terminal_v=1.4813 | gate_stress, met on the schematic: 1.48129 V (at most 1.65) at ff_wcs_1v32_hot vdd=1.32; 2 values from 1.4339 to 1.4813 |
| sf_1v08_hot | vco_core | `factor` | startup_factor=3.7009 | startup_factor, met on the schematic: 3.70093 (at least 3) at sf_1v08_hot |
| sf_1v08_hot | vco_core | `bands` | f_min_ghz=2.2542, f_max_ghz=2.8449, overlap_mhz=47.113, amp_min_mv=879.85, tail_vds_min_mv=89.789 | band_low, met on the schematic: 2.25417 GHz (at most 2.35) at sf_1v08_hot<br>band_high, met on the schematic: 2.84493 GHz (at least 2.65) at sf_1v08_hot<br>band_overlap, met on the schematic: 47.1133 MHz (at least 0) at sf_1v08_hot<br>amplitude, met on the schematic: 879.849 mV (at least 500) at sf_1v08_hot |
| sf_1v08_hot | cml_buffer | `buffer` | vpk_mv=458.96 | buffer_swing, met on the schematic: 458.963 mV (at least 300) at sf_1v08_hot |
| sf_1v08_hot | cml_latch | `divider` | div_ratio=2 | run failed (exit 1): Not a sign-off. Schematic of sg13g2_inv_1, vco_bias, cml_buffer, cml_latch; runs in build/record/divider-sf_1v08_hot/spec |
| sf_1v08_hot | thin oxide | `stress` | max_terminal_v=1.4175; max_terminal_v=1.4638 | gate_stress, met on the schematic: 1.46382 V (at most 1.65) at sf_1v08_hot vdd=1.32; 2 values from 1.4175 to 1.4638 |
| sf_1v32_cold | vco_core | `factor` | startup_factor=6.921 | startup_factor, met on the schematic: 6.92098 (at least 3) at sf_1v32_cold |
| sf_1v32_cold | vco_core | `bands` | f_min_ghz=2.2207, f_max_ghz=2.7653, overlap_mhz=45.66, amp_min_mv=1214.8, tail_vds_min_mv=36.383 | band_low, met on the schematic: 2.22068 GHz (at most 2.35) at sf_1v32_cold<br>band_high, met on the schematic: 2.76532 GHz (at least 2.65) at sf_1v32_cold<br>band_overlap, met on the schematic: 45.6604 MHz (at least 0) at sf_1v32_cold<br>amplitude, met on the schematic: 1214.76 mV (at least 500) at sf_1v32_cold |
| sf_1v32_cold | cml_buffer | `buffer` | vpk_mv=377.28 | buffer_swing, met on the schematic: 377.283 mV (at least 300) at sf_1v32_cold |
| sf_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 1.26e-05) | divider_mismatch, met on the schematic: 2.00005 (at least 1.99, at most 2.01) at sf_1v32_cold sample 1; 10 values from 2 to 2 |
| sf_1v32_cold | thin oxide | `stress` | max_terminal_v=1.4839; max_terminal_v=1.5475 | gate_stress, met on the schematic: 1.54747 V (at most 1.65) at sf_1v32_cold vdd=1.32; 2 values from 1.4839 to 1.5475 |
| fs_1v08_hot | vco_core | `factor` | startup_factor=3.6045 | startup_factor, met on the schematic: 3.6045 (at least 3) at fs_1v08_hot |
| fs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2736, f_max_ghz=2.9019, overlap_mhz=49.782, amp_min_mv=876.94, tail_vds_min_mv=88.207 | band_low, met on the schematic: 2.27358 GHz (at most 2.35) at fs_1v08_hot<br>band_high, met on the schematic: 2.90191 GHz (at least 2.65) at fs_1v08_hot<br>band_overlap, met on the schematic: 49.7817 MHz (at least 0) at fs_1v08_hot<br>amplitude, met on the schematic: 876.942 mV (at least 500) at fs_1v08_hot |
| fs_1v08_hot | cml_buffer | `buffer` | vpk_mv=460.02 | buffer_swing, met on the schematic: 460.018 mV (at least 300) at fs_1v08_hot |
| fs_1v08_hot | cml_latch | `divider` | div_ratio=1.9999..1.9999(sigma 6.75e-06) | divider_mismatch, met on the schematic: 1.99992 (at least 1.99, at most 2.01) at fs_1v08_hot sample 2; 10 values from 1.9999 to 1.9999 |
| fs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.4167; max_terminal_v=1.4718 | gate_stress, met on the schematic: 1.47179 V (at most 1.65) at fs_1v08_hot vdd=1.32; 2 values from 1.4167 to 1.4718 |
| fs_1v32_cold | vco_core | `factor` | startup_factor=6.8621 | startup_factor, met on the schematic: 6.86211 (at least 3) at fs_1v32_cold |
| fs_1v32_cold | vco_core | `bands` | f_min_ghz=2.2411, f_max_ghz=2.8136, overlap_mhz=45.157, amp_min_mv=1235.9, tail_vds_min_mv=28.93 | band_low, met on the schematic: 2.24108 GHz (at most 2.35) at fs_1v32_cold<br>band_high, met on the schematic: 2.81355 GHz (at least 2.65) at fs_1v32_cold<br>band_overlap, met on the schematic: 45.1574 MHz (at least 0) at fs_1v32_cold<br>amplitude, met on the schematic: 1235.92 mV (at least 500) at fs_1v32_cold |
| fs_1v32_cold | cml_buffer | `buffer` | vpk_mv=384.04 | buffer_swing, met on the schematic: 384.035 mV (at least 300) at fs_1v32_cold |
| fs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 5.68e-06) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at fs_1v32_cold sample 3; 10 values from 2 to 2 |
| fs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.4743; max_terminal_v=1.5462 | gate_stress, met on the schematic: 1.54617 V (at most 1.65) at fs_1v32_cold vdd=1.32; 2 values from 1.4743 to 1.5462 |

85 runs at 17 corners; 4 missed a row or failed.
