# Crossings

The shortest bench of each block and the linearity bench were run once at every crossing below, outside CI, with `signoff sim` (`make crossings`): buf_in and buf_out extracted, the other blocks as schematics. Each crossing moves one of signoff's corners by supply and temperature (`--at`) or takes a corner of mk/crossings.toml, which crosses the passives against the transistors. The figures are as the benches printed them; the limits are the locked rows, or the project's own where marked.

Supply and temperature go in two `--at` flags, because commas make a sweep: `--at vdd=1.32,temp=85` is refused with 'SIGNOFF ERROR: at.vdd takes numbers'. The fast corner itself is listed only for the linearity bench, as the reference for the low codes.

Run on 2026-12-26 from commit b900b21af503.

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
| slow_cold | ipd | ion = 7.2726e-06, ioff = 1.3508e-09, idig = -4.6461e-09, vout_on = 0.99594, ipd_na = 1.3508, ion_ua = 7.2726, idvdd_na = 4.6461 | ipd 1.351 nA (<= 100): met on the schematic |
| slow_cold | loop | a0_db_code8 = 64.197, a0_db_code255 = 84.557, ugf_dev_pct = 18.463, ugf_dev_at_v = 1.03, pm_deg = 81.882, pm_at_v = 0.05, ugf_khz = 479.55, ugf_min_khz = 391.01, ugf_max_khz = 495.36, a0_min_db = 71.204, a0_at_v = 0.05 | ugf_flat 18.46 % (<= 20): met on the schematic; pm 81.88 deg (>= 55): met on the schematic; ugf_flat_stretch 18.46 % (<= 10, stretch): missed on the schematic |
| slow_cold | step | settle_us = 4.0812, step_mv = 499.67, final_mv = 749.03 | settle 4.081 us (<= 15): met on the schematic; settle_stretch 4.081 us (<= 6, stretch): met on the schematic; step_start 499.7 mV (490 to 510, project): met on the schematic |
| slow_cold | rdac | tap_err_lsb = 0.043955, gain_err_lsb = 0.029852, tap_inl_lsb = 0.023025, rpath_mid_kohm = 1214.6, iref_ua = 0.72261, tree_settle_us = 1.5298, ipd_vdd_a = -6.1662e-11, ipd_vref_a = -1.8052e-12, ipd_na = 0.063468 | no row |
| slow_cold | handover | vbs_rev_min_mv = 90.85, vsd_tail1_min_mv = 123.06, vos_span_mv = 0.025241, vin_pair2_v = 0.51051, vbs_all_min_mv = -219.98, ijunc_pa = 0.029497, vbs_pd_mv = -1.4431e-05 | handover_vbs 90.85 mV (>= 0, project): met on the schematic |
| slow_cold | linearity | inl_lsb = 0.0054233, inl_code = 133, dnl_lsb = 0.0065972, dnl_code = 143, gain_err_pct = -0.015012, offset_mv = 0.016804, tap_inl_lsb = 0.005152 | inl 0.005423 LSB (<= 1): met on the schematic |
| fast_low | ipd | ion = 7.9777e-06, ioff = 3.0096e-08, idig = -2.915e-07, vout_on = 0.99566, ipd_na = 30.096, ion_ua = 7.9777, idvdd_na = 291.5 | ipd 30.1 nA (<= 100): met on the schematic |
| fast_low | loop | a0_db_code8 = 40.73, a0_db_code255 = 77.069, ugf_dev_pct = 9.9256, ugf_dev_at_v = 0.76, pm_deg = 78.138, pm_at_v = 0.05, ugf_khz = 478.03, ugf_min_khz = 462.8, ugf_max_khz = 525.48, a0_min_db = 49.132, a0_at_v = 0.05 | ugf_flat 9.926 % (<= 20): met on the schematic; pm 78.14 deg (>= 55): met on the schematic; ugf_flat_stretch 9.926 % (<= 10, stretch): met on the schematic |
| fast_low | step | settle_us = 3.7755, step_mv = 499.72, final_mv = 749.2 | settle 3.775 us (<= 15): met on the schematic; settle_stretch 3.775 us (<= 6, stretch): met on the schematic; step_start 499.7 mV (490 to 510, project): met on the schematic |
| fast_low | rdac | tap_err_lsb = 0.092162, gain_err_lsb = 0.065053, tap_inl_lsb = 0.067443, rpath_mid_kohm = 263.39, iref_ua = 1.5211, tree_settle_us = 0.7098, ipd_vdd_a = -3.1817e-09, ipd_vref_a = -1.3822e-09, ipd_na = 4.5639 | no row |
| fast_low | handover | vbs_rev_min_mv = 184.69, vsd_tail1_min_mv = 152.52, vos_span_mv = 0.16808, vin_pair2_v = 0.6637, vbs_all_min_mv = -102.32, ijunc_pa = 206.25, vbs_pd_mv = -0.044935 | handover_vbs 184.7 mV (>= 0, project): met on the schematic |
| fast_low | linearity | inl_lsb = 0.087642, inl_code = 128, dnl_lsb = 0.087545, dnl_code = 128, gain_err_pct = -0.060501, offset_mv = 0.19362, tap_inl_lsb = 0.057147 | inl 0.08764 LSB (<= 1): met on the schematic |
| fast_cold | ipd | ion = 7.8641e-06, ioff = 2.524e-09, idig = -3.5954e-08, vout_on = 0.9959, ipd_na = 2.524, ion_ua = 7.8641, idvdd_na = 35.954 | ipd 2.524 nA (<= 100): met on the schematic |
| fast_cold | loop | a0_db_code8 = 60.195, a0_db_code255 = 95.027, ugf_dev_pct = 10.903, ugf_dev_at_v = 1.27, pm_deg = 77.309, pm_at_v = 0.92, ugf_khz = 674.99, ugf_min_khz = 601.39, ugf_max_khz = 708.8, a0_min_db = 67.369, a0_at_v = 0.05 | ugf_flat 10.9 % (<= 20): met on the schematic; pm 77.31 deg (>= 55): met on the schematic; ugf_flat_stretch 10.9 % (<= 10, stretch): missed on the schematic |
| fast_cold | step | settle_us = 2.9245, step_mv = 499.65, final_mv = 749.31 | settle 2.925 us (<= 15): met on the schematic; settle_stretch 2.925 us (<= 6, stretch): met on the schematic; step_start 499.7 mV (490 to 510, project): met on the schematic |
| fast_cold | rdac | tap_err_lsb = 0.047858, gain_err_lsb = 0.045173, tap_inl_lsb = 0.015382, rpath_mid_kohm = 261.65, iref_ua = 1.1924, tree_settle_us = 0.8498, ipd_vdd_a = -3.3093e-10, ipd_vref_a = 9.1525e-12, ipd_na = 0.32177 | no row |
| fast_cold | handover | vbs_rev_min_mv = 121.52, vsd_tail1_min_mv = 108.82, vos_span_mv = 0.036153, vin_pair2_v = 0.85602, vbs_all_min_mv = -165.95, ijunc_pa = 0.0097722, vbs_pd_mv = -0.00027478 | handover_vbs 121.5 mV (>= 0, project): met on the schematic |
| fast_cold | linearity | inl_lsb = 0.011939, inl_code = 213, dnl_lsb = 0.011541, dnl_code = 129, gain_err_pct = -0.023593, offset_mv = 0.055934, tap_inl_lsb = 0.016627 | inl 0.01194 LSB (<= 1): met on the schematic |
| slow_hot | ipd | ion = 7.3565e-06, ioff = 4.1532e-09, idig = -1.4419e-08, vout_on = 0.99585, ipd_na = 4.1532, ion_ua = 7.3565, idvdd_na = 14.418 | ipd 4.153 nA (<= 100): met on the schematic |
| slow_hot | loop | a0_db_code8 = 54.634, a0_db_code255 = 92.053, ugf_dev_pct = 17.329, ugf_dev_at_v = 0.88, pm_deg = 80.973, pm_at_v = 0.05, ugf_khz = 378.45, ugf_min_khz = 373.31, ugf_max_khz = 444.03, a0_min_db = 61.156, a0_at_v = 0.05 | ugf_flat 17.33 % (<= 20): met on the schematic; pm 80.97 deg (>= 55): met on the schematic; ugf_flat_stretch 17.33 % (<= 10, stretch): missed on the schematic |
| slow_hot | step | settle_us = 4.0162, step_mv = 499.58, final_mv = 749.21 | settle 4.016 us (<= 15): met on the schematic; settle_stretch 4.016 us (<= 6, stretch): met on the schematic; step_start 499.6 mV (490 to 510, project): met on the schematic |
| slow_hot | rdac | tap_err_lsb = 0.048853, gain_err_lsb = 0.048853, tap_inl_lsb = 0.033783, rpath_mid_kohm = 373.84, iref_ua = 0.92107, tree_settle_us = 1.1498, ipd_vdd_a = -8.0329e-10, ipd_vref_a = 6.7429e-11, ipd_na = 0.73586 | no row |
| slow_hot | handover | vbs_rev_min_mv = 152.16, vsd_tail1_min_mv = 174.09, vos_span_mv = 0.04596, vin_pair2_v = 0.79189, vbs_all_min_mv = -159.43, ijunc_pa = 493.6, vbs_pd_mv = -0.0040674 | handover_vbs 152.2 mV (>= 0, project): met on the schematic |
| slow_hot | linearity | inl_lsb = 0.042318, inl_code = 111, dnl_lsb = 0.013244, dnl_code = 184, gain_err_pct = -0.029793, offset_mv = 0.087799, tap_inl_lsb = 0.052059 | inl 0.04232 LSB (<= 1): met on the schematic |
| typ_rc_wcs | ipd | ion = 7.3189e-06, ioff = 2.0615e-09, idig = -1.4351e-08, vout_on = 0.99593, ipd_na = 2.0615, ion_ua = 7.3189, idvdd_na = 14.351 | ipd 2.062 nA (<= 100): met on the schematic |
| typ_rc_wcs | loop | a0_db_code8 = 59.873, a0_db_code255 = 92.259, ugf_dev_pct = 10.542, ugf_dev_at_v = 0.77, pm_deg = 81.453, pm_at_v = 0.05, ugf_khz = 443.58, ugf_min_khz = 414.22, ugf_max_khz = 490.34, a0_min_db = 66.632, a0_at_v = 0.05 | ugf_flat 10.54 % (<= 20): met on the schematic; pm 81.45 deg (>= 55): met on the schematic; ugf_flat_stretch 10.54 % (<= 10, stretch): missed on the schematic |
| typ_rc_wcs | step | settle_us = 4.409, step_mv = 499.67, final_mv = 749.09 | settle 4.409 us (<= 15): met on the schematic; settle_stretch 4.409 us (<= 6, stretch): met on the schematic; step_start 499.7 mV (490 to 510, project): met on the schematic |
| typ_rc_wcs | rdac | tap_err_lsb = 0.048743, gain_err_lsb = 0.035216, tap_inl_lsb = 0.022438, rpath_mid_kohm = 420.23, iref_ua = 0.8046, tree_settle_us = 1.2898, ipd_vdd_a = -1.6406e-10, ipd_vref_a = 8.0329e-13, ipd_na = 0.16326 | no row |
| typ_rc_wcs | handover | vbs_rev_min_mv = 131.62, vsd_tail1_min_mv = 139.56, vos_span_mv = 0.025382, vin_pair2_v = 0.6971, vbs_all_min_mv = -164.86, ijunc_pa = 3.1176, vbs_pd_mv = -0.00085434 | handover_vbs 131.6 mV (>= 0, project): met on the schematic |
| typ_rc_wcs | linearity | inl_lsb = 0.0082208, inl_code = 180, dnl_lsb = 0.0056507, dnl_code = 63, gain_err_pct = -0.018352, offset_mv = 0.036307, tap_inl_lsb = 0.0055504 | inl 0.008221 LSB (<= 1): met on the schematic |
| typ_rc_bcs | ipd | ion = 7.843e-06, ioff = 2.064e-09, idig = -1.4351e-08, vout_on = 0.99584, ipd_na = 2.064, ion_ua = 7.843, idvdd_na = 14.351 | ipd 2.064 nA (<= 100): met on the schematic |
| typ_rc_bcs | loop | a0_db_code8 = 55.662, a0_db_code255 = 93.23, ugf_dev_pct = 9.172, ugf_dev_at_v = 0.78, pm_deg = 78.705, pm_at_v = 0.76, ugf_khz = 543.65, ugf_min_khz = 510.13, ugf_max_khz = 593.51, a0_min_db = 62.304, a0_at_v = 0.05 | ugf_flat 9.172 % (<= 20): met on the schematic; pm 78.71 deg (>= 55): met on the schematic; ugf_flat_stretch 9.172 % (<= 10, stretch): met on the schematic |
| typ_rc_bcs | step | settle_us = 3.7686, step_mv = 499.73, final_mv = 749.32 | settle 3.769 us (<= 15): met on the schematic; settle_stretch 3.769 us (<= 6, stretch): met on the schematic; step_start 499.7 mV (490 to 510, project): met on the schematic |
| typ_rc_bcs | rdac | tap_err_lsb = 0.057265, gain_err_lsb = 0.057076, tap_inl_lsb = 0.013722, rpath_mid_kohm = 297.71, iref_ua = 1.3256, tree_settle_us = 0.8298, ipd_vdd_a = -1.6403e-10, ipd_vref_a = 8.0329e-13, ipd_na = 0.16322 | no row |
| typ_rc_bcs | handover | vbs_rev_min_mv = 131.61, vsd_tail1_min_mv = 139.56, vos_span_mv = 0.049878, vin_pair2_v = 0.69711, vbs_all_min_mv = -165.26, ijunc_pa = 3.1428, vbs_pd_mv = -0.00085521 | handover_vbs 131.6 mV (>= 0, project): met on the schematic |
| typ_rc_bcs | linearity | inl_lsb = 0.019998, inl_code = 243, dnl_lsb = 0.022286, dnl_code = 243, gain_err_pct = -0.02846, offset_mv = 0.046616, tap_inl_lsb = 0.02051 | inl 0.02 LSB (<= 1): met on the schematic |
| fast_res_wcs | ipd | ion = 7.3506e-06, ioff = 3.153e-08, idig = -3.7496e-07, vout_on = 0.99576, ipd_na = 31.53, ion_ua = 7.3506, idvdd_na = 374.96 | ipd 31.53 nA (<= 100): met on the schematic |
| fast_res_wcs | loop | a0_db_code8 = 41.659, a0_db_code255 = 91.462, ugf_dev_pct = 11.803, ugf_dev_at_v = 1, pm_deg = 77.952, pm_at_v = 0.05, ugf_khz = 504.66, ugf_min_khz = 491.27, ugf_max_khz = 564.22, a0_min_db = 50.741, a0_at_v = 0.05 | ugf_flat 11.8 % (<= 20): met on the schematic; pm 77.95 deg (>= 55): met on the schematic; ugf_flat_stretch 11.8 % (<= 10, stretch): missed on the schematic |
| fast_res_wcs | step | settle_us = 3.4281, step_mv = 499.13, final_mv = 749.09 | settle 3.428 us (<= 15): met on the schematic; settle_stretch 3.428 us (<= 6, stretch): met on the schematic; step_start 499.1 mV (490 to 510, project): met on the schematic |
| fast_res_wcs | rdac | tap_err_lsb = 0.061838, gain_err_lsb = 0.04147, tap_inl_lsb = 0.064335, rpath_mid_kohm = 326.56, iref_ua = 0.92414, tree_settle_us = 1.0898, ipd_vdd_a = -3.8656e-09, ipd_vref_a = 1.0133e-10, ipd_na = 3.7643 | no row |
| fast_res_wcs | handover | vbs_rev_min_mv = 188.63, vsd_tail1_min_mv = 154.97, vos_span_mv = 0.14303, vin_pair2_v = 0.9006, vbs_all_min_mv = -105.39, ijunc_pa = 218.7, vbs_pd_mv = -0.04074 | handover_vbs 188.6 mV (>= 0, project): met on the schematic |
| fast_res_wcs | linearity | inl_lsb = 0.066529, inl_code = 95, dnl_lsb = 0.10746, dnl_code = 128, gain_err_pct = -0.055164, offset_mv = 0.25022, tap_inl_lsb = 0.093965 | inl 0.06653 LSB (<= 1): met on the schematic |
| slow_res_bcs | ipd | ion = 7.7442e-06, ioff = 1.3513e-09, idig = -4.6461e-09, vout_on = 0.99586, ipd_na = 1.3513, ion_ua = 7.7442, idvdd_na = 4.6461 | ipd 1.351 nA (<= 100): met on the schematic |
| slow_res_bcs | loop | a0_db_code8 = 58.356, a0_db_code255 = 81.066, ugf_dev_pct = 18.466, ugf_dev_at_v = 1.03, pm_deg = 81.877, pm_at_v = 0.05, ugf_khz = 479.36, ugf_min_khz = 390.84, ugf_max_khz = 495.87, a0_min_db = 65.268, a0_at_v = 0.05 | ugf_flat 18.47 % (<= 20): met on the schematic; pm 81.88 deg (>= 55): met on the schematic; ugf_flat_stretch 18.47 % (<= 10, stretch): missed on the schematic |
| slow_res_bcs | step | settle_us = 4.0477, step_mv = 499.73, final_mv = 749.3 | settle 4.048 us (<= 15): met on the schematic; settle_stretch 4.048 us (<= 6, stretch): met on the schematic; step_start 499.7 mV (490 to 510, project): met on the schematic |
| slow_res_bcs | rdac | tap_err_lsb = 0.049623, gain_err_lsb = 0.048533, tap_inl_lsb = 0.014178, rpath_mid_kohm = 1072, iref_ua = 1.1908, tree_settle_us = 1.0098, ipd_vdd_a = -6.1541e-11, ipd_vref_a = -1.8052e-12, ipd_na = 0.063346 | no row |
| slow_res_bcs | handover | vbs_rev_min_mv = 90.841, vsd_tail1_min_mv = 123.06, vos_span_mv = 0.043563, vin_pair2_v = 0.51051, vbs_all_min_mv = -220.39, ijunc_pa = 0.029782, vbs_pd_mv = -1.4433e-05 | handover_vbs 90.84 mV (>= 0, project): met on the schematic |
| slow_res_bcs | linearity | inl_lsb = 0.0075963, inl_code = 122, dnl_lsb = 0.0010558, dnl_code = 9, gain_err_pct = -0.02505, offset_mv = 0.031082, tap_inl_lsb = 0.00122 | inl 0.007596 LSB (<= 1): met on the schematic |
| fast | linearity | inl_lsb = 0.050068, inl_code = 128, dnl_lsb = 0.069753, dnl_code = 128, gain_err_pct = -0.060369, offset_mv = 0.21637, tap_inl_lsb = 0.054947 | inl 0.05007 LSB (<= 1): met on the schematic |

