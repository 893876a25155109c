# Crossings

The shortest bench of each block was run once at every crossing below, outside CI, with `signoff sim` on the schematic (`make crossings`). Each crossing moves one of signoff's corners by supply and temperature (`--at`) or takes a corner of mk/crossings.toml, which crosses the passives against the transistors. The figures are as the benches printed them; the limits are the locked rows, or the project's own where marked.

Supply and temperature go in two `--at` flags, because commas make a sweep: `--at vdd=1.32,temp=85` is refused with 'SIGNOFF ERROR: at.vdd takes numbers'. The fast corner itself is listed only for the linearity bench, as the reference for the low codes.

Run on 2026-12-25 from commit 21d3a9d71710.

## Crossings

- slow_cold (ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs): `signoff sim signoff/nutrad.toml --corner slow BENCH`
- fast_low (ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs): `signoff sim signoff/nutrad.toml --corner fast --at vdd=1.08 BENCH`
- fast_cold (ff, 1.32 V, -20 C, res bcs, cap bcs, hbt bcs): `signoff sim signoff/nutrad.toml --corner fast --at temp=-20 BENCH`
- slow_hot (ss, 1.32 V, 85 C, res wcs, cap wcs, hbt wcs): `signoff sim signoff/nutrad.toml --corner slow --at vdd=1.32 --at temp=85 BENCH`
- typ_rc_wcs (tt, 1.2 V, 27 C, res wcs, cap wcs): `signoff sim mk/crossings.toml --corner typ_rc_wcs BENCH`
- typ_rc_bcs (tt, 1.2 V, 27 C, res bcs, cap bcs): `signoff sim mk/crossings.toml --corner typ_rc_bcs BENCH`
- fast_res_wcs (ff, 1.32 V, 85 C, res wcs, cap bcs, hbt bcs): `signoff sim mk/crossings.toml --corner fast_res_wcs BENCH`
- slow_res_bcs (ss, 1.08 V, -20 C, res bcs, cap wcs, hbt wcs): `signoff sim mk/crossings.toml --corner slow_res_bcs BENCH`
- fast (the configuration's corner; its bench's decks carry no conditions line): `signoff sim signoff/nutrad.toml --corner fast BENCH`

## Results

