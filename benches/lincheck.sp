* Nutrad -- linearity composition check: the connected analog top against tree and buffer alone
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/nutrad_analog.sp
* In power-down the tap tree's inner nodes are held by leakage alone, and the operating point
* at slow failed without a DC path there: 10 pS to ground on every node (10 pA at 1 V). The
* transient stopped now and then at an internal edge: 1 fF on every node, less than the wire
* load of any drawn node.
.option rshunt=1e11 cshunt=1e-15
vdd   vdd 0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 10
cref  vref 0 100p
ibias vdd ibias {ibias}

* ENABLED AT 2 US, NO SEQUENCER
* The connected top's operating point at slow converged only from power-down. EN's edge is
* ten 1 ns segments, as every bench-side digital edge (doc/failures.md).
ven   en 0 pwl(0 0 2u 0 {2e-6+1e-9} {vdd*0.1} {2e-6+2e-9} {vdd*0.2} {2e-6+3e-9} {vdd*0.3} {2e-6+4e-9} {vdd*0.4} {2e-6+5e-9} {vdd*0.5} {2e-6+6e-9} {vdd*0.6} {2e-6+7e-9} {vdd*0.7} {2e-6+8e-9} {vdd*0.8} {2e-6+9e-9} {vdd*0.9} {2e-6+10e-9} {vdd*1})
vcl   clamp 0 0
.include $ROOT/benches/lincheck_codes.inc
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

* THE COMPOSITION: A STRING AND TREE ALONE, AND A BUFFER ALONE ON A COPY OF THAT TAP
* The copy leaves the lone tree unloaded, as the linearity bench reads it, so loading of the
* tap by the buffer's input (gate and pair-2 well leakage) shows on the top's side only.
vref2  vrefs2 0 {vref}
rref2  vrefs2 vref2 10
cref2  vref2 0 100p
ven2   en2 0 {vdd}
xdac2  vref2 0 vdd en2 d0 d1 d2 d3 d4 d5 d6 d7 vtap2 rdac
ibias2 vdd ibias2 {ibias}
bsep  inp2 0 v = v(vtap2)
xbias2 vdd 0 ibias2 en clamp vout2 off2 offb2 nb2 pb2 vsw2 bias
xbuf2  vdd 0 inp2 vout2 vout2 off2 offb2 nb2 pb2 vsw2 en buffer
cl2 vout2 0 5p
rl2 vout2 0 1meg

.control
save vout vout2 vrefs
tran 20n 160u 0 100n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lincheck.dat v(vout) v(vout2)
let lsb = v(vrefs)[0]/256
meas tran top255 avg v(vout) from=37u to=40u
meas tran alone255 avg v(vout2) from=37u to=40u
meas tran top8 avg v(vout) from=67u to=70u
meas tran alone8 avg v(vout2) from=67u to=70u
meas tran top64 avg v(vout) from=97u to=100u
meas tran alone64 avg v(vout2) from=97u to=100u
meas tran top128 avg v(vout) from=127u to=130u
meas tran alone128 avg v(vout2) from=127u to=130u
meas tran top192 avg v(vout) from=157u to=160u
meas tran alone192 avg v(vout2) from=157u to=160u
let worst = 0
foreach code 255 8 64 128 192
  let e = abs(top{$code} - alone{$code})/lsb
  echo "top_err_lsb_$code = $&e"
  if e > worst
    let worst = e
  end
end
echo "top_err_lsb = $&worst"
.endc
.end
