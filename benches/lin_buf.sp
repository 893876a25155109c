* Nutrad -- linearity, part 2: the buffer and bias alone in unity gain, DC sweep of the input
.include $ROOT/spice/buffer.sp
vdd   vdd 0 {vdd}
vrefn vrefn 0 {vref}
ibias vdd ibias {ibias}
ven   en 0 {vdd}
vcl   clamp 0 0
vin   inp 0 0.5
xbias vdd 0 ibias en clamp vout off offb nb pb vsw bias
xbuf  vdd 0 inp vout vout off offb nb pb vsw en buffer
cl vout 0 5p
rl vout 0 1meg
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save vout vrefn
op
let vtop = v(vrefn) + 0.01
set vtops = "$&vtop"
dc vin 0.015 $vtops 0.001
wrdata lin_buf.dat v(vout)
.endc
.end