| crossing | bench | figures | rows against limits |
|---|---|---|---|
| slow_cold | ipd | ion = 7.6627e-06, ioff = 2.6036e-09, idig = -4.6461e-09, vout_on = 0.99729, ipd_na = 2.6036, ion_ua = 7.6627, idvdd_na = 4.6461 | ipd 2.604 nA (<= 100): met on the schematic |
| slow_cold | loop | a0_db_code8 = 37.048, a0_db_code255 = 54.592, ugf_dev_pct = 18.555, ugf_dev_at_v = 1.03, pm_deg = 76.437, pm_at_v = 0.05, ugf_khz = 456.23, ugf_min_khz = 371.58, ugf_max_khz = 465.04, a0_min_db = 42.604, a0_at_v = 1.03 | ugf_flat 18.56 % (<= 20): met on the schematic; pm 76.44 deg (>= 55): met on the schematic; ugf_flat_stretch 18.56 % (<= 10, stretch): missed on the schematic |
| slow_cold | step | settle_us = 5.6971, step_mv = 498.71, final_mv = 750.48 | settle 5.697 us (<= 15): met on the schematic; settle_stretch 5.697 us (<= 6, stretch): met on the schematic; step_start 498.7 mV (490 to 510, project): met on the schematic |
| slow_cold | rdac | tap_err_lsb = 0.043955, gain_err_lsb = 0.029852, tap_inl_lsb = 0.023025, rpath_mid_kohm = 1214.6, iref_ua = 0.72261, tree_settle_us = 1.5298, ipd_vdd_a = -6.1662e-11, ipd_vref_a = -1.8052e-12, ipd_na = 0.063468 | no row |
| slow_cold | handover | vbs_rev_min_mv = 47.585, vsd_tail1_min_mv = 123.06, vos_span_mv = 1.5365, vin_pair2_v = 0.50917, vbs_all_min_mv = -195.59, ijunc_pa = 0.016691, vbs_pd_mv = -6.5824e-05 | handover_vbs 47.59 mV (>= 0, project): met on the schematic |
| fast_low | ipd | ion = 8.352e-06, ioff = 5.905e-08, idig = -2.9149e-07, vout_on = 0.99692, ipd_na = 59.05, ion_ua = 8.352, idvdd_na = 291.49 | ipd 59.05 nA (<= 100): met on the schematic |
| fast_low | loop | a0_db_code8 = 23.193, a0_db_code255 = 48.492, ugf_dev_pct = 8.0425, ugf_dev_at_v = 0.85, pm_deg = 76.77, pm_at_v = 0.05, ugf_khz = 450.24, ugf_min_khz = 436.82, ugf_max_khz = 486.45, a0_min_db = 29.655, a0_at_v = 0.05 | ugf_flat 8.042 % (<= 20): met on the schematic; pm 76.77 deg (>= 55): met on the schematic; ugf_flat_stretch 8.042 % (<= 10, stretch): met on the schematic |
| fast_low | step | settle_us = 4.4401, step_mv = 496.85, final_mv = 751.33 | settle 4.44 us (<= 15): met on the schematic; settle_stretch 4.44 us (<= 6, stretch): met on the schematic; step_start 496.8 mV (490 to 510, project): met on the schematic |
| fast_low | rdac | tap_err_lsb = 0.092162, gain_err_lsb = 0.065053, tap_inl_lsb = 0.067443, rpath_mid_kohm = 263.39, iref_ua = 1.5211, tree_settle_us = 0.7098, ipd_vdd_a = -3.1817e-09, ipd_vref_a = -1.3822e-09, ipd_na = 4.5639 | no row |
| fast_low | handover | vbs_rev_min_mv = 115.04, vsd_tail1_min_mv = 152.52, vos_span_mv = 6.3162, vin_pair2_v = 0.65852, vbs_all_min_mv = -98.672, ijunc_pa = 192.24, vbs_pd_mv = -0.12689 | handover_vbs 115 mV (>= 0, project): met on the schematic |
| fast_low | linearity | inl_lsb = 0.54209, inl_code = 32, dnl_lsb = 0.082425, dnl_code = 128, gain_err_pct = -0.80373, offset_mv = 8.8569, tap_inl_lsb = 0.057147 | inl 0.5421 LSB (<= 1): met on the schematic |
| fast_cold | ipd | ion = 8.1933e-06, ioff = 3.818e-09, idig = -3.5953e-08, vout_on = 0.99672, ipd_na = 3.818, ion_ua = 8.1933, idvdd_na = 35.953 | ipd 3.818 nA (<= 100): met on the schematic |
| fast_cold | loop | a0_db_code8 = 36.316, a0_db_code255 = 67.479, ugf_dev_pct = 13.289, ugf_dev_at_v = 1.27, pm_deg = 73.817, pm_at_v = 0.05, ugf_khz = 642.77, ugf_min_khz = 557.35, ugf_max_khz = 647.73, a0_min_db = 43.263, a0_at_v = 0.05 | ugf_flat 13.29 % (<= 20): met on the schematic; pm 73.82 deg (>= 55): met on the schematic; ugf_flat_stretch 13.29 % (<= 10, stretch): missed on the schematic |
| fast_cold | step | settle_us = 2.4694, step_mv = 499.34, final_mv = 751.17 | settle 2.469 us (<= 15): met on the schematic; settle_stretch 2.469 us (<= 6, stretch): met on the schematic; step_start 499.3 mV (490 to 510, project): met on the schematic |
| fast_cold | rdac | tap_err_lsb = 0.047858, gain_err_lsb = 0.045173, tap_inl_lsb = 0.015382, rpath_mid_kohm = 261.65, iref_ua = 1.1924, tree_settle_us = 0.8498, ipd_vdd_a = -3.3093e-10, ipd_vref_a = 9.1525e-12, ipd_na = 0.32177 | no row |
| fast_cold | handover | vbs_rev_min_mv = 85.581, vsd_tail1_min_mv = 108.82, vos_span_mv = 1.888, vin_pair2_v = 0.84551, vbs_all_min_mv = -146.85, ijunc_pa = 0.0062268, vbs_pd_mv = -0.00084596 | handover_vbs 85.58 mV (>= 0, project): met on the schematic |
| slow_hot | ipd | ion = 7.7762e-06, ioff = 8.7393e-09, idig = -1.4418e-08, vout_on = 0.99686, ipd_na = 8.7393, ion_ua = 7.7762, idvdd_na = 14.418 | ipd 8.739 nA (<= 100): met on the schematic |
| slow_hot | loop | a0_db_code8 = 30.168, a0_db_code255 = 66.913, ugf_dev_pct = 14.296, ugf_dev_at_v = 1, pm_deg = 76.08, pm_at_v = 0.05, ugf_khz = 361.42, ugf_min_khz = 361.09, ugf_max_khz = 413.09, a0_min_db = 36.03, a0_at_v = 0.05 | ugf_flat 14.3 % (<= 20): met on the schematic; pm 76.08 deg (>= 55): met on the schematic; ugf_flat_stretch 14.3 % (<= 10, stretch): missed on the schematic |
| slow_hot | step | settle_us = 3.6423, step_mv = 498.73, final_mv = 751.79 | settle 3.642 us (<= 15): met on the schematic; settle_stretch 3.642 us (<= 6, stretch): met on the schematic; step_start 498.7 mV (490 to 510, project): met on the schematic |
| slow_hot | rdac | tap_err_lsb = 0.048853, gain_err_lsb = 0.048853, tap_inl_lsb = 0.033783, rpath_mid_kohm = 373.84, iref_ua = 0.92107, tree_settle_us = 1.1498, ipd_vdd_a = -8.0329e-10, ipd_vref_a = 6.7429e-11, ipd_na = 0.73586 | no row |
| slow_hot | handover | vbs_rev_min_mv = 94.105, vsd_tail1_min_mv = 174.08, vos_span_mv = 3.7981, vin_pair2_v = 0.79046, vbs_all_min_mv = -168.74, ijunc_pa = 579.98, vbs_pd_mv = -0.014674 | handover_vbs 94.11 mV (>= 0, project): met on the schematic |
| typ_rc_wcs | ipd | ion = 7.7669e-06, ioff = 4.0681e-09, idig = -1.435e-08, vout_on = 0.99701, ipd_na = 4.0681, ion_ua = 7.7669, idvdd_na = 14.35 | ipd 4.068 nA (<= 100): met on the schematic |
| typ_rc_wcs | loop | a0_db_code8 = 32.38, a0_db_code255 = 64.793, ugf_dev_pct = 6.9099, ugf_dev_at_v = 1.15, pm_deg = 76.178, pm_at_v = 0.05, ugf_khz = 422.69, ugf_min_khz = 393.49, ugf_max_khz = 435.15, a0_min_db = 38.728, a0_at_v = 0.05 | ugf_flat 6.91 % (<= 20): met on the schematic; pm 76.18 deg (>= 55): met on the schematic; ugf_flat_stretch 6.91 % (<= 10, stretch): met on the schematic |
| typ_rc_wcs | step | settle_us = 6.2011, step_mv = 498.46, final_mv = 750.86 | settle 6.201 us (<= 15): met on the schematic; settle_stretch 6.201 us (<= 6, stretch): missed on the schematic; step_start 498.5 mV (490 to 510, project): met on the schematic |
| typ_rc_wcs | rdac | tap_err_lsb = 0.048743, gain_err_lsb = 0.035216, tap_inl_lsb = 0.022438, rpath_mid_kohm = 420.23, iref_ua = 0.8046, tree_settle_us = 1.2898, ipd_vdd_a = -1.6406e-10, ipd_vref_a = 8.0329e-13, ipd_na = 0.16326 | no row |
| typ_rc_wcs | handover | vbs_rev_min_mv = 79.432, vsd_tail1_min_mv = 139.56, vos_span_mv = 3.1724, vin_pair2_v = 0.69455, vbs_all_min_mv = -189.88, ijunc_pa = 5.1481, vbs_pd_mv = -0.0030058 | handover_vbs 79.43 mV (>= 0, project): met on the schematic |
| typ_rc_bcs | ipd | ion = 8.1565e-06, ioff = 3.8209e-09, idig = -1.435e-08, vout_on = 0.99679, ipd_na = 3.8209, ion_ua = 8.1565, idvdd_na = 14.35 | ipd 3.821 nA (<= 100): met on the schematic |
| typ_rc_bcs | loop | a0_db_code8 = 33.995, a0_db_code255 = 65.422, ugf_dev_pct = 7.01, ugf_dev_at_v = 1.15, pm_deg = 74.094, pm_at_v = 0.05, ugf_khz = 512.06, ugf_min_khz = 476.16, ugf_max_khz = 528.38, a0_min_db = 40.281, a0_at_v = 0.05 | ugf_flat 7.01 % (<= 20): met on the schematic; pm 74.09 deg (>= 55): met on the schematic; ugf_flat_stretch 7.01 % (<= 10, stretch): met on the schematic |
| typ_rc_bcs | step | settle_us = 4.8096, step_mv = 498.64, final_mv = 750.96 | settle 4.81 us (<= 15): met on the schematic; settle_stretch 4.81 us (<= 6, stretch): met on the schematic; step_start 498.6 mV (490 to 510, project): met on the schematic |
| typ_rc_bcs | rdac | tap_err_lsb = 0.057265, gain_err_lsb = 0.057076, tap_inl_lsb = 0.013722, rpath_mid_kohm = 297.71, iref_ua = 1.3256, tree_settle_us = 0.8298, ipd_vdd_a = -1.6403e-10, ipd_vref_a = 8.0329e-13, ipd_na = 0.16322 | no row |
| typ_rc_bcs | handover | vbs_rev_min_mv = 79.743, vsd_tail1_min_mv = 139.56, vos_span_mv = 2.3203, vin_pair2_v = 0.69465, vbs_all_min_mv = -123.58, ijunc_pa = 1.3408, vbs_pd_mv = -0.0030058 | handover_vbs 79.74 mV (>= 0, project): met on the schematic |
| fast_res_wcs | ipd | ion = 7.7599e-06, ioff = 6.1102e-08, idig = -3.7495e-07, vout_on = 0.99732, ipd_na = 61.102, ion_ua = 7.7599, idvdd_na = 374.95 | ipd 61.1 nA (<= 100): met on the schematic |
| fast_res_wcs | loop | a0_db_code8 = 22.231, a0_db_code255 = 63.48, ugf_dev_pct = 12.158, ugf_dev_at_v = 1.12, pm_deg = 77.556, pm_at_v = 0.05, ugf_khz = 475.77, ugf_min_khz = 438.46, ugf_max_khz = 533.62, a0_min_db = 28.349, a0_at_v = 0.05 | ugf_flat 12.16 % (<= 20): met on the schematic; pm 77.56 deg (>= 55): met on the schematic; ugf_flat_stretch 12.16 % (<= 10, stretch): missed on the schematic |
| fast_res_wcs | step | settle_us = 2.5602, step_mv = 497.65, final_mv = 752.53 | settle 2.56 us (<= 15): met on the schematic; settle_stretch 2.56 us (<= 6, stretch): met on the schematic; step_start 497.7 mV (490 to 510, project): met on the schematic |
| fast_res_wcs | rdac | tap_err_lsb = 0.061838, gain_err_lsb = 0.04147, tap_inl_lsb = 0.064335, rpath_mid_kohm = 326.56, iref_ua = 0.92414, tree_settle_us = 1.0898, ipd_vdd_a = -3.8656e-09, ipd_vref_a = 1.0133e-10, ipd_na = 3.7643 | no row |
| fast_res_wcs | handover | vbs_rev_min_mv = 122.44, vsd_tail1_min_mv = 154.96, vos_span_mv = 9.1417, vin_pair2_v = 0.89588, vbs_all_min_mv = -181.42, ijunc_pa = 846.29, vbs_pd_mv = -0.10964 | handover_vbs 122.4 mV (>= 0, project): met on the schematic |
| slow_res_bcs | ipd | ion = 7.9785e-06, ioff = 2.605e-09, idig = -4.6461e-09, vout_on = 0.99706, ipd_na = 2.605, ion_ua = 7.9785, idvdd_na = 4.6461 | ipd 2.605 nA (<= 100): met on the schematic |
| slow_res_bcs | loop | a0_db_code8 = 37.897, a0_db_code255 = 55.235, ugf_dev_pct = 18.234, ugf_dev_at_v = 1.03, pm_deg = 76.664, pm_at_v = 0.05, ugf_khz = 454.41, ugf_min_khz = 371.55, ugf_max_khz = 466.1, a0_min_db = 43.269, a0_at_v = 1.03 | ugf_flat 18.23 % (<= 20): met on the schematic; pm 76.66 deg (>= 55): met on the schematic; ugf_flat_stretch 18.23 % (<= 10, stretch): missed on the schematic |
| slow_res_bcs | step | settle_us = 5.1938, step_mv = 498.8, final_mv = 750.59 | settle 5.194 us (<= 15): met on the schematic; settle_stretch 5.194 us (<= 6, stretch): met on the schematic; step_start 498.8 mV (490 to 510, project): met on the schematic |
| slow_res_bcs | rdac | tap_err_lsb = 0.049623, gain_err_lsb = 0.048533, tap_inl_lsb = 0.014178, rpath_mid_kohm = 1072, iref_ua = 1.1908, tree_settle_us = 1.0098, ipd_vdd_a = -6.1541e-11, ipd_vref_a = -1.8052e-12, ipd_na = 0.063346 | no row |
| slow_res_bcs | handover | vbs_rev_min_mv = 47.954, vsd_tail1_min_mv = 123.06, vos_span_mv = 1.3239, vin_pair2_v = 0.50931, vbs_all_min_mv = -169.82, ijunc_pa = 0.0091237, vbs_pd_mv = -6.582e-05 | handover_vbs 47.95 mV (>= 0, project): met on the schematic |
| fast | linearity | inl_lsb = 0.5322, inl_code = 32, dnl_lsb = 0.068968, dnl_code = 9, gain_err_pct = -0.7129, offset_mv = 8.1494, tap_inl_lsb = 0.054947 | inl 0.5322 LSB (<= 1): met on the schematic |

