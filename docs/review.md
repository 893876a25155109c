# Nutrad -- review table

The plan's design review (one round, by reading) found DR1 to DR11; each row names the test or
run that shows it mended and its status on 2026-12-25. All runs are on the schematic. A second
review's cases are in doc/design_review.rst.

| # | finding | test or run | status |
|---|---|---|---|
| DR1 | output stage had no off control | buf_out's OFF (MOFF on O1, sink gate cut and grounded); ipd entered from ON at code 255 | built; the ipd transient stops at the PD edge (pending); a DC operating point in power-down at fast gives 27.5 nA |
| DR2 | bulk-drive factor far below 1/3 | benches/gmb.sp (one device, W/L = 10/2 um): gmb/gm = 0.179 typ, 0.171 slow, 0.193 fast at 0.1 uA and V_REV = 0.1 V; pair 2 at 0.625 uA a device against pair 1's 0.1 uA, 100 um2 each | measured and applied; offset sigma 2.76 mV over 30 samples (met) |
| DR3 | plain Miller makes UGF fall near the rails | Cc from VOUT to F1 (the output-side cascode source); loop at 0.05 V and VDD - 0.05 V | built; UGF rises ~8 % at 0.05 V (CC node impedance); ugf_flat 14.1 / 25.2 / 22.6 %: slow and fast pending |
| DR4 | hand-over could be stepped over; slow overlap thin | loop grid 10 mV with 0.5 V on it (post/loop.py refuses another grid); handover 5 mV sweep: vbs_rev_min 55.4 / 32.8 / 82.6 mV, tail V_SD >= 124 mV | met at three corners |
| DR5 | wake-up overshoot not designed | output gm for p2 >= 3 x UGF; PM 66-71 deg; wake prints overshoot_lsb | 6.7 LSB at code 8, typ (stretch row, printed) |
| DR6 | READY was a blind count | wake prints ready_err_lsb | 0.13 LSB at typ (met); slow and fast pending |
| DR7 | model comparison circular | model bench to run the analog top apart | model not built (pending) |
| DR8 | current over 9 uA at code 255 | iq at codes 8, 128, 255 from a transient | 6.80 uA (met) |
| DR9 | INL budget of the buffer | loop a0 at codes 8 and 255: 39.7 / 75.8 dB (typ); linearity | INL 0.063 / 0.064 / 0.319 LSB (met) although code 8's loop gain is short of the 72 dB plan |
| DR10 | speed budget lines wrong | step at three corners: 8.56 / 8.88 / 3.38 us | met (15 us); stretch 6 us missed at typ and slow |
| DR11 | CI could not fit 30 minutes | linearity as a command bench of two DC sweeps (string, then buffer: ~1 min a run); clock stopped after the wake-up | CI 24 min on 8 cores |
