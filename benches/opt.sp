* Nutrad -- operating points of the buffer and bias (for doc/buffer_op.md, `make opt`)
.include $ROOT/spice/buffer.sp
vdd   vdd 0 {vdd}
ven   en 0 {vdd}
vcl   clamp 0 0
vin   inp 0 0.3
ibias vdd ibias {ibias}
xbias vdd 0 ibias en clamp vout off offb nb pb vsw bias
xbuf  vdd 0 inp vout vout off offb nb pb vsw en buffer
cl vout 0 5p
rl vout 0 1meg
.control
foreach lev 0.3 0.9
  alter vin dc = $lev
  op
  echo "operating point at vin = $lev"
  show all : ids vgs vds vdss gm
  echo "end of operating point"
end
.endc
.end
