# Buffer output stage

The output stage (`spice/buf_out.sp`) is a common-source PMOS with an NMOS current sink and a
Miller capacitor of cap_cmim from VOUT to the CC node of the summing stage. It drives 5 pF and
1 MOhm to within 50 mV of either rail.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| O1 | in | drive from the summing stage |
| CC | in | compensation node (F1 of the summing stage) |
| VOUT | out | buffer output |
| OFF, OFFB | in | output stage off (OFF high), and its complement |
| NB | bias | NMOS mirror gate |
| EN | in | high = on |

## Output device and compensation

The output PMOS sources the load current (1 uA into 1 MOhm near full scale) plus the sink's
current. Its size is a compromise between the two ends of the range. Its Vsg sets O1, and the
summing stage's cascoded load needs about 0.24 V between O1 and VDD. At fast and 31 mV, where
the device carries only 0.65 uA, W/L = 12 gives exactly that. A wider device (20/0.5 um in
four fingers) gives 0.20 V there and leaves the cascoded load in triode (about 30 dB of loop
gain at fast). Near VDD - 50 mV the device works in triode, and there a dense one loses gm: at W/L = 4
and L = 1 um the unity-gain frequency at VDD - 0.05 V fell 6 to 7 % below that of the wide
device at typ and slow, and at W/L = 12 and L = 0.5 um it stays within 1 % (scratch loop runs on
the schematics). With the cascode compensation the phase margin is 77.9 to 81.9 deg (loop
bench, buf_in and buf_out extracted).

The Miller capacitor goes from VOUT to CC (indirect, or cascode, compensation), and the
unity-gain frequency is gm1 / (2 pi Cc). Plain Miller compensation to O1 would lose loop gain
where the output device leaves saturation within 50 mV of a rail, and the unity-gain frequency
would fall there. The capacitor's top plate is on CC and its bottom plate, with the larger
parasitic, on the driven VOUT.

Cc is 1.2 pF (a 28.3 um square). Pair 1's 0.2 uA tail slews it at about 0.17 V/us; at 1.5 pF
the 64 to 192 step took 6.1 to 6.3 us at typ and slow, over the specification's 6 us stretch,
and at 1.2 pF it takes 3.3 to 4.1 us with the phase margin above 75 deg at every corner
(step bench, buf_in and buf_out extracted). A smaller Cc would raise the unity-gain frequency towards the output pole.

## Off and the sink

OFF high (not EN, or CLAMP) pulls O1 to VDD, so the output device sources nothing while the soft
clamp holds VOUT at ground.

The sink's gate follows EN, not OFF. It sits on NB from the start of the bias phase, where the
sink helps the clamp hold VOUT low, so the clamp's release loads no bias line. At the first cut
the sink's grounded gate was joined to NB at the release, NB dropped for about two microseconds
and the wake-up to code 8 overshot by several LSB. In power-down a minimum NMOS on a local EN
inverter grounds the sink's gate.
