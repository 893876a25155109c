* Nutrad -- buf_in alone: pair 2's well bias over the input range (the block's own row)
* The drawn buf_in (extracted, from signoff) in the buffer, with bias, buf_fold and buf_out as
* schematics around it, in unity gain into 5 pF || 1 MOhm; the input comes from a source
* through 10 kOhm. Sweeps VIN from 0.05 V to VDD - 0.05 V in 5 mV steps and prints, where
* pair 2 carries current (switch current within 80 mV of its top):
*   vbs_rev_min_mv : least well-to-source voltage of pair 2 (reverse > 0)
*   vin_pair2_v    : input level where pair 2 takes over
.include $ROOT/spice/bias.sp
.include $ROOT/spice/buf_fold.sp
.include $ROOT/spice/buf_out.sp
.include $ROOT/spice/buffer.sp
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vcl  clamp 0 0
vin  vsrc 0 0.5
rin  vsrc inp 10k
ibias vdd ibias {ibias}
xbias vdd 0 ibias en clamp vout off offb nb pb vsw bias
xbuf  vdd 0 inp vout vout off offb nb pb vsw en buffer
cl   vout 0 5p
rl   vout 0 1meg
.dc vin 0.05 {vdd-0.05} 0.005
.control
run
let vin = v(inp)
let vbsp = v(inp) - v(xbuf.xin.s2)
let vbsn = v(vout) - v(xbuf.xin.s2)
let vswd = v(xbuf.xin.swd)
let swmax = vecmax(vswd)
let act = vswd gt (swmax - 0.08)
let vbsa = vbsp*act + 10*(1-act)
let vbsb = vbsn*act + 10*(1-act)
let vbsmin = 1000*(vecmin(vbsa) lt vecmin(vbsb) ? vecmin(vbsa) : vecmin(vbsb))
echo "vbs_rev_min_mv = $&vbsmin"
meas dc vin_pair2_v find vin when vswd=swmax-0.08 cross=1
.endc
.end
