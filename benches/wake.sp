* Nutrad -- wake-up bench: the macro with its sequencer, from power-down, at codes 255, 8 and
* 176 (0.69 V, the hand-over at typical) (DR5, DR6)
* VDD and DVDD from {vdd}, VREF through 10 ohm with 100 pF at the pin, IBIAS from its own bench supply, D, PD and CLK
* through 1 kOhm with 10 ns edges, VOUT into 5 pF || 1 MOhm. PD falls at 2 us; each record
* runs 45 us. Writes wake_255.dat, wake_8.dat, wake_176.dat (time, v(vout), v(ready), v(pd))
* for post/wake.py: wake_us, ready_err_lsb, overshoot_lsb (worst of the three).
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
.include $ROOT/spice/nutrad.sp
vdd   vdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
vib   vib 0 {vdd}
ibias vib ibias {ibias}
vpd   pds 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd   pds pd 1k
.include $ROOT/benches/clock.inc
rclk  clks clk 1k
vd0 d0s 0 {vdd}
vd1 d1s 0 {vdd}
vd2 d2s 0 {vdd}
vd3 d3s 0 {vdd}
vd4 d4s 0 {vdd}
vd5 d5s 0 {vdd}
vd6 d6s 0 {vdd}
vd7 d7s 0 {vdd}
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
vsup sup 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
save vout ready pd sup
* code 255 first (every D source starts at VDD); the supply level read from its record sets
* the D levels of the other codes
tran 20n 45u 0 100n
wrdata wake_255.dat v(vout) v(ready) v(pd)
let vs = v(sup)[0]
set vh = "$&vs"
destroy all
foreach code 8 176
  let c = $code
  let k = 0
  while k < 8
    let bit = floor(c/2^k + 1e-6) - 2*floor(c/2^(k+1) + 1e-6)
    let lvl = bit*$vh
    set lv = "$&lvl"
    set kk = "$&k"
    alter vd{$kk} dc = $lv
    let k = k + 1
  end
  tran 20n 45u 0 100n
  wrdata wake_{$code}.dat v(vout) v(ready) v(pd)
  destroy all
end
.endc
.end
