# Real-number model

The model (`model/nutrad_model.sv`, module `nutrad_model`) stands in for the macro in logic
simulation. It runs in Icarus (`iverilog -g2012`) with the sequencer's own RTL
(`rtl/nutrad_seq.sv`), which it instantiates for EN, CLAMP and READY, so its modes and timing
are those of the sequencer. Its analog behaviour comes from a parameter file that block runs of
the transistors write at one corner (`benches/model_params.py`, function `write_params`).

## Ports and parameters

| port | direction | type | function |
|---|---|---|---|
| CLK | in | logic | sequencer clock |
| PD | in | logic | power-down, high = off |
| D[7:0] | in | logic | code |
| VREF | in | real | reference (V) |
| VOUT | out | real | output (V), updated every T_STEP_NS |
| READY | out | logic | the sequencer's READY |
| IDD | out | real | current from VDD and VREF together (A) |

| parameter | default | meaning |
|---|---|---|
| PARAMS | "nutrad_model.params" | parameter file |
| N_BIAS, N_SETTLE | 8, 18 | passed to the sequencer |
| T_STEP_NS | 10.0 | update step of VOUT (ns) |
| V_OS | 0.0 | mismatch offset added at VOUT (V) |

## Equations

The output moves toward a target that depends on the code and VREF:

    target = VREF x code / 256 + e_string(code) + e_buf(v_tap) + V_OS
    e_string(code) = (v_tap,table(code) - VREF_table x code / 256) x VREF / VREF_table
    v_tap = VREF x code / 256 + e_string(code)
    e_buf(v) = VOUT_buf(v) - v, linear between the points of the buffer's transfer

- v_tap,table is the tap voltage of the string and tree alone at each code, at the table's
  VREF. Codes below the table's first code (8) take that code's string error.
- VOUT_buf is the buffer and bias alone in unity gain. Outside its sweep the error at the
  nearer end holds.
- With EN high and CLAMP low (SETTLE and ON), every step of dt = T_STEP_NS moves VOUT by
  (target - VOUT)(1 - exp(-2 pi UGF dt)), limited to slew_up x dt upward and slew_down x dt
  downward. A large step is therefore slew-limited and ends as a single pole of
  tau = 1 / (2 pi UGF).
- With CLAMP high or EN low (OFF and BIAS) the output stage is off and VOUT decays to ground
  as exp(-dt / tau_clamp), which also holds it there in BIAS.
- IDD is the file's current of the mode: OFF (EN low), BIAS (CLAMP high), SETTLE (READY low)
  and ON.
- A code with an unknown bit leaves VOUT where it is. Before PD is first high the
  sequencer's state is unknown, as in the macro, and VOUT stays at 0 V.

The model reads its file at time 0. A missing file, a missing, repeated or unknown key, a
garbled line (a word after the numbers included), a gap in the codes or a buffer input that
does not rise ends the simulation with `$fatal`.

## Parameter file

