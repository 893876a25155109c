# Measurements

Each bench prints its figures as `name = number`. Plain decks compute them with ngspice's own
`meas` and `let`, and the scripts in `post/` compute the rest from the tables that a deck writes
with `wrdata`. LSB is VREF / 256 throughout. Codes run from 8 to 255 wherever an endpoint line
is fitted.

## Reading the tables

The decks write their tables under `wr_singlescale` and `wr_vecnames`: one header line of column
names (the first is the scale: time, frequency or the sweep), then rows of numbers. Under
`appendwrite` the header is written again before each later block, and such repeats are
skipped. Every other line must be a row of as many finite numbers as the header has names.

A script fails, with a message and exit status 1, on a missing or empty file, a missing column,
a garbled row, or a record that does not allow the figure (too short, not settled, a step that
never happens). It then prints no figure at all, never a zero in place of one.

Two rules are shared by the transient scripts:

- The final value is the time-weighted mean over the last 2 % of the record. Every sample of the
  last 10 % must lie within 0.1 LSB of it, and the least-squares slope over those 10 % (on a
  uniform grid) must be at most 0.005 LSB/us. A slow tail can pass the first test alone: a
  drift of 0.02 LSB/us stays within 0.1 LSB over the last 5 us of a 50 us record.
- A settling time ends at the last time that the output is more than 0.5 LSB from its final
  value, interpolated to the edge of the band. An output that never leaves the band is an
  error.

A digital signal's threshold is half of its own highest value.

## step (post/step.py)

The deck writes `step.dat` (time, v(vout), v(dstep)). The step's time t0 is the one crossing of
v(dstep) through half of its swing.

| figure | definition | unit |
|---|---|---|
| settle_us | settling time from t0 to 0.5 LSB of the final value | us |
| step_mv | final value less VOUT at the last sample before t0 (signed) | mV |
| final_mv | final value | mV |

## wake (post/wake.py)

The command bench writes one `wake_<code>.dat` a code (time, v(vout), v(ready), v(pd), and the
supply currents i(vdd), i(vref), i(vdvdd) for the datasheet's current plot, the tap and pair 2's
nodes S2, G2, WR and p2d, which no figure uses). Codes 255 and 8 run for 50 us and the hand-over
code for 100 us, so that its record settles by the shared rule. PD must
fall exactly once, at t_pd, and READY's first rise after it is t_rdy. READY's high must reach half
of PD's.

| figure | definition | unit |
|---|---|---|
| wake_us | the later of t_rdy and the settling time to 0.5 LSB, less t_pd | us |
| ready_err_lsb | distance of VOUT at t_rdy from the final value | LSB |
| overshoot_lsb | largest excursion past the final value after t_pd, in the direction of the wake (0 if none) | LSB |

Each is the worst over the codes, and each code's own is printed with the code appended
(wake_us_255).

## func (post/func.py)

The deck writes `func.dat` (time, v(vout), v(ready), v(code)), where v(code) is the bench's code
as a voltage equal to the code number (0 in power-down). From READY's first rise on, a segment
is a run of two or more samples whose code stays within 0.01 of the run's first sample. Its code
must be an integer from 0 to 255 within 0.01, and code 0 segments are not judged. A segment's
value is the time-weighted mean of VOUT over its last 5 % (at least 3 samples), where READY must
be high. Codes 8 and 255 and at least one other must appear. The endpoint line runs through the
last values at codes 8 and 255.

| figure | definition | unit |
|---|---|---|
| err_lsb | largest distance of a segment's value from the endpoint line, in LSB of the line's slope; 256 for a segment with READY low | LSB |
| err_code | code of that segment (the first on a tie) | |
| slope_mv | slope of the endpoint line | mV per code |
| vout_\<code\>_mv | each segment's value (a code's later segments get _2, _3) | mV |

## linearity (post/linearity.py)