## Failed or not run

- slow_cold, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- fast_cold, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_hot, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- typ_rc_wcs, step: settle_stretch missed on the schematic (stretch, gates nothing).
- fast_res_wcs, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_res_bcs, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).

## Low codes

The buffer's offset at low codes (review case FR7) shows in the loop gain at code 8 and in the linearity bench's offset (the endpoint line through codes 8 and 255, taken at code 0), at every crossing where those benches ran.

| crossing | figures |
|---|---|
| slow_cold | loop a0_db_code8 = 37.048, loop a0_db_code255 = 54.592 |
| fast_low | loop a0_db_code8 = 23.193, loop a0_db_code255 = 48.492, linearity offset_mv = 8.8569, linearity inl_lsb = 0.54209 |
| fast_cold | loop a0_db_code8 = 36.316, loop a0_db_code255 = 67.479 |
| slow_hot | loop a0_db_code8 = 30.168, loop a0_db_code255 = 66.913 |
| typ_rc_wcs | loop a0_db_code8 = 32.38, loop a0_db_code255 = 64.793 |
| typ_rc_bcs | loop a0_db_code8 = 33.995, loop a0_db_code255 = 65.422 |
| fast_res_wcs | loop a0_db_code8 = 22.231, loop a0_db_code255 = 63.48 |
| slow_res_bcs | loop a0_db_code8 = 37.897, loop a0_db_code255 = 55.235 |
| fast | linearity offset_mv = 8.1494, linearity inl_lsb = 0.5322 |
