* Nutrad -- offset bench: the analog top at code 192, DC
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
vlo   dlo 0 0
vhi   dhi 0 {vdd}
r0 dlo d0 1k
r1 dlo d1 1k
r2 dlo d2 1k
r3 dlo d3 1k
r4 dlo d4 1k
r5 dlo d5 1k
r6 dhi d6 1k
r7 dhi d7 1k
xdut vdd 0 vref ibias en clamp d0 d1 d2 d3 d4 d5 d6 d7 vout nutrad_analog
cl vout 0 5p
rl vout 0 1meg
.control
* Direct Newton fails here from the kit's initial guess, then gmin stepping fails in both its
* forms before source stepping converges (about 38 s a sample at typ); straight to source
* stepping, the same figure in about 6 s.
option gminsteps=0
op
let vos = 1000*(v(vout) - v(xdut.vtap))
let verr = 1000*(v(vout) - 192/256*v(vrefs))
echo "vos_mv = $&vos"
echo "vout_err_mv = $&verr"
.endc
.end