The command bench composes two DC sweeps. `lin_tap.dat` holds the taps of the string and tree
alone against the code, and `lin_buf.dat` holds the buffer's output against its input, in unity
gain. VOUT at each code is read off the buffer's sweep at that code's tap voltage by linear
interpolation. The buffer's sweep must rise at every point, step by at most 2 mV and span every
tap. Each code from 8 to 255 must be present exactly once.

| figure | definition | unit |
|---|---|---|
| inl_lsb | largest \|V(k) - line(k)\| / slope over codes 8 to 255, line through codes 8 and 255 | LSB |
| inl_code | its code (the first on a tie) | |
| dnl_lsb | largest \|(V(k) - V(k-1)) / slope - 1\| over codes 9 to 255 | LSB |
| dnl_code | its code k | |
| gain_err_pct | (slope / (VREF / 256) - 1) x 100 | % |
| offset_mv | the endpoint line at code 0 | mV |
| tap_inl_lsb | inl_lsb of the taps alone | LSB |

## lincheck

| figure | definition | unit |
|---|---|---|
| top_err_lsb | largest \|VOUT of the connected analog top - VOUT of a separate buffer driven at the same VTAP\| over codes 255, 8, 64, 128 and 192 | LSB |
| top_err_lsb_\<code\> | the same at each code | LSB |

## loop (post/loop.py)

The deck writes `loop.dat` (frequency, vin, tre, tim), the loop gain T at each DC input level,
with levels in 10 mV steps. Rows are grouped by vin rounded to 0.1 mV. At each level T must be
real and positive at the lowest frequency, start above 1 and cross 1 exactly once going down.
The UGF is that crossing, interpolated linearly in log f and dB, and the phase margin is 180
degrees plus the unwrapped phase of T there. The levels must span 0.05 V to VDD - 0.05 V with no
gap above 10.5 mV, and 0.5 V must be one of them. On a tie the lowest level is named.

| figure | definition | unit |
|---|---|---|
| ugf_dev_pct | largest \|UGF / UGF(0.5 V) - 1\| x 100 over the levels | % |
| ugf_dev_at_v | its level | V |
| pm_deg | least phase margin | degree |
| pm_at_v | its level | V |
| ugf_khz | UGF at 0.5 V | kHz |
| ugf_min_khz, ugf_max_khz | least and largest UGF | kHz |
| a0_min_db | least \|T\| at the lowest frequency | dB |
| a0_at_v | its level | V |
| a0_db_code8, a0_db_code255 | \|T\| at 10 Hz with the input at codes 8 and 255 (printed by the deck) | dB |

## handover

A DC sweep of the buffer in unity gain, input 0.05 V to VDD - 0.05 V in 5 mV steps.

| figure | definition | unit |
|---|---|---|
| vbs_rev_min_mv | least well-to-source voltage of a pair-2 device while pair 2 carries current (switch diode within 80 mV of its highest value); positive is reverse | mV |
| vsd_tail1_min_mv | least source-drain voltage of pair 1's tail over the sweep | mV |
| vos_span_mv | spread of VOUT - VIN over inputs up to 1.0 V | mV |
| vin_pair2_v | input level where pair 2 starts to carry current (switch diode 80 mV below its highest value) | V |

## offset

| figure | definition | unit |
|---|---|---|
| vos_mv | VOUT - VTAP at code 192, DC; judged as the sigma of 30 mismatch samples | mV |
| vout_err_mv | VOUT - 192 / 256 x VREF | mV |

## iq and ipd

Currents are averages from a transient, never from an operating point. A record that stops
before its last window prints no figure.

| figure | definition | unit |
|---|---|---|
| iq_ua | largest of iq_ua_8, iq_ua_128 and iq_ua_255 | uA |
| iq_ua_\<code\> | current from VDD and VREF together, averaged over the last 10 us at the code (35-45, 65-75, 95-105 us) | uA |
| idvdd_ua (iq) | DVDD current over 95-105 us | uA |
| ipd_na | current from VDD and VREF together over 60-80 us, in power-down entered from ON at code 255 | nA |
| ion_ua | the same over 30-40 us, in ON | uA |
| idvdd_na (ipd) | DVDD current over 60-80 us | nA |

## rdac

