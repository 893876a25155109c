* Nutrad -- power-down current bench: the macro entered into power-down from ON at code 255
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
.include $ROOT/benches/ipd_pd.inc
rpd   pds pd 1k
.include $ROOT/benches/clock.inc
rclk  clks clk 1k
vhi   dhi 0 {vdd}
r0 dhi d0 1k
r1 dhi d1 1k
r2 dhi d2 1k
r3 dhi d3 1k
r4 dhi d4 1k
r5 dhi d5 1k
r6 dhi d6 1k
r7 dhi d7 1k
xdut vdd dvdd 0 vref ibias d0 d1 d2 d3 d4 d5 d6 d7 pd clk vout ready nutrad
cl vout 0 5p
rl vout 0 1meg
crdy ready 0 20f
.control
save vout ready i(vdd) i(vref) i(vdvdd)
* Steps of at most 50 ns: with 100 ns, the wake record at typ, code 255, stopped at the clamp's
* release (9.505 us, 'timestep too small') once the Miller capacitor went to 1.2 pF.
tran 20n 80u 0 50n
let itot = -(i(vdd) + i(vref))
meas tran ion avg itot from=30u to=40u
meas tran ioff avg itot from=60u to=80u
meas tran idig avg i(vdvdd) from=60u to=80u
meas tran vout_on find v(vout) at=39u
* print only from a record that reached its end: a transient stopped early leaves the window
* empty, and an average of nothing must not read as zero current
let tend = time[length(time) - 1]
if tend > 79.9e-6
  let pd = ioff*1e9
  let on = ion*1e6
  let dig = -idig*1e9
  echo "ipd_na = $&pd"
  echo "ion_ua = $&on"
  echo "idvdd_na = $&dig"
else
  echo "ipd: the transient stopped at $&tend s, before the power-down window: no figure"
end
.endc
.end
