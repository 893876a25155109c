* Nutrad -- wake-up bench: the macro with its sequencer, from power-down, at one code
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
.include $ROOT/spice/nutrad.sp
* In power-down the tap tree's inner nodes are held by leakage alone, and the operating point
* at slow failed without a DC path there: 10 pS to ground on every node (10 pA at 1 V). The
* transient stopped now and then at an internal edge: 1 fF on every node, less than the wire
* load of any drawn node.
.option rshunt=1e11 cshunt=1e-15
vdd   vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
vib   vib 0 {vdd}
ibias vib ibias {ibias}
* the source's pin capacitance; with none, the wake record at typ stopped at READY's rise
* ('timestep too small', node ibias)
cib   ibias 0 1p
vpd   pds 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd   pds pd 1k
.include $ROOT/benches/clock.inc
rclk  clks clk 1k
vd0 d0s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vd4 d4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vd5 d5s 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vd6 d6s 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vd7 d7s 0 {vdd*(floor(code/128) - 2*floor(code/256))}
r0 d0s d0 1k
r1 d1s d1 1k
r2 d2s d2 1k
r3 d3s d3 1k
r4 d4s d4 1k
r5 d5s d5 1k
r6 d6s d6 1k
r7 d7s d7 1k
xdut vdd dvdd 0 vref ibias d0 d1 d2 d3 d4 d5 d6 d7 pd clk vout ready nutrad
cl vout 0 5p
rl vout 0 1meg
crdy ready 0 20f
.csparam code = {code}
.csparam tstop = {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set label = "$&code"
* the tap and pair 2's branch, to read a slow tail
save vout ready pd i(vdd) i(vref) i(vdvdd) xdut.xana.vtap xdut.xana.xbuf.xin.s2 xdut.xana.xbuf.xin.g2 xdut.xana.xbuf.xin.wr xdut.xana.xbuf.xin.p2d
* Steps of at most 50 ns: with 100 ns, the wake record at typ, code 255, stopped at the clamp's
* release (9.505 us, 'timestep too small') once the Miller capacitor went to 1.2 pF.
tran 20n $&tstop 0 50n
wrdata wake_{$label}.dat v(vout) v(ready) v(pd) i(vdd) i(vref) i(vdvdd) v(xdut.xana.vtap) v(xdut.xana.xbuf.xin.s2) v(xdut.xana.xbuf.xin.g2) v(xdut.xana.xbuf.xin.wr) v(xdut.xana.xbuf.xin.p2d)
.endc
.end
