* Nutrad -- check of the linearity bench's composition: the connected analog top against the
* buffer driven on its own at the same tap voltage, at codes 255, 8, 64, 128 and 192
* Each code: an operating point of the analog top (VTAP and VOUT), then the same VTAP applied
* from a source to a second buffer and bias, alone; prints top_err_lsb, the largest
* |VOUT(top) - VOUT(alone)| in LSB of the 1.0 V reference (project row: the composition in
* benches/linearity.sp holds only while this stays small), and the figures at each code.
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
ibias vdd ibias {ibias}
ven   en 0 {vdd}
vcl   clamp 0 0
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
xdut vdd 0 vref ibias en clamp d0 d1 d2 d3 d4 d5 d6 d7 vout nutrad_analog
cl vout 0 5p
rl vout 0 1meg
* the buffer alone, as benches/linearity.sp sweeps it
ibias2 vdd ibias2 {ibias}
vsep  inp2 0 0.5
xbias2 vdd 0 ibias2 en clamp vout2 off2 offb2 nb2 pb2 vcn2 vsw2 bias
xbuf2  vdd 0 inp2 vout2 vout2 off2 offb2 nb2 pb2 vcn2 vsw2 en buffer
cl2 vout2 0 5p
rl2 vout2 0 1meg
.control
save vout vout2 xdut.vtap vrefs vdd
op
let vs = v(vdd)
set vh = "$&vs"
let lsbv = v(vrefs)/256
set lsb = "$&lsbv"
set worst = 0
foreach code 255 8 64 128 192
  if $code < 255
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
    op
  end
  let vt = v(xdut.vtap)
  let vo = v(vout)
  set vts = "$&vt"
  set vos = "$&vo"
  alter vsep dc = $vts
  op
  let e = abs($vos - v(vout2))/$lsb
  echo "top_err_lsb_$code = $&e"
  if e > $worst
    set worst = "$&e"
  end
end
echo "top_err_lsb = $worst"
.endc
.end
