# Crossings

The shortest bench of each block was run once at every crossing below, outside CI, with `signoff sim` on the schematic (`make crossings`). Each crossing moves one of signoff's corners by supply and temperature (`--at`) or takes a corner of mk/crossings.toml, which crosses the passives against the transistors. The figures are as the benches printed them; the limits are the locked rows, or the project's own where marked.

Supply and temperature go in two `--at` flags, because commas make a sweep: `--at vdd=1.32,temp=85` is refused with 'SIGNOFF ERROR: at.vdd takes numbers'. The fast corner itself is listed only for the linearity bench, as the reference for the low codes.

Run on 2026-12-25 from commit 5de357bbc1bb.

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
| slow_cold | ipd | ion = 6.5897e-06, ioff = 4.5526e-10, idig = -1.0679e-09, vout_on = 0.99634, ipd_na = 0.45526, ion_ua = 6.5897, idvdd_na = 1.0679 | ipd 0.4553 nA (<= 100): met on the schematic |
| slow_cold | loop | a0_db_code8 = 41.961, a0_db_code255 = 61.342, ugf_dev_pct = 28.674, ugf_dev_at_v = 1.03, pm_deg = 72.34, pm_at_v = 0.05, ugf_khz = 372.24, ugf_min_khz = 265.51, ugf_max_khz = 415.53, a0_min_db = 49.028, a0_at_v = 0.05 | ugf_flat 28.67 % (<= 20): missed on the schematic; pm 72.34 deg (>= 55): met on the schematic; ugf_flat_stretch 28.67 % (<= 10, stretch): missed on the schematic |
| slow_cold | step | settle_us = 5.6719, step_mv = 499.44, final_mv = 750.31 | settle 5.672 us (<= 15): met on the schematic; settle_stretch 5.672 us (<= 6, stretch): met on the schematic |
| slow_cold | rdac | - | - |
| slow_cold | handover | vbs_rev_min_mv = 38.396, vsd_tail1_min_mv = 123.02, vos_span_mv = 0.88152, vin_pair2_v = 0.50923 | handover_vbs 38.4 mV (>= 0, project): met on the schematic |
| fast_low | ipd | ion = 7.6145e-06, ioff = 2.06e-07, idig = -2.541e-07, vout_on = 0.99578, ipd_na = 206, ion_ua = 7.6146, idvdd_na = 254.1 | ipd 206 nA (<= 100): missed on the schematic |
| fast_low | loop | a0_db_code8 = 28.204, a0_db_code255 = 62.401, ugf_dev_pct = 28.304, ugf_dev_at_v = 0.74, pm_deg = 67.404, pm_at_v = 0.05, ugf_khz = 359.64, ugf_min_khz = 359.44, ugf_max_khz = 461.43, a0_min_db = 35.401, a0_at_v = 0.05 | ugf_flat 28.3 % (<= 20): missed on the schematic; pm 67.4 deg (>= 55): met on the schematic; ugf_flat_stretch 28.3 % (<= 10, stretch): missed on the schematic |
| fast_low | step | settle_us = 4.7699, step_mv = 498.51, final_mv = 749.98 | settle 4.77 us (<= 15): met on the schematic; settle_stretch 4.77 us (<= 6, stretch): met on the schematic |
| fast_low | rdac | tap_err_lsb = 0.08131, gain_err_lsb = 0.064763, tap_inl_lsb = 0.057172, rpath_mid_kohm = 263.48, iref_ua = 1.5207, tree_settle_us = 0.7098, ipd_vdd_a = -3.1353e-09, ipd_vref_a = -1.3802e-09, ipd_na = 4.5154 | no row |
| fast_low | handover | vbs_rev_min_mv = 101.58, vsd_tail1_min_mv = 152.59, vos_span_mv = 3.2942, vin_pair2_v = 0.66168 | handover_vbs 101.6 mV (>= 0, project): met on the schematic |
| fast_low | linearity | inl_lsb = 0.40559, inl_code = 64, dnl_lsb = 0.08463, dnl_code = 128, gain_err_pct = -0.45326, offset_mv = 4.2186, tap_inl_lsb = 0.057147 | inl 0.4056 LSB (<= 1): met on the schematic |
| fast_cold | ipd | - | ipd (<= 100): not measured |
| fast_cold | loop | a0_db_code8 = 41.411, a0_db_code255 = 81.256, ugf_dev_pct = 25.482, ugf_dev_at_v = 0.92, pm_deg = 65.286, pm_at_v = 0.05, ugf_khz = 517.33, ugf_min_khz = 481.33, ugf_max_khz = 649.16, a0_min_db = 48.726, a0_at_v = 0.05 | ugf_flat 25.48 % (<= 20): missed on the schematic; pm 65.29 deg (>= 55): met on the schematic; ugf_flat_stretch 25.48 % (<= 10, stretch): missed on the schematic |
| fast_cold | step | settle_us = 2.8228, step_mv = 499.51, final_mv = 750.45 | settle 2.823 us (<= 15): met on the schematic; settle_stretch 2.823 us (<= 6, stretch): met on the schematic |
| fast_cold | rdac | tap_err_lsb = 0.044981, gain_err_lsb = 0.044829, tap_inl_lsb = 0.016463, rpath_mid_kohm = 261.64, iref_ua = 1.1921, tree_settle_us = 0.8498, ipd_vdd_a = -2.7409e-10, ipd_vref_a = 1.1153e-11, ipd_na = 0.26294 | no row |
| fast_cold | handover | vbs_rev_min_mv = 71.491, vsd_tail1_min_mv = 108.81, vos_span_mv = 1.1543, vin_pair2_v = 0.84574 | handover_vbs 71.49 mV (>= 0, project): met on the schematic |
| slow_hot | ipd | ion = 6.7996e-06, ioff = 3.9695e-08, idig = -9.2465e-09, vout_on = 0.99605, ipd_na = 39.695, ion_ua = 6.7996, idvdd_na = 9.2465 | ipd 39.7 nA (<= 100): met on the schematic |
| slow_hot | loop | a0_db_code8 = 35.393, a0_db_code255 = 74.999, ugf_dev_pct = 17.03, ugf_dev_at_v = 0.05, pm_deg = 70.917, pm_at_v = 0.05, ugf_khz = 287.52, ugf_min_khz = 266.52, ugf_max_khz = 336.48, a0_min_db = 41.718, a0_at_v = 0.05 | ugf_flat 17.03 % (<= 20): met on the schematic; pm 70.92 deg (>= 55): met on the schematic; ugf_flat_stretch 17.03 % (<= 10, stretch): missed on the schematic |
| slow_hot | step | settle_us = 4.5334, step_mv = 499.36, final_mv = 750.74 | settle 4.533 us (<= 15): met on the schematic; settle_stretch 4.533 us (<= 6, stretch): met on the schematic |
| slow_hot | rdac | tap_err_lsb = 0.048394, gain_err_lsb = 0.048394, tap_inl_lsb = 0.050597, rpath_mid_kohm = 373.85, iref_ua = 0.92072, tree_settle_us = 1.1498, ipd_vdd_a = -7.4658e-10, ipd_vref_a = 6.9429e-11, ipd_na = 0.67715 | no row |
| slow_hot | handover | vbs_rev_min_mv = 88.441, vsd_tail1_min_mv = 174.06, vos_span_mv = 1.8711, vin_pair2_v = 0.78975 | handover_vbs 88.44 mV (>= 0, project): met on the schematic |
| typ_rc_wcs | ipd | ion = 6.8384e-06, ioff = 1.0807e-08, idig = -9.5346e-09, vout_on = 0.99608, ipd_na = 10.807, ion_ua = 6.8384, idvdd_na = 9.5346 | ipd 10.81 nA (<= 100): met on the schematic |
| typ_rc_wcs | loop | a0_db_code8 = 36.198, a0_db_code255 = 74.512, ugf_dev_pct = 17.462, ugf_dev_at_v = 0.76, pm_deg = 70.444, pm_at_v = 0.05, ugf_khz = 338.43, ugf_min_khz = 310.6, ugf_max_khz = 397.52, a0_min_db = 43.078, a0_at_v = 0.05 | ugf_flat 17.46 % (<= 20): met on the schematic; pm 70.44 deg (>= 55): met on the schematic; ugf_flat_stretch 17.46 % (<= 10, stretch): missed on the schematic |
| typ_rc_wcs | step | settle_us = 6.7876, step_mv = 499.23, final_mv = 750.31 | settle 6.788 us (<= 15): met on the schematic; settle_stretch 6.788 us (<= 6, stretch): missed on the schematic |
| typ_rc_wcs | rdac | tap_err_lsb = 0.034842, gain_err_lsb = 0.03472, tap_inl_lsb = 0.0052984, rpath_mid_kohm = 420.26, iref_ua = 0.80425, tree_settle_us = 1.2898, ipd_vdd_a = -1.123e-10, ipd_vref_a = 2.8033e-12, ipd_na = 0.10949 | no row |
| typ_rc_wcs | handover | vbs_rev_min_mv = 67.858, vsd_tail1_min_mv = 139.54, vos_span_mv = 1.9685, vin_pair2_v = 0.69425 | handover_vbs 67.86 mV (>= 0, project): met on the schematic |
| typ_rc_bcs | ipd | - | ipd (<= 100): not measured |
| typ_rc_bcs | loop | a0_db_code8 = 39.926, a0_db_code255 = 75.473, ugf_dev_pct = 20.555, ugf_dev_at_v = 0.76, pm_deg = 67.29, pm_at_v = 0.05, ugf_khz = 408.11, ugf_min_khz = 368.77, ugf_max_khz = 491.99, a0_min_db = 46.483, a0_at_v = 0.05 | ugf_flat 20.55 % (<= 20): missed on the schematic; pm 67.29 deg (>= 55): met on the schematic; ugf_flat_stretch 20.55 % (<= 10, stretch): missed on the schematic |
| typ_rc_bcs | step | settle_us = 5.2928, step_mv = 499.31, final_mv = 750.2 | settle 5.293 us (<= 15): met on the schematic; settle_stretch 5.293 us (<= 6, stretch): met on the schematic |
| typ_rc_bcs | rdac | tap_err_lsb = 0.056747, gain_err_lsb = 0.056747, tap_inl_lsb = 0.0032537, rpath_mid_kohm = 297.84, iref_ua = 1.3252, tree_settle_us = 0.8298, ipd_vdd_a = -1.1226e-10, ipd_vref_a = 2.8033e-12, ipd_na = 0.10946 | no row |
| typ_rc_bcs | handover | vbs_rev_min_mv = 68.113, vsd_tail1_min_mv = 139.54, vos_span_mv = 1.2012, vin_pair2_v = 0.69432 | handover_vbs 68.11 mV (>= 0, project): met on the schematic |
| fast_res_wcs | ipd | ion = 6.9366e-06, ioff = 2.1876e-07, idig = -3.2922e-07, vout_on = 0.99602, ipd_na = 218.76, ion_ua = 6.9366, idvdd_na = 329.22 | ipd 218.8 nA (<= 100): missed on the schematic |
| fast_res_wcs | loop | a0_db_code8 = 24.688, a0_db_code255 = 75.648, ugf_dev_pct = 30.607, ugf_dev_at_v = 0.98, pm_deg = 65.093, pm_at_v = 0.05, ugf_khz = 380.3, ugf_min_khz = 378.85, ugf_max_khz = 496.7, a0_min_db = 31.543, a0_at_v = 0.05 | ugf_flat 30.61 % (<= 20): missed on the schematic; pm 65.09 deg (>= 55): met on the schematic; ugf_flat_stretch 30.61 % (<= 10, stretch): missed on the schematic |
| fast_res_wcs | step | settle_us = 3.1139, step_mv = 498.35, final_mv = 750.97 | settle 3.114 us (<= 15): met on the schematic; settle_stretch 3.114 us (<= 6, stretch): met on the schematic |
| fast_res_wcs | rdac | tap_err_lsb = 0.079618, gain_err_lsb = 0.041033, tap_inl_lsb = 0.081228, rpath_mid_kohm = 326.5, iref_ua = 0.92379, tree_settle_us = 1.0898, ipd_vdd_a = -3.8089e-09, ipd_vref_a = 1.0333e-10, ipd_na = 3.7056 | no row |
| fast_res_wcs | handover | vbs_rev_min_mv = 110.11, vsd_tail1_min_mv = 155.04, vos_span_mv = 6.5173, vin_pair2_v = 0.89843 | handover_vbs 110.1 mV (>= 0, project): met on the schematic |
| slow_res_bcs | ipd | ion = 6.9564e-06, ioff = 4.5519e-10, idig = -1.0679e-09, vout_on = 0.9962, ipd_na = 0.45519, ion_ua = 6.9564, idvdd_na = 1.0679 | ipd 0.4552 nA (<= 100): met on the schematic |
| slow_res_bcs | loop | a0_db_code8 = 44.084, a0_db_code255 = 62.086, ugf_dev_pct = 28.388, ugf_dev_at_v = 1.03, pm_deg = 73.407, pm_at_v = 0.05, ugf_khz = 371.3, ugf_min_khz = 265.9, ugf_max_khz = 420.5, a0_min_db = 50.236, a0_at_v = 1.03 | ugf_flat 28.39 % (<= 20): missed on the schematic; pm 73.41 deg (>= 55): met on the schematic; ugf_flat_stretch 28.39 % (<= 10, stretch): missed on the schematic |
| slow_res_bcs | step | settle_us = 5.261, step_mv = 499.44, final_mv = 750.19 | settle 5.261 us (<= 15): met on the schematic; settle_stretch 5.261 us (<= 6, stretch): met on the schematic |
| slow_res_bcs | rdac | tap_err_lsb = 0.048173, gain_err_lsb = 0.048173, tap_inl_lsb = 0.0013012, rpath_mid_kohm = 1072.4, iref_ua = 1.1905, tree_settle_us = 1.0098, ipd_vdd_a = -1.446e-11, ipd_vref_a = 1.9481e-13, ipd_na = 0.014265 | no row |
| slow_res_bcs | handover | vbs_rev_min_mv = 38.728, vsd_tail1_min_mv = 123.02, vos_span_mv = 0.64385, vin_pair2_v = 0.50932 | handover_vbs 38.73 mV (>= 0, project): met on the schematic |
| fast | linearity | inl_lsb = 0.37497, inl_code = 64, dnl_lsb = 0.066849, dnl_code = 128, gain_err_pct = -0.41972, offset_mv = 3.9835, tap_inl_lsb = 0.054947 | inl 0.375 LSB (<= 1): met on the schematic |

