* Nutrad -- loop bench: buffer and bias, loop gain over the input range
.include $ROOT/spice/buffer.sp
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vcl  clamp 0 0
vin  vsrc 0 0.5
rin  vsrc inp 250k
ibias vdd ibias {ibias}
xbias vdd 0 ibias en clamp vout off offb nb pb vsw bias
xbuf  vdd 0 inp inn vout off offb nb pb vsw en buffer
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
* Every level's operating point. gmin stepping failed in both its forms at most levels before
* source stepping converged (about 2 min a corner), so it is skipped. At slow, source stepping
* fails at about half the levels and ngspice's transient op takes over: its default 10 us left
* pair 2's nA nodes unsettled (the UGF at a level moved by up to 3 % with the path taken), so it
* runs 500 us in 1 us steps (paths then agree within 0.3 kHz).
optran 1 0 1 1u 500u 0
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
