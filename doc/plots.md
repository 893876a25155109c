# Datasheet plots

The datasheet's curves are drawn by `post/plots.py` from the records that `make plots` leaves in
`build/plots`. Each bench runs as `signoff sim signoff/nutrad.toml BENCH --corner C -j 1
--samples 0 --out build/plots/BENCH_C`, so buf_in and buf_out are extracted (signoff's default)
and rdac, bias, buf_fold and the sequencer are schematics. No plot comes from the model.

The wake bench runs first and alone, because it runs three ngspice side by side. The linearity
runs (two ngspice each) and the one-ngspice runs then go in two chains side by side, one run of
each chain at a time, so that no more than three ngspice run at once. Beside each run folder
make leaves its printed output (`.log`), its wall time (`.time`) and the commit of its sources
(`.commit`), which is the last commit that changed a file the records come from. The script
names that commit, the bench, the corners and the netlists in the line under each plot. It
fails, naming the file, on a missing or garbled record, and then writes no PNG at all.

The PNGs are generated files, committed with their generator. The layout pictures
(`buf_in_layout.png`, `buf_out_layout.png`) come from `make layout-png` and are not part of this
target.

## Plots

Every PNG below was made by `make plots` from a clean `build/plots` on 2026-12-27, with the
sources at commit c57e8c8de4a5, buf_in and buf_out extracted and the other blocks as schematics.

| PNG | bench | corners | content |
|---|---|---|---|
| `inl_dnl.png` | linearity | typ, slow, fast | INL and DNL against code, endpoint line through codes 8 and 255, composed from `lin_tap.dat` and `lin_buf.dat` by `post/linearity.py` |
| `loop_ugf_pm.png` | loop | typ, slow, fast | UGF relative to its value at 0.5 V, and the phase margin, against the input level (`post/loop.py` at each level) |
| `step.png` | step | typ, slow, fast | the 64 to 192 code step, VOUT and its distance from final in LSB |
| `wake.png` | wake | typ | wake-up from power-down at codes 255 and 8, with PD and READY |
| `wake_current.png` | wake | typ | supply current through OFF, BIAS, SETTLE and ON, with its mean in each mode |
| `noise.png` | noise | typ | output noise density at code 128, the tap's density and sqrt(4kT Re Z) of the tap |

Wall time of each run, with up to three ngspice running:

| run | wall time |
|---|---|
| wake at typ | 771 s |
| linearity at typ, slow, fast | 102, 142, 62 s |
| loop at typ, slow, fast | 58, 287, 36 s |
| step at typ, slow, fast | 40, 42, 24 s |
| noise at typ | 31 s |
| whole target | 1298 s |

## Current per mode

The wake record holds the currents of the VDD, VREF and DVDD sources beside VOUT, READY and PD.
Adding them changed no figure of the wake bench at typ (every printed figure equal to nine
digits), and the first four columns of each record came out identical with and without them.
READY's rise is read off the record. BIAS and SETTLE start 26 and 18 CLK periods before it,
because the sequencer moves only on rising CLK edges. The means are time-weighted over each
mode, at typ:

| mode | VDD + VREF, code 255 | VDD + VREF, code 8 | DVDD, code 255 |
|---|---|---|---|
| OFF | -0.5 nA (see below) | -0.5 nA | 611 nA |
| BIAS | 3.10 uA | 3.11 uA | 726 nA |
| SETTLE | 7.58 uA | 5.27 uA | 708 nA |
| ON | 7.52 uA | 5.25 uA | 39.0 nA |

The OFF figure is not the power-down current. READY rises about 6 ns after its clock edge, so
the OFF window, which ends 26 periods earlier, takes in the first nanoseconds of EN's rise,
where the supply current swings between -88 and +250 uA. Read off the same record at code
255, the mean from its start to 1.5 us after PD falls, before EN's edge, is 1.86 nA
(doc/failures.md).

The DVDD current is that of the sequencer with the bench clock running. The bench clock stops
after 30 periods, early in ON, so the ON figure is mostly leakage.

## Noise estimate

The noise bench (`benches/noise.sp`) runs ngspice's small-signal `.noise` on the string, tree
and buffer in unity gain at code 128, loaded by 5 pF and 1 MOhm. VREF and IBIAS are ideal
sources. The figures are an estimate from `.noise` at the operating point. ngspice has no
periodic noise analysis, so nothing from the sequencer's clock or any other large-signal effect
is included. The bench does not set KLU, because ngspice refuses a noise analysis under it.

| figure | value | unit |
|---|---|---|
| vn_nv_rthz_1k (output density at 1 kHz) | 1299 | nV/rtHz |
| vn_nv_rthz_10k | 544 | nV/rtHz |
| vn_nv_rthz_100k | 391 | nV/rtHz |
| vn_uv_rms (output, integrated 10 Hz to 1 MHz) | 331 | uV rms |
| tap_nv_rthz_100k (at the buffer's input) | 82.4 | nV/rtHz |
| tap_4ktr_nv_rthz_100k (sqrt(4kT Re Z) of the tap) | 77.1 | nV/rtHz |
| tap_thermal_ratio | 1.068 | |
| rtap_kohm (Re Z of the tap at 10 Hz) | 359 | kOhm |

331 uV rms is 0.085 LSB. The buffer sets the output noise. A one-off run of the same deck with
a noise summary at every point (outside `make plots`), on the circuit before the input stage's
and the summing stage's repairs, split the output density by block as below; it was not run
again on the current circuit:

| source | 1 kHz | 100 kHz |
|---|---|---|
| buf_fold PMOS loads | 1017 nV/rtHz | 279 nV/rtHz |
| buf_fold NMOS sinks | 451 nV/rtHz | 231 nV/rtHz |
| buf_in | 249 nV/rtHz | 108 nV/rtHz |
| bias | 13 nV/rtHz | 130 nV/rtHz |
| rhigh string | 66 nV/rtHz | 63 nV/rtHz |
| tree and code drivers | 45 nV/rtHz | 45 nV/rtHz |

The fold's devices are flicker-dominated below about 10 kHz.

We checked that the kit's rhigh resistors make thermal noise before trusting the figure. At
code 128 the tap sees 64 units of 3.9 kOhm in parallel halves, and 4kTR of 250 kOhm at 27 C is
64 nV/rtHz, against the 63 nV/rtHz of the string's units at the output at 100 kHz in the
one-off run. In the bench itself, the tap's `.noise` density at 100 kHz is 1.068 times
sqrt(4kT Re Z) of the tap (`tap_thermal_ratio`), where Re Z includes the tree's switches. The
rhigh units also carry flicker noise, which raises the tap to 144 nV/rtHz at 10 Hz.
