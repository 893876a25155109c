* Nutrad -- model bench, dynamics and currents: the analog top through its modes
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
* The analog top's operating point at slow converged only from power-down, and its transient
* stopped now and then at an internal edge: 10 pS and 1 fF on every node, as in the macro decks.
.option rshunt=1e11 cshunt=1e-15
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
vib   vib 0 {vdd}
ibias vib ibias {ibias}

* EN, CLAMP AND CODE
* The sources (ven, vcl, vd0..vd7) come before this line, from benches/model_params.py's
* schedule, every edge in ten 1 ns segments.
ren en_s en 1k
rcl clamp_s clamp 1k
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
save vout i(vdd) i(vref)
option gminsteps=0
* Steps of at most 100 ns, as in model_top.sp: against 20 ns every parameter moved by under 1 %
* at typ (UGF 623 against 620 kHz), with a fifth of the forced time points.
tran 20n 50u 0 100n
let itot = -(i(vdd) + i(vref))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_dyn.dat v(vout) itot
.endc
.end
