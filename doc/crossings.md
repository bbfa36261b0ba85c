# Crossings

Written by `runs/record.py crossings` (`make crossings`) on 2026-12-25, from `signoff sim runs/crossings.toml` runs of each block's shortest bench, one sample each (ten for the divider), with the core as its extracted netlist (`make extract`) and the other blocks as schematics. The verdicts are signoff's own lines, which say 'on the schematic' for every row in a `signoff sim` run. A row limited to other corners (amplitude, buffer_swing, supply_current, main_typical) is not judged here, and its figure stands without a verdict.

| Corner | Block | Bench | Figures | Rows |
|---|---|---|---|---|
| ss_1v32_cold | vco_core | `factor` | startup_factor=6.7069 | startup_factor, met on the schematic: 6.70694 (at least 3) at ss_1v32_cold |
| ss_1v32_cold | vco_core | `bands` | f_min_ghz=2.1886, f_max_ghz=2.7843, overlap_mhz=39.056, amp_min_mv=1224.6, tail_vds_min_mv=27.65 | band_low, met on the schematic: 2.18858 GHz (at most 2.35) at ss_1v32_cold<br>band_high, met on the schematic: 2.78433 GHz (at least 2.65) at ss_1v32_cold<br>band_overlap, met on the schematic: 39.0562 MHz (at least 0) at ss_1v32_cold<br>amplitude, met on the schematic: 1224.56 mV (at least 500) at ss_1v32_cold |
| ss_1v32_cold | cml_buffer | `buffer` | vpk_mv=421.77 | buffer_swing, met on the schematic: 421.766 mV (at least 300) at ss_1v32_cold |
| ss_1v32_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 1.37e-05) | divider_mismatch, met on the schematic: 1.99995 (at least 1.99, at most 2.01) at ss_1v32_cold sample 2; 10 values from 1.9999 to 2 |
| ss_1v32_cold | thin oxide | `stress` | max_terminal_v=1.5083; max_terminal_v=1.5851 | gate_stress, met on the schematic: 1.5851 V (at most 1.65) at ss_1v32_cold vdd=1.32; 2 values from 1.5083 to 1.5851 |
| ss_1v32_hot | vco_core | `factor` | startup_factor=3.6985 | startup_factor, met on the schematic: 3.6985 (at least 3) at ss_1v32_hot |
| ss_1v32_hot | vco_core | `bands` | f_min_ghz=2.2238, f_max_ghz=2.8272, overlap_mhz=36.307, amp_min_mv=1000.9, tail_vds_min_mv=125.7 | band_low, met on the schematic: 2.22377 GHz (at most 2.35) at ss_1v32_hot<br>band_high, met on the schematic: 2.82723 GHz (at least 2.65) at ss_1v32_hot<br>band_overlap, met on the schematic: 36.3068 MHz (at least 0) at ss_1v32_hot<br>amplitude, met on the schematic: 1000.85 mV (at least 500) at ss_1v32_hot |
| ss_1v32_hot | cml_buffer | `buffer` | vpk_mv=527.48 | buffer_swing, met on the schematic: 527.478 mV (at least 300) at ss_1v32_hot |
| ss_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 4.71e-06) | divider_mismatch, met on the schematic: 1.99998 (at least 1.99, at most 2.01) at ss_1v32_hot sample 3; 10 values from 2 to 2 |
| ss_1v32_hot | thin oxide | `stress` | max_terminal_v=1.4447; max_terminal_v=1.5031 | gate_stress, met on the schematic: 1.5031 V (at most 1.65) at ss_1v32_hot vdd=1.32; 2 values from 1.4447 to 1.5031 |
| ff_1v08_cold | vco_core | `factor` | startup_factor=6.8042 | startup_factor, met on the schematic: 6.80419 (at least 3) at ff_1v08_cold |
| ff_1v08_cold | vco_core | `bands` | f_min_ghz=2.2643, f_max_ghz=2.803, overlap_mhz=56.555, amp_min_mv=1039, tail_vds_min_mv=19.014 | band_low, met on the schematic: 2.26434 GHz (at most 2.35) at ff_1v08_cold<br>band_high, met on the schematic: 2.80296 GHz (at least 2.65) at ff_1v08_cold<br>band_overlap, met on the schematic: 56.5551 MHz (at least 0) at ff_1v08_cold<br>amplitude, met on the schematic: 1038.95 mV (at least 500) at ff_1v08_cold |
| ff_1v08_cold | cml_buffer | `buffer` | vpk_mv=327.37 | buffer_swing, met on the schematic: 327.37 mV (at least 300) at ff_1v08_cold |
| ff_1v08_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 2.39e-05) | divider_mismatch, met on the schematic: 1.99995 (at least 1.99, at most 2.01) at ff_1v08_cold sample 10; 10 values from 1.9999 to 2 |
| ff_1v08_cold | thin oxide | `stress` | max_terminal_v=1.4531; max_terminal_v=1.5211 | gate_stress, met on the schematic: 1.52109 V (at most 1.65) at ff_1v08_cold vdd=1.32; 2 values from 1.4531 to 1.5211 |
| ff_1v08_hot | vco_core | `factor` | startup_factor=3.8321 | startup_factor, met on the schematic: 3.83213 (at least 3) at ff_1v08_hot |
| ff_1v08_hot | vco_core | `bands` | f_min_ghz=2.2913, f_max_ghz=2.8276, overlap_mhz=50.115, amp_min_mv=891.4, tail_vds_min_mv=93.378 | band_low, met on the schematic: 2.29128 GHz (at most 2.35) at ff_1v08_hot<br>band_high, met on the schematic: 2.82761 GHz (at least 2.65) at ff_1v08_hot<br>band_overlap, met on the schematic: 50.1147 MHz (at least 0) at ff_1v08_hot<br>amplitude, met on the schematic: 891.405 mV (at least 500) at ff_1v08_hot |
| ff_1v08_hot | cml_buffer | `buffer` | vpk_mv=413.29 | buffer_swing, met on the schematic: 413.286 mV (at least 300) at ff_1v08_hot |
| ff_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 6.67e-06) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ff_1v08_hot sample 4; 10 values from 2 to 2 |
| ff_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3883; max_terminal_v=1.4409 | gate_stress, met on the schematic: 1.44087 V (at most 1.65) at ff_1v08_hot vdd=1.32; 2 values from 1.3883 to 1.4409 |
| ff_1v32_hot | vco_core | `factor` | startup_factor=3.9591 | startup_factor, met on the schematic: 3.95906 (at least 3) at ff_1v32_hot |
| ff_1v32_hot | vco_core | `bands` | f_min_ghz=2.3028, f_max_ghz=2.8043, overlap_mhz=46.696, amp_min_mv=1005.4, tail_vds_min_mv=153.9 | band_low, met on the schematic: 2.3028 GHz (at most 2.35) at ff_1v32_hot<br>band_high, met on the schematic: 2.80429 GHz (at least 2.65) at ff_1v32_hot<br>band_overlap, met on the schematic: 46.6957 MHz (at least 0) at ff_1v32_hot<br>amplitude, met on the schematic: 1005.36 mV (at least 500) at ff_1v32_hot |
| ff_1v32_hot | cml_buffer | `buffer` | vpk_mv=426 | buffer_swing, met on the schematic: 426.001 mV (at least 300) at ff_1v32_hot |
| ff_1v32_hot | cml_latch | `divider` | div_ratio=1.9999..2(sigma 2.78e-05) | divider_mismatch, met on the schematic: 1.99994 (at least 1.99, at most 2.01) at ff_1v32_hot sample 2; 10 values from 1.9999 to 2 |
| ff_1v32_hot | thin oxide | `stress` | max_terminal_v=1.3883; max_terminal_v=1.4409 | gate_stress, met on the schematic: 1.44087 V (at most 1.65) at ff_1v32_hot vdd=1.32; 2 values from 1.3883 to 1.4409 |
| ss_bcs_1v08_cold | vco_core | `factor` | startup_factor=6.7008 | startup_factor, met on the schematic: 6.70084 (at least 3) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.3176, f_max_ghz=2.9089, overlap_mhz=61.75, amp_min_mv=1056.4, tail_vds_min_mv=8.1719 | band_low, met on the schematic: 2.31759 GHz (at most 2.35) at ss_bcs_1v08_cold<br>band_high, met on the schematic: 2.90893 GHz (at least 2.65) at ss_bcs_1v08_cold<br>band_overlap, met on the schematic: 61.7499 MHz (at least 0) at ss_bcs_1v08_cold<br>amplitude, met on the schematic: 1056.43 mV (at least 500) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=353.17 | buffer_swing, met on the schematic: 353.169 mV (at least 300) at ss_bcs_1v08_cold |
| ss_bcs_1v08_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 4.93e-05) | divider_mismatch, met on the schematic: 1.99986 (at least 1.99, at most 2.01) at ss_bcs_1v08_cold sample 6; 10 values from 1.9999 to 2 |
| ss_bcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.451; max_terminal_v=1.5321 | gate_stress, met on the schematic: 1.53206 V (at most 1.65) at ss_bcs_1v08_cold vdd=1.32; 2 values from 1.451 to 1.5321 |
| ss_bcs_1v08_hot | vco_core | `factor` | startup_factor=3.7821 | startup_factor, met on the schematic: 3.78207 (at least 3) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.3351, f_max_ghz=2.9308, overlap_mhz=58.225, amp_min_mv=913.64, tail_vds_min_mv=67.296 | band_low, met on the schematic: 2.33509 GHz (at most 2.35) at ss_bcs_1v08_hot<br>band_high, met on the schematic: 2.93075 GHz (at least 2.65) at ss_bcs_1v08_hot<br>band_overlap, met on the schematic: 58.2247 MHz (at least 0) at ss_bcs_1v08_hot<br>amplitude, met on the schematic: 913.641 mV (at least 500) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=430.25 | buffer_swing, met on the schematic: 430.253 mV (at least 300) at ss_bcs_1v08_hot |
| ss_bcs_1v08_hot | cml_latch | `divider` | div_ratio=1.9999..2(sigma 2.83e-05) | divider_mismatch, met on the schematic: 1.9999 (at least 1.99, at most 2.01) at ss_bcs_1v08_hot sample 6; 10 values from 1.9999 to 2 |
| ss_bcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.3961; max_terminal_v=1.4544 | gate_stress, met on the schematic: 1.45438 V (at most 1.65) at ss_bcs_1v08_hot vdd=1.32; 2 values from 1.3961 to 1.4544 |
| ss_bcs_1v32_cold | vco_core | `factor` | startup_factor=7.2286 | startup_factor, met on the schematic: 7.22861 (at least 3) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.3035, f_max_ghz=2.8515, overlap_mhz=50.455, amp_min_mv=1264.5, tail_vds_min_mv=21.388 | band_low, met on the schematic: 2.30352 GHz (at most 2.35) at ss_bcs_1v32_cold<br>band_high, met on the schematic: 2.85148 GHz (at least 2.65) at ss_bcs_1v32_cold<br>band_overlap, met on the schematic: 50.4553 MHz (at least 0) at ss_bcs_1v32_cold<br>amplitude, met on the schematic: 1264.5 mV (at least 500) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=369.82 | buffer_swing, met on the schematic: 369.822 mV (at least 300) at ss_bcs_1v32_cold |
| ss_bcs_1v32_cold | cml_latch | `divider` | div_ratio=2..2(sigma 6.99e-06) | divider_mismatch, met on the schematic: 2.00002 (at least 1.99, at most 2.01) at ss_bcs_1v32_cold sample 1; 10 values from 2 to 2 |
| ss_bcs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.451; max_terminal_v=1.5321 | gate_stress, met on the schematic: 1.53206 V (at most 1.65) at ss_bcs_1v32_cold vdd=1.32; 2 values from 1.451 to 1.5321 |
| ss_bcs_1v32_hot | vco_core | `factor` | startup_factor=4.0106 | startup_factor, met on the schematic: 4.01064 (at least 3) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.3418, f_max_ghz=2.8937, overlap_mhz=50, amp_min_mv=1068.8, tail_vds_min_mv=109.31 | band_low, met on the schematic: 2.34176 GHz (at most 2.35) at ss_bcs_1v32_hot<br>band_high, met on the schematic: 2.8937 GHz (at least 2.65) at ss_bcs_1v32_hot<br>band_overlap, met on the schematic: 50.0004 MHz (at least 0) at ss_bcs_1v32_hot<br>amplitude, met on the schematic: 1068.75 mV (at least 500) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=451.79 | buffer_swing, met on the schematic: 451.785 mV (at least 300) at ss_bcs_1v32_hot |
| ss_bcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 7.07e-06) | divider_mismatch, met on the schematic: 2.00001 (at least 1.99, at most 2.01) at ss_bcs_1v32_hot sample 2; 10 values from 2 to 2 |
| ss_bcs_1v32_hot | thin oxide | `stress` | max_terminal_v=1.3961; max_terminal_v=1.4544 | gate_stress, met on the schematic: 1.45438 V (at most 1.65) at ss_bcs_1v32_hot vdd=1.32; 2 values from 1.3961 to 1.4544 |
| ff_wcs_1v08_cold | vco_core | `factor` | startup_factor=6.2616 | startup_factor, met on the schematic: 6.26164 (at least 3) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | vco_core | `bands` | f_min_ghz=2.1528, f_max_ghz=2.7462, overlap_mhz=49.54, amp_min_mv=1005.4, tail_vds_min_mv=32.408 | band_low, met on the schematic: 2.1528 GHz (at most 2.35) at ff_wcs_1v08_cold<br>band_high, met on the schematic: 2.74615 GHz (at least 2.65) at ff_wcs_1v08_cold<br>band_overlap, met on the schematic: 49.5401 MHz (at least 0) at ff_wcs_1v08_cold<br>amplitude, met on the schematic: 1005.44 mV (at least 500) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_buffer | `buffer` | vpk_mv=379.73 | buffer_swing, met on the schematic: 379.731 mV (at least 300) at ff_wcs_1v08_cold |
| ff_wcs_1v08_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 1.41e-05) | divider_mismatch, met on the schematic: 1.99992 (at least 1.99, at most 2.01) at ff_wcs_1v08_cold sample 2; 10 values from 1.9999 to 2 |
| ff_wcs_1v08_cold | thin oxide | `stress` | max_terminal_v=1.5044; max_terminal_v=1.5664 | gate_stress, met on the schematic: 1.56636 V (at most 1.65) at ff_wcs_1v08_cold vdd=1.32; 2 values from 1.5044 to 1.5664 |
| ff_wcs_1v08_hot | vco_core | `factor` | startup_factor=3.5174 | startup_factor, met on the schematic: 3.5174 (at least 3) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | vco_core | `bands` | f_min_ghz=2.1772, f_max_ghz=2.7721, overlap_mhz=43.612, amp_min_mv=834.28, tail_vds_min_mv=115.6 | band_low, met on the schematic: 2.17721 GHz (at most 2.35) at ff_wcs_1v08_hot<br>band_high, met on the schematic: 2.77213 GHz (at least 2.65) at ff_wcs_1v08_hot<br>band_overlap, met on the schematic: 43.6116 MHz (at least 0) at ff_wcs_1v08_hot<br>amplitude, met on the schematic: 834.28 mV (at least 500) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_buffer | `buffer` | vpk_mv=504.34 | buffer_swing, met on the schematic: 504.344 mV (at least 300) at ff_wcs_1v08_hot |
| ff_wcs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.37e-05) | divider_mismatch, met on the schematic: 1.99997 (at least 1.99, at most 2.01) at ff_wcs_1v08_hot sample 1; 10 values from 2 to 2 |
| ff_wcs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.4313; max_terminal_v=1.4784 | gate_stress, met on the schematic: 1.47838 V (at most 1.65) at ff_wcs_1v08_hot vdd=1.32; 2 values from 1.4313 to 1.4784 |
| ff_wcs_1v32_cold | vco_core | `factor` | startup_factor=6.5594 | startup_factor, met on the schematic: 6.55935 (at least 3) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | vco_core | `bands` | f_min_ghz=2.1453, f_max_ghz=2.688, overlap_mhz=42.236, amp_min_mv=1175.5, tail_vds_min_mv=45.151 | band_low, met on the schematic: 2.14534 GHz (at most 2.35) at ff_wcs_1v32_cold<br>band_high, met on the schematic: 2.68804 GHz (at least 2.65) at ff_wcs_1v32_cold<br>band_overlap, met on the schematic: 42.2363 MHz (at least 0) at ff_wcs_1v32_cold<br>amplitude, met on the schematic: 1175.46 mV (at least 500) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_buffer | `buffer` | vpk_mv=395.84 | buffer_swing, met on the schematic: 395.84 mV (at least 300) at ff_wcs_1v32_cold |
| ff_wcs_1v32_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 3.53e-05) | divider_mismatch, met on the schematic: 1.99991 (at least 1.99, at most 2.01) at ff_wcs_1v32_cold sample 1; 10 values from 1.9999 to 2 |
| ff_wcs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.5044; max_terminal_v=1.5664 | gate_stress, met on the schematic: 1.56636 V (at most 1.65) at ff_wcs_1v32_cold vdd=1.32; 2 values from 1.5044 to 1.5664 |
| ff_wcs_1v32_hot | vco_core | `factor` | startup_factor=3.6624 | startup_factor, met on the schematic: 3.66237 (at least 3) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | vco_core | `bands` | f_min_ghz=2.1879, f_max_ghz=2.7416, overlap_mhz=38.462, amp_min_mv=942.8, tail_vds_min_mv=175.34 | band_low, met on the schematic: 2.1879 GHz (at most 2.35) at ff_wcs_1v32_hot<br>band_high, met on the schematic: 2.7416 GHz (at least 2.65) at ff_wcs_1v32_hot<br>band_overlap, met on the schematic: 38.462 MHz (at least 0) at ff_wcs_1v32_hot<br>amplitude, met on the schematic: 942.799 mV (at least 500) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_buffer | `buffer` | vpk_mv=524.44 | buffer_swing, met on the schematic: 524.44 mV (at least 300) at ff_wcs_1v32_hot |
| ff_wcs_1v32_hot | cml_latch | `divider` | div_ratio=2..2(sigma 1.26e-05) | divider_mismatch, met on the schematic: 1.99996 (at least 1.99, at most 2.01) at ff_wcs_1v32_hot sample 2; 10 values from 2 to 2 |
| ff_wcs_1v32_hot | thin oxide | `stress` | max_terminal_v=1.4313; max_terminal_v=1.4784 | gate_stress, met on the schematic: 1.47838 V (at most 1.65) at ff_wcs_1v32_hot vdd=1.32; 2 values from 1.4313 to 1.4784 |
| sf_1v08_hot | vco_core | `factor` | startup_factor=3.6726 | startup_factor, met on the schematic: 3.67258 (at least 3) at sf_1v08_hot |
| sf_1v08_hot | vco_core | `bands` | f_min_ghz=2.2435, f_max_ghz=2.8235, overlap_mhz=49.203, amp_min_mv=877.49, tail_vds_min_mv=90.886 | band_low, met on the schematic: 2.24348 GHz (at most 2.35) at sf_1v08_hot<br>band_high, met on the schematic: 2.82351 GHz (at least 2.65) at sf_1v08_hot<br>band_overlap, met on the schematic: 49.2026 MHz (at least 0) at sf_1v08_hot<br>amplitude, met on the schematic: 877.485 mV (at least 500) at sf_1v08_hot |
| sf_1v08_hot | cml_buffer | `buffer` | vpk_mv=459.82 | buffer_swing, met on the schematic: 459.816 mV (at least 300) at sf_1v08_hot |
| sf_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 8.16e-06) | divider_mismatch, met on the schematic: 1.99996 (at least 1.99, at most 2.01) at sf_1v08_hot sample 2; 10 values from 2 to 2 |
| sf_1v08_hot | thin oxide | `stress` | max_terminal_v=1.4151; max_terminal_v=1.4609 | gate_stress, met on the schematic: 1.46092 V (at most 1.65) at sf_1v08_hot vdd=1.32; 2 values from 1.4151 to 1.4609 |
| sf_1v32_cold | vco_core | `factor` | startup_factor=6.8706 | startup_factor, met on the schematic: 6.87063 (at least 3) at sf_1v32_cold |
| sf_1v32_cold | vco_core | `bands` | f_min_ghz=2.2106, f_max_ghz=2.7457, overlap_mhz=47.728, amp_min_mv=1212.6, tail_vds_min_mv=37.151 | band_low, met on the schematic: 2.21063 GHz (at most 2.35) at sf_1v32_cold<br>band_high, met on the schematic: 2.74568 GHz (at least 2.65) at sf_1v32_cold<br>band_overlap, met on the schematic: 47.7285 MHz (at least 0) at sf_1v32_cold<br>amplitude, met on the schematic: 1212.63 mV (at least 500) at sf_1v32_cold |
| sf_1v32_cold | cml_buffer | `buffer` | vpk_mv=377.8 | buffer_swing, met on the schematic: 377.797 mV (at least 300) at sf_1v32_cold |
| sf_1v32_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 1.2e-05) | divider_mismatch, met on the schematic: 1.99995 (at least 1.99, at most 2.01) at sf_1v32_cold sample 1; 10 values from 1.9999 to 2 |
| sf_1v32_cold | thin oxide | `stress` | max_terminal_v=1.4824; max_terminal_v=1.546 | gate_stress, met on the schematic: 1.54605 V (at most 1.65) at sf_1v32_cold vdd=1.32; 2 values from 1.4824 to 1.546 |
| fs_1v08_hot | vco_core | `factor` | startup_factor=3.5765 | startup_factor, met on the schematic: 3.57654 (at least 3) at fs_1v08_hot |
| fs_1v08_hot | vco_core | `bands` | f_min_ghz=2.2625, f_max_ghz=2.8791, overlap_mhz=49.078, amp_min_mv=874.52, tail_vds_min_mv=89.278 | band_low, met on the schematic: 2.26251 GHz (at most 2.35) at fs_1v08_hot<br>band_high, met on the schematic: 2.87913 GHz (at least 2.65) at fs_1v08_hot<br>band_overlap, met on the schematic: 49.0783 MHz (at least 0) at fs_1v08_hot<br>amplitude, met on the schematic: 874.516 mV (at least 500) at fs_1v08_hot |
| fs_1v08_hot | cml_buffer | `buffer` | vpk_mv=460.89 | buffer_swing, met on the schematic: 460.893 mV (at least 300) at fs_1v08_hot |
| fs_1v08_hot | cml_latch | `divider` | div_ratio=2..2(sigma 2.27e-05) | divider_mismatch, met on the schematic: 2.00003 (at least 1.99, at most 2.01) at fs_1v08_hot sample 1; 10 values from 2 to 2 |
| fs_1v08_hot | thin oxide | `stress` | max_terminal_v=1.4141; max_terminal_v=1.469 | gate_stress, met on the schematic: 1.46898 V (at most 1.65) at fs_1v08_hot vdd=1.32; 2 values from 1.4141 to 1.469 |
| fs_1v32_cold | vco_core | `factor` | startup_factor=6.812 | startup_factor, met on the schematic: 6.81201 (at least 3) at fs_1v32_cold |
| fs_1v32_cold | vco_core | `bands` | f_min_ghz=2.2307, f_max_ghz=2.7928, overlap_mhz=44.517, amp_min_mv=1234, tail_vds_min_mv=29.584 | band_low, met on the schematic: 2.2307 GHz (at most 2.35) at fs_1v32_cold<br>band_high, met on the schematic: 2.79276 GHz (at least 2.65) at fs_1v32_cold<br>band_overlap, met on the schematic: 44.5172 MHz (at least 0) at fs_1v32_cold<br>amplitude, met on the schematic: 1233.95 mV (at least 500) at fs_1v32_cold |
| fs_1v32_cold | cml_buffer | `buffer` | vpk_mv=384.63 | buffer_swing, met on the schematic: 384.63 mV (at least 300) at fs_1v32_cold |
| fs_1v32_cold | cml_latch | `divider` | div_ratio=1.9999..2(sigma 1.63e-05) | divider_mismatch, met on the schematic: 1.99995 (at least 1.99, at most 2.01) at fs_1v32_cold sample 3; 10 values from 1.9999 to 2 |
| fs_1v32_cold | thin oxide | `stress` | max_terminal_v=1.4728; max_terminal_v=1.5446 | gate_stress, met on the schematic: 1.5446 V (at most 1.65) at fs_1v32_cold vdd=1.32; 2 values from 1.4728 to 1.5446 |

85 runs at 17 corners; 0 missed a row or failed.