## Failed or not run

- slow_cold, loop: signoff exited 1, ugf_flat missed on the schematic, ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_cold, rdac: signoff exited 1, no figure printed. signoff printed: rdac slow: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/slow_cold/rdac/spec/rdac/slow/run.log
- fast_low, ipd: signoff exited 1, ipd missed on the schematic.
- fast_low, loop: signoff exited 1, ugf_flat missed on the schematic, ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- fast_cold, ipd: signoff exited 1, ipd not measured, no figure printed. signoff printed: ipd fast temp=-20.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.75052e-05, timestep = 1.25e-19: trouble with node "vref", tran simulation(s) aborted and 1 more; see build/crossings/fast_cold/ipd/spec/ipd/fast_temp_-20.0/run.log
- fast_cold, loop: signoff exited 1, ugf_flat missed on the schematic, ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_hot, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- typ_rc_wcs, loop: ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- typ_rc_wcs, step: settle_stretch missed on the schematic (stretch, gates nothing).
- typ_rc_bcs, ipd: signoff exited 1, ipd not measured, no figure printed. signoff printed: ipd typ_rc_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.55054e-05, timestep = 1.25e-19: trouble with node "ibias", tran simulation(s) aborted and 1 more; see build/crossings/typ_rc_bcs/ipd/spec/ipd/typ_rc_bcs/run.log
- typ_rc_bcs, loop: signoff exited 1, ugf_flat missed on the schematic, ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- fast_res_wcs, ipd: signoff exited 1, ipd missed on the schematic.
- fast_res_wcs, loop: signoff exited 1, ugf_flat missed on the schematic, ugf_flat_stretch missed on the schematic (stretch, gates nothing).
- slow_res_bcs, loop: signoff exited 1, ugf_flat missed on the schematic, ugf_flat_stretch missed on the schematic (stretch, gates nothing).

## Low codes

The buffer's offset at low codes (review case FR7) shows in the loop gain at code 8 and in the linearity bench's offset (the endpoint line through codes 8 and 255, taken at code 0), at every crossing where those benches ran.

| crossing | figures |
|---|---|
| slow_cold | loop a0_db_code8 = 41.961, loop a0_db_code255 = 61.342 |
| fast_low | loop a0_db_code8 = 28.204, loop a0_db_code255 = 62.401, linearity offset_mv = 4.2186, linearity inl_lsb = 0.40559 |
| fast_cold | loop a0_db_code8 = 41.411, loop a0_db_code255 = 81.256 |
| slow_hot | loop a0_db_code8 = 35.393, loop a0_db_code255 = 74.999 |
| typ_rc_wcs | loop a0_db_code8 = 36.198, loop a0_db_code255 = 74.512 |
| typ_rc_bcs | loop a0_db_code8 = 39.926, loop a0_db_code255 = 75.473 |
| fast_res_wcs | loop a0_db_code8 = 24.688, loop a0_db_code255 = 75.648 |
| slow_res_bcs | loop a0_db_code8 = 44.084, loop a0_db_code255 = 62.086 |
| fast | linearity offset_mv = 3.9835, linearity inl_lsb = 0.37497 |
