* Nutrad -- hand-over bench: buffer and bias in unity gain, DC sweep of the input
.include $ROOT/spice/buffer.sp
.param vlo=0.05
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
* PROBE: a pair-2 device alone, for its junction current
vps  ps 0 0.3
vpw  pw 0 0.3
xprobe ps ps ps pw sg13_lv_pmos w=50u l=2u ng=5
.control
* Where Newton, gmin and source stepping fail, ngspice's transient op takes over; its default
* 10 us leaves pair 2's nA nodes unsettled, so it runs 500 us in 1 us steps (as in the loop bench)
optran 1 1 1 1u 500u 0
op
let vtop = v(vdd) - 0.05
set vtops = "$&vtop"
save all
dc vin 0.05 $vtops 0.005
let vin = v(inp)
let vsdt = v(vdd) - v(xbuf.xin.s1)
let vbsp = v(inp) - v(xbuf.xin.s2)
let vbsn = v(vout) - v(xbuf.xin.s2)
let vswd = v(xbuf.xin.swd)
let swmax = vecmax(vswd)
let act = vswd gt (swmax - 0.08)
let vbsa = vbsp*act + 10*(1-act)
let vbsb = vbsn*act + 10*(1-act)
let vbsmin = 1000*(vecmin(vbsa) lt vecmin(vbsb) ? vecmin(vbsa) : vecmin(vbsb))
echo "vbs_rev_min_mv = $&vbsmin"
let vsdmin = 1000*vecmin(vsdt)
echo "vsd_tail1_min_mv = $&vsdmin"
let vos = v(vout) - v(inp)
let inr = v(inp) le 1.0
let vosa = vos*inr - 10*(1-inr)
let vosb = vos*inr + 10*(1-inr)
let span = 1000*(vecmax(vosa) - vecmin(vosb))
echo "vos_span_mv = $&span"
meas dc vin_pair2_v find vin when vswd=swmax-0.08 cross=1
let vball = 1000*(vecmin(vbsp) lt vecmin(vbsn) ? vecmin(vbsp) : vecmin(vbsn))
echo "vbs_all_min_mv = $&vball"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata handover_op.dat vsdt vbsp vos vswd v(xbuf.xin.g2) v(xbuf.xin.wr) v(xbuf.xin.x) v(xbuf.f1) v(xbuf.f2) v(xbuf.o1) v(vsw) v(nb) v(pb) v(xbuf.xin.s1) v(xbuf.xin.s2) v(xbuf.xfold.ol)
let wprobe = 0.3 + vball/1000
set wprobes = "$&wprobe"
alter vpw dc = $wprobes
op
let ijunc = 1e12*abs(i(vpw))
echo "ijunc_pa = $&ijunc"
alter ven dc = 0
alter vin dc = 0
op
let vpd1 = v(inp) - v(xbuf.xin.s2)
let vpd2 = v(vout) - v(xbuf.xin.s2)
let vbpd = 1000*(vpd1 lt vpd2 ? vpd1 : vpd2)
echo "vbs_pd_mv = $&vbpd"
.endc
.end