| figure | definition | unit |
|---|---|---|
| tap_err_lsb | largest \|VTAP - code x VREF / 256\| over codes 0, 1, 8, 64, 127, 128, 192, 254 and 255, DC | LSB |
| gain_err_lsb | the same at code 255 | LSB |
| tap_inl_lsb | largest distance from the line through codes 8 and 255 over those codes, in LSB of its slope | LSB |
| rpath_mid_kohm | resistance back into VTAP at code 128, from a 5 nA probe | kOhm |
| iref_ua | current from VREF at code 255 | uA |
| tree_settle_us | code 64 to 192 (D7 rises): from the middle of D7's edge to the last time VTAP is more than 0.1 LSB from its DC value | us |
| ipd_na | current from VDD and VREF with EN low at code 255, averaged 20 us to 40 us after EN falls | nA |

## gmb

One PMOS of pair 2's shape, source at 0.6 V, drain at ground. The gate is solved for the drain
current, then gm and gmb come from 1 mV steps of gate and well.

| figure | definition | unit |
|---|---|---|
| gmb_gm | gmb / gm at 0.1 uA, well 0.1 V above the source | |
| gmb_gm_0 | the same with the well at the source | |
| gmb_gm_08u | the same at 0.8 uA, well 0.1 V above the source | |
| i_over_gm_mv_\<case\> | I / gm in each of the three cases | mV |
| vsg_\<case\>_v | the solved source-gate voltage | V |

## rhigh_mm

| figure | definition | unit |
|---|---|---|
| r_unit_kohm | resistance of the string unit, from its current at 1 V | kOhm |
| r_wide_kohm | the same for a unit of double width and equal resistance | kOhm |
| r_narrow_kohm | the same for a 1 um wide unit | kOhm |

## seqcheck

The sequencer's gate netlist alone. PD falls at 5 us and rises again at 33.3 us, in ON and
between clock edges. Times are taken at the 50 % crossings of DVDD.

| figure | definition | unit |
|---|---|---|
| en_us | PD fall to EN rise | us |
| clamp_us | PD fall to CLAMP fall | us |
| ready_us | PD fall to READY rise | us |
| off_ns | PD rise to the last of EN fall, CLAMP rise and READY fall | ns |
| idd_na | mean DVDD current over 5 whole clock periods in ON, from one period after READY rises | nA |

## model (post/model.py)

The figures of the model bench, the real-number model against the connected analog top, are
defined in doc/model.md (Model bench). model.inl_err_lsb is the largest code-by-code difference
of the two endpoint INLs over codes 8 to 255.

## seq (post/seq.py)

The command bench runs two Icarus testbenches and reads their logs (doc/seq.md, Verification).

| figure | definition | unit |
|---|---|---|
| failures | failed checks of benches/seq_check.sv | checks |
| checks | checks it made | checks |
| unknown_outputs | output bits of the RTL and the gate netlist that were X or Z at any time after PD first rose (benches/seq_reset.sv) | bits |

A log without its done line or a count, a count given twice, no check made, or a reset test
with no unknown output that did not run its three wake-ups in each netlist fails the bench.

## flow (flow/figures.py)

The stock flow's figures (doc/seq.md, Stock flow): setup_slack_ns and hold_slack_ns, the worst
over the slow and fast Liberty corners timed one at a time on the routed block, and
route_violations, left by detailed routing.

## noise

The noise deck's figures are a `.noise` estimate at code 128 (doc/plots.md, Noise estimate).

## opt (post/op_table.py)

The deck prints ngspice's `show` of every MOS device at each input level, and the script writes
`doc/buffer_op.md` (`make opt`). A level with no device, a row of the wrong length or a value
that is not a number fails.

| column | definition | unit |
|---|---|---|
| ids, vgs, vds, vdss | magnitudes as the model reports them; vdss is its saturation voltage | nA, mV |
| margin | \|vds\| - vdss | mV |
| region | off below 1 nA, saturated where the margin is positive, triode otherwise | |
| gm/ids | gm over ids | 1/V |