## Failed or not run

- slow_cold, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- fast_cold, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_hot, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- typ_rc_wcs, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- fast_res_wcs, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_res_bcs, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).

## Low codes

The buffer's offset at low codes (review case FR7) shows in the loop gain at code 8 and in the linearity bench's offset (the endpoint line through codes 8 and 255, taken at code 0), at every crossing where those benches ran.

| crossing | figures |
|---|---|
| slow_cold | loop a0_db_code8 = 64.197, loop a0_db_code255 = 84.557, linearity offset_mv = 0.016804, linearity inl_lsb = 0.0054233 |
| fast_low | loop a0_db_code8 = 40.73, loop a0_db_code255 = 77.069, linearity offset_mv = 0.19362, linearity inl_lsb = 0.087642 |
| fast_cold | loop a0_db_code8 = 60.195, loop a0_db_code255 = 95.027, linearity offset_mv = 0.055934, linearity inl_lsb = 0.011939 |
| slow_hot | loop a0_db_code8 = 54.634, loop a0_db_code255 = 92.053, linearity offset_mv = 0.087799, linearity inl_lsb = 0.042318 |
| typ_rc_wcs | loop a0_db_code8 = 59.873, loop a0_db_code255 = 92.259, linearity offset_mv = 0.036307, linearity inl_lsb = 0.0082208 |
| typ_rc_bcs | loop a0_db_code8 = 55.662, loop a0_db_code255 = 93.23, linearity offset_mv = 0.046616, linearity inl_lsb = 0.019998 |
| fast_res_wcs | loop a0_db_code8 = 41.659, loop a0_db_code255 = 91.462, linearity offset_mv = 0.25022, linearity inl_lsb = 0.066529 |
| slow_res_bcs | loop a0_db_code8 = 58.356, loop a0_db_code255 = 81.066, linearity offset_mv = 0.031082, linearity inl_lsb = 0.0075963 |
| fast | linearity offset_mv = 0.21637, linearity inl_lsb = 0.050068 |