One entry a line, SI units, `#` starting a comment line. `write_params(path)` runs the three
decks side by side at the corner that signoff passes (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`)
and raises `decks.DeckError` on any failure.

| key | unit | block run | how |
|---|---|---|---|
| vref_table_v | V | | the corner's `vref` |
| tap CODE V | V | `lin_tap.sp`: string and tree alone, DC sweep of codes 8 to 255 | tap voltage |
| buf VIN VOUT | V | `lin_buf.sp`: buffer and bias alone in unity gain, DC sweep in 1 mV steps | output against input |
| slew_down_v_per_s | V/s | `model_dyn.sp` | 30 % to 70 % of the step from code 192 to 64 |
| slew_up_v_per_s | V/s | `model_dyn.sp` | 30 % to 70 % of the step from code 64 to 192 |
| ugf_hz | Hz | `model_dyn.sp` | ln 9 / (2 pi t_r), t_r the 10 % to 90 % rise of the step from 192 to 196 |
| tau_clamp_s | s | `model_dyn.sp` | from the OFF edge to VOUT at 1/e of its value there (from code 196) |
| idd_off_a | A | `model_dyn.sp` | mean over 0.5 to 2 us, OFF |
| idd_bias_a | A | `model_dyn.sp` | mean over the last 2 us of 6 us in BIAS |
| idd_settle_a | A | `model_dyn.sp` | mean over the 12 us from the clamp's release at code 255, the rise from ground included |
| idd_on_a | A | `model_dyn.sp` | mean over 3 us at code 255, settled |

`model_dyn.sp` is the connected analog top (5 pF and 1 MOhm) with EN, CLAMP and the code
driven through the modes by the bench (OFF 2 us, BIAS 6 us, then ON at 255, 192, 64, 192 and
196, then OFF), every edge in ten 1 ns segments. Currents are averages over a transient,
never from an operating point. No block run gives the offset's sigma, so the file carries
none and V_OS stays a parameter; the offset bench's figure is the one to draw it from.

## Model bench

The command bench `model` (`benches/model.py`) compares the model with the transistors:

1. `write_params` makes the parameter file in the run folder.
2. The connected analog top (`benches/model_top.sp`) runs apart from the block runs, as
   four transients (codes 8 to 90, 91 to 172, 173 to 213 and 214 to 255) side by side with the
   parameter decks. Each starts in power-down, enables at 2 us, holds its first code until
   30 us (60 us for the decks that start higher) and then steps one code every 2 us, or 4 us
   where six or more bits change (codes 32, 64, ... 224). VOUT at a code is the mean over the
   last 0.5 us of its hold, and the two last 0.5 us windows must agree within 0.05 LSB.
3. The model runs in Icarus (`model/tb_model_codes.sv`): a wake-up at code 255 from PD
   falling, every code from 8 to 255 held 5 us (20 us for the first), and the step from
   64 to 192.
4. `post/model.py` prints the figures.

Three problems of the bench were met at typ:

- DC sweeps of the connected top did not converge. Whole-code steps failed at almost every
  code, quarter-code steps with the bits ramped between codes failed at 63 to 64, and fresh
  operating points failed at most codes other than 8. The transient is the fallback.
- With the first code held 20 us after the enable, the first codes of a deck that started at
  code 91 or 173 read up to 0.19 LSB off the model (code 173), from the slow tail of the
  wake-up. A deck that starts inside the buffer's hand-over range now holds its first code
  60 us.
- The transistor side sets the bench's time in CI. Three decks holding every code 2.5 us
  took 1111 s of CPU at typ, one deck from code 8 816 s (0.043 LSB). With 2 us everywhere,
  code 128 (all eight bits change) moved 0.082 LSB between its last two windows and every other
  code under 0.04 LSB, hence the longer hold at the large carries.


| figure | definition | unit |
|---|---|---|
| inl_err_lsb | largest code-by-code difference of the model's and the transistors' endpoint INL, codes 8 to 255 (row model_inl) | LSB |
| inl_err_code | its code | |
| inl_lsb, dnl_lsb | the model's endpoint INL and DNL | LSB |
| top_inl_lsb, top_dnl_lsb | the transistors' | LSB |
| offset_err_mv | model less transistors at code 8 | mV |
| settle_us | the model's 64 to 192 step, settled to 0.5 LSB as the step bench defines it | us |
| wake_us | the model's wake-up at code 255, PD falling to READY with VOUT within 0.5 LSB (as the wake bench) | us |
| iq_ua | the model's IDD in ON | uA |
| ipd_na | the model's IDD in OFF | nA |
| top_cpu_s | ngspice's analysis time of the transistor decks, summed | s |

Because the parameters come from the string and the buffer apart, tree leakage or input
loading of the tap that shows only in the connected top moves inl_err_lsb.

## Limits

- The buffer's transfer is static. Ringing, glitches at code changes, the tree's settling
  apart from the small step, and a load other than 5 pF and 1 MOhm are not modelled.
- One slew rate each way. In the wake-up at code 255 at typ, 12 us after PD falls, the wake
  record reads 471 mV and the model 466 mV, and both are within 4 mV of final by 15.5 us (the
  model bench's wake record against the CI run's wake bench record, read side by side).
- One exponential for the clamp, while the clamp device is in saturation for the first part
  of the decay.
- The current in each mode is one number. ON is taken at code 255, where the load draws most,
  and SETTLE averages the rise from ground to code 255.
- The file holds one corner. The model is only as good as the decks at that corner.

## Results

Every figure below is from the model bench in the CI run of commit c57e8c8 (`.ci/run` on a
clean clone, `signoff run signoff/nutrad.toml`), at typ, with buf_in and buf_out extracted and
rdac, bias and buf_fold as schematics. The transistor side and the parameter decks are that
netlist; the model's figures are the model's, run from the file those decks wrote. The bench
took 749 s of wall time there, beside the other benches.

| figure | value | from |
|---|---|---|
| inl_err_lsb (row model_inl, at most 0.3) | 0.024 LSB at code 149 | model against transistors |
| inl_lsb, dnl_lsb | 0.016, 0.017 LSB | model |
| top_inl_lsb, top_dnl_lsb | 0.017, 0.021 LSB | connected top, transient holds |
| offset_err_mv | -0.0005 mV | model less transistors at code 8 |
| settle_us | 3.49 us | model |
| wake_us | 27.5 us | model (READY sets it) |
| iq_ua | 7.52 uA | model (the file's ON current at code 255) |
| ipd_na | 1.97 nA | model (the file's OFF current) |
| top_cpu_s | 2301 s | ngspice's analysis time of the four transistor decks, beside the other benches |

The parameter file of that run:

| key | value |
|---|---|
| slew_up_v_per_s | 0.187 V/us |
| slew_down_v_per_s | 0.260 V/us |
| ugf_hz | 485 kHz |
| tau_clamp_s | 0.46 us |
| idd_off_a, idd_bias_a | 1.97 nA, 4.81 uA |
| idd_settle_a, idd_on_a | 7.63 uA, 7.52 uA |

The model settles faster than the transistors (the step bench reads 4.07 us at typ); the step
records were not compared point by point. The OFF current, 1.97 nA, is the mean over 0.5 to 2 us
of the dynamics deck; the wake record at typ reads 1.86 nA in OFF away from its edges
(doc/plots.md). The ipd bench's figure at fast is the one the datasheet gives. Only typ was
run; slow and fast were not.
