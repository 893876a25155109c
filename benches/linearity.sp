* Nutrad -- linearity bench: the string and tree, then the buffer, each as one DC sweep (DR11)
* The analog top as one DC sweep of the code needed gmin stepping at almost every code (~12 s a
* code, over an hour a corner: docs/failures.md), while each half alone sweeps quickly. The
* buffer's input draws no DC current (a gate and a reverse-biased well), so the bench sweeps:
*   1. rdac alone, codes 8..255 as one DC sweep of a code source decoded on the bench side into
*      D0..D7 (each through 1 kOhm), every point from the last: VTAP(code) -> lin_tap.dat;
*   2. buffer and bias in unity gain (5 pF || 1 MOhm), input from a source swept in 0.5 mV
*      steps over the taps' range: VOUT(VIN) -> lin_buf.dat;
* and post/linearity.py --composed reads VOUT(code) = VOUT(VTAP(code)) by interpolation, then
* INL and DNL (endpoint fit over codes 8..255). Bench lincheck holds the composition to the
* connected analog top at five codes (project row lincheck.top_err_lsb).
* VREF through 10 ohm with 100 pF at the pin, IBIAS 200 nA, EN high and CLAMP low (ON).
.include $ROOT/spice/buffer.sp
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
ibias vdd ibias {ibias}
ven   en 0 {vdd}
vcl   clamp 0 0
vcode code 0 8
bd0 d0s 0 v = {vdd}*(floor(v(code)/1+1e-6) - 2*floor(v(code)/2+1e-6))
bd1 d1s 0 v = {vdd}*(floor(v(code)/2+1e-6) - 2*floor(v(code)/4+1e-6))
bd2 d2s 0 v = {vdd}*(floor(v(code)/4+1e-6) - 2*floor(v(code)/8+1e-6))
bd3 d3s 0 v = {vdd}*(floor(v(code)/8+1e-6) - 2*floor(v(code)/16+1e-6))
bd4 d4s 0 v = {vdd}*(floor(v(code)/16+1e-6) - 2*floor(v(code)/32+1e-6))
bd5 d5s 0 v = {vdd}*(floor(v(code)/32+1e-6) - 2*floor(v(code)/64+1e-6))
bd6 d6s 0 v = {vdd}*(floor(v(code)/64+1e-6) - 2*floor(v(code)/128+1e-6))
bd7 d7s 0 v = {vdd}*(floor(v(code)/128+1e-6) - 2*floor(v(code)/256+1e-6))
r0 d0s d0 1k
r1 d1s d1 1k
r2 d2s d2 1k
r3 d3s d3 1k
r4 d4s d4 1k
r5 d5s d5 1k
r6 d6s d6 1k
r7 d7s d7 1k
xdac vref 0 vdd en d0 d1 d2 d3 d4 d5 d6 d7 vtap rdac
ctap vtap 0 0.3p
vin   inp 0 0.5
xbias vdd 0 ibias en clamp vout off offb nb pb vcn vsw bias
xbuf  vdd 0 inp vout vout off offb nb pb vcn vsw buffer
cl vout 0 5p
rl vout 0 1meg
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

save vtap vout vrefs
dc vcode 8 255 1
wrdata lin_tap.dat v(vtap)
let vtop = v(vrefs)[0] + 0.01
set vtops = "$&vtop"
dc vin 0.015 $vtops 0.0005
wrdata lin_buf.dat v(vout)
.endc
.end
