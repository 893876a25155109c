* Nutrad -- code step of the analog top between two codes set by the command bench
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
* The analog top's operating point at slow and in some mismatch samples converged only by the
* transient fallback, or failed: 10 pS and 1 fF on every node, as in the macro decks.
.option rshunt=1e11 cshunt=1e-15
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
vib   vib 0 {vdd}
ibias vib ibias {ibias}
ven   en 0 {vdd}
vcl   clamp 0 0
vmark dstep 0 pwl(0 0 5u 0 5.01u {vdd})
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
save vout dstep
* the operating point: gmin stepping fails in both its forms here before source stepping
* converges; straight to source stepping
option gminsteps=0
tran 20n 40u 0 100n
wrdata step.dat v(vout) v(dstep)
.endc
.end
