# Nutrad -- review table

The plan's design review (one round, by reading) found DR1 to DR11; each row names the test or
run that shows it mended and its status on 2026-12-25. All runs are on the schematic. A second
review's cases are in doc/design_review.rst.

| # | finding | test or run | status |
|---|---|---|---|
| DR1 | output stage had no off control | buf_out's OFF (MOFF on O1, sink gate cut and grounded); bench ipd enters power-down from ON at code 255 | built; ipd not run through yet (macro transient, pending) |
| DR2 | bulk-drive factor far below 1/3 | benches/gmb.sp (one device, W/L = 10/2 um): gmb/gm = 0.179 typ, 0.171 slow, 0.193 fast at 0.1 uA and V_REV = 0.1 V (0.178/0.170/0.189 at 0.8 uA); pair 2 runs at 0.625 uA a device against pair 1's 0.1 uA, 100 um2 each; offset bench | measured and applied; offset sigma 2.42 mV over 30 samples at typ (row met) |
| DR3 | plain Miller makes UGF fall near the rails | Cc from VOUT to F1 (the output-side cascode source, CC); loop at 0.05 V and VDD - 0.05 V | built; UGF rises ~8 % at 0.05 V (CC node impedance, docs/failures.md), ugf_flat fast 22.9 % pending |
| DR4 | hand-over could be stepped over; slow overlap thin | loop grid 10 mV with 0.5 V on it (post/loop.py refuses another grid); handover bench 5 mV sweep: vbs_rev_min 55.4 / 32.8 / 81.3 mV, tail V_SD >= 124 mV | met at three corners |
| DR5 | wake-up overshoot not designed | output gm sized for p2 >= 3 x UGF; PM 67-71 deg; wake prints overshoot_lsb | wake bench not run through yet (pending) |
| DR6 | READY was a blind count | wake prints ready_err_lsb (project row) | pending with wake |
| DR7 | model comparison circular | model bench to run the analog top apart | model not built (pending) |
| DR8 | current over 9 uA at code 255 | iq at codes 8, 128, 255 from a transient | pending with the macro transient |
| DR9 | INL budget of the buffer | loop prints a0 at codes 8 and 255: 39.7 / 75.8 dB (typ); handover prints the offset spread 1.3 / 0.9 / 2.6 mV (typ/slow/fast) | code 8's loop gain is short of the 72 dB plan; linearity pending |
| DR10 | speed budget lines wrong | step at three corners: 8.55 / 8.86 / 3.49 us | met (15 us); stretch 6 us missed at typ and slow |
| DR11 | CI could not fit 30 minutes | linearity as one DC sweep | the sweep of the analog top runs ~12 s a code: not yet in CI (pending) |
