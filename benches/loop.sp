* Nutrad -- loop bench: buffer and bias, loop gain over the input range (DR3, DR4, DR9)
* The buffer in unity gain drives 5 pF || 1 MOhm; its input comes from a DC level through
* 250 kOhm (the string and tree at mid-scale). The loop is broken at the feedback input by
* Middlebrook's voltage injection: vinj sits between VOUT and INN, where the amplifier's
* input impedance is far above the output's, so T = -v(vout)/v(inn).
* Levels: 0.05 V to VDD - 0.05 V in 10 mV steps (0.5 V is on the grid), AC 10 Hz .. 100 MHz.
* Writes loop.dat (frequency, vin, tre, tim) for post/loop.py, which prints ugf_dev_pct,
* pm_deg and the rest; prints a0_db_code8 and a0_db_code255 (loop gain at 10 Hz with the
* input at codes 8 and 255 of the 1.0 V reference: DR9 asks for >= 72 dB).
.include $ROOT/spice/buffer.sp
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vcl  clamp 0 0
vin  vsrc 0 0.5
rin  vsrc inp 250k
ibias vdd ibias {ibias}
xbias vdd 0 ibias en clamp vout off offb nb pb vcn vsw bias
xbuf  vdd 0 inp inn vout off offb nb pb vcn vsw en buffer
vinj inn vout dc 0 ac 1
cl   vout 0 5p
rl   vout 0 1meg
vrefn vrefn 0 {vref}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
save vout inn vdd vrefn
op
let vr = v(vrefn)
set vrefs = "$&vr"
let ktop = floor((v(vdd) - 0.05)*100 + 1e-6)
set ktops = "$&ktop"
set k = 5
while $k <= $ktops
  let lv = $k/100
  set lev = "$&lv"
  alter vin dc = $lev
  ac dec 10 10 100meg
  let tt = -v(vout)/v(inn)
  let tre = real(tt)
  let tim = imag(tt)
  let vin = unitvec(length(frequency))*$lev
  wrdata loop.dat vin tre tim
  destroy
  let nxt = $k + 1
  set k = "$&nxt"
end
foreach code 8 255
  let lv = $code*$vrefs/256
  set lvs = "$&lv"
  alter vin dc = $lvs
  ac dec 10 10 100
  let tt = -v(vout)/v(inn)
  let a0 = db(tt[0])
  echo "a0_db_code$code = $&a0"
  destroy
end
.endc
.end
