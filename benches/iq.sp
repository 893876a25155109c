* Nutrad -- active current bench: the macro with its sequencer, codes 8, 128 and 255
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
.include $ROOT/benches/iq_codes.inc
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
.control
save vout ready i(vdd) i(vref) i(vdvdd)
* Steps of at most 50 ns: with 100 ns, the wake record at typ, code 255, stopped at the clamp's
* release (9.505 us, 'timestep too small') once the Miller capacitor went to 1.2 pF.
tran 20n 105u 0 50n
let itot = -(i(vdd) + i(vref))
meas tran i8 avg itot from=35u to=45u
meas tran i128 avg itot from=65u to=75u
meas tran i255 avg itot from=95u to=105u
meas tran idig avg i(vdvdd) from=95u to=105u
* print only from a record that reached its end: a transient stopped early leaves the windows
* empty, and an average of nothing must not read as a current (as in benches/ipd.sp)
let tend = time[length(time) - 1]
if tend > 104.9e-6
  let a8 = i8*1e6
  let a128 = i128*1e6
  let a255 = i255*1e6
  let worst = a8
  if a128 > worst
    let worst = a128
  end
  if a255 > worst
    let worst = a255
  end
  let dig = -idig*1e6
  echo "iq_ua = $&worst"
  echo "iq_ua_8 = $&a8"
  echo "iq_ua_128 = $&a128"
  echo "iq_ua_255 = $&a255"
  echo "idvdd_ua = $&dig"
else
  echo "iq: the transient stopped at $&tend s, before the last window: no figure"
end
.endc
.end
