* Nutrad -- model bench, transistor side: the connected analog top, DC sweeps of a decoded code
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
vib   vib 0 {vdd}
ibias vib ibias {ibias}
ven   en 0 {vdd}
vcl   clamp 0 0

* CODE
vcode code 0 8
* The sweep steps a quarter of a code, each bit moving linearly from its level at one code to
* its level at the next: whole-code steps of the connected top failed to converge at almost
* every code (gmin and source stepping, then ngspice's transient op), and half-code steps at
* the first. The points between codes are stepping stones and are not read. Even so the step
* from 63 to 64, with seven bits moving, failed, so each deck's sweep (codes first to last,
* from .csparam lines put before this one, with part naming its table) crosses its one carry
* of six or more bits (carry) in steps of a twentieth of a code. A sweep after the first
* starts from the last point of the one before.
.func whole(x) {floor(x + 1e-6)}
.func share(x) {x - floor(x + 1e-6)}
.func bit(n, w) {floor(n/w + 1e-6) - 2*floor(n/(2*w) + 1e-6)}
.func level(x, w) {(1 - share(x))*bit(whole(x), w) + share(x)*bit(whole(x) + 1, w)}
bd0 d0s 0 v = {vdd}*level(v(code), 1)
bd1 d1s 0 v = {vdd}*level(v(code), 2)
bd2 d2s 0 v = {vdd}*level(v(code), 4)
bd3 d3s 0 v = {vdd}*level(v(code), 8)
bd4 d4s 0 v = {vdd}*level(v(code), 16)
bd5 d5s 0 v = {vdd}*level(v(code), 32)
bd6 d6s 0 v = {vdd}*level(v(code), 64)
bd7 d7s 0 v = {vdd}*level(v(code), 128)
r0 d0s d0 1k
r1 d1s d1 1k
r2 d2s d2 1k
r3 d3s d3 1k
r4 d4s d4 1k
r5 d5s d5 1k
r6 d6s d6 1k
r7 d7s d7 1k

xdut vdd 0 vref ibias en clamp d0 d1 d2 d3 d4 d5 d6 d7 vout nutrad_analog
cl vout 0 5p
rl vout 0 1meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu itl2=200
save vout
set table = model_top_{$&part}.dat
let below = carry - 0.5
let above = carry + 0.5
dc vcode $&first $&below 0.25
wrdata $table v(vout)
set appendwrite
dc vcode $&below $&above 0.05
wrdata $table v(vout)
dc vcode $&above $&last 0.25
wrdata $table v(vout)
rusage totaltime
.endc
.end
