* Nutrad -- model bench, transistor side: the connected analog top stepped through its codes
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
* DC sweeps of the connected top over the codes failed to converge: whole-code steps at almost
* every code, quarter-code steps (each bit ramped between codes) at 63 to 64, and operating
* points taken afresh at most codes. Hence a transient from power-down, as in the lincheck
* bench. 1 fF on every node, as in the macro decks; no shunt resistance, because it would load
* this side alone.
.option cshunt=1e-15
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
vib   vib 0 {vdd}
ibias vib ibias {ibias}

* ENABLED AT 2 US, NO SEQUENCER
ven   en 0 pwl(0 0 2u 0 {2e-6+1e-9} {vdd*0.1} {2e-6+2e-9} {vdd*0.2} {2e-6+3e-9} {vdd*0.3} {2e-6+4e-9} {vdd*0.4} {2e-6+5e-9} {vdd*0.5} {2e-6+6e-9} {vdd*0.6} {2e-6+7e-9} {vdd*0.7} {2e-6+8e-9} {vdd*0.8} {2e-6+9e-9} {vdd*0.9} {2e-6+10e-9} {vdd*1})
vcl   clamp 0 0

* CODE
* The sources vd0..vd7 come before this line, from benches/model.py's schedule, every edge in
* ten 1 ns segments. v(code) reads the code back as a number.
r0 d0s d0 1k
r1 d1s d1 1k
r2 d2s d2 1k
r3 d3s d3 1k
r4 d4s d4 1k
r5 d5s d5 1k
r6 d6s d6 1k
r7 d7s d7 1k
bcode code 0 v = (v(d0s) + 2*v(d1s) + 4*v(d2s) + 8*v(d3s) + 16*v(d4s) + 32*v(d5s) + 64*v(d6s) + 128*v(d7s))/{vdd}

xdut vdd 0 vref ibias en clamp d0 d1 d2 d3 d4 d5 d6 d7 vout nutrad_analog
cl vout 0 5p
rl vout 0 1meg

.control
save vout code
set table = model_top_{$&part}.dat
tran 20n $&tstop 0 100n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata $table v(code) v(vout)
rusage
.endc
.end
