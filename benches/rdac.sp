* Nutrad -- rdac alone: tap accuracy, tree settling, reference current, power-down current
* At ss and -20 C the tree's inner nodes have no DC path but leakage, and the operating point at
* code 128 failed: 1 pS to ground on every node, ngspice's own gmin.
.option rshunt=1e12
.param en0=1 en1=1 ten=1u tstep=0.5u
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0

vvdd  vdd    0 {vdd}
vvref vref_s 0 {vref}
rref  vref_s vref 10

ven ens 0 dc {vdd} pwl(0 {vdd*en0} {ten} {vdd*en0} {ten+10n} {vdd*en1})
ren ens en 1k
vd0 d0s 0 dc 0 pwl(0 {vdd*a0} {tstep} {vdd*a0} {tstep+10n} {vdd*b0})
vd1 d1s 0 dc 0 pwl(0 {vdd*a1} {tstep} {vdd*a1} {tstep+10n} {vdd*b1})
vd2 d2s 0 dc 0 pwl(0 {vdd*a2} {tstep} {vdd*a2} {tstep+10n} {vdd*b2})
vd3 d3s 0 dc 0 pwl(0 {vdd*a3} {tstep} {vdd*a3} {tstep+10n} {vdd*b3})
vd4 d4s 0 dc 0 pwl(0 {vdd*a4} {tstep} {vdd*a4} {tstep+10n} {vdd*b4})
vd5 d5s 0 dc 0 pwl(0 {vdd*a5} {tstep} {vdd*a5} {tstep+10n} {vdd*b5})
vd6 d6s 0 dc 0 pwl(0 {vdd*a6} {tstep} {vdd*a6} {tstep+10n} {vdd*b6})
vd7 d7s 0 dc 0 pwl(0 {vdd*a7} {tstep} {vdd*a7} {tstep+10n} {vdd*b7})
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k

xdac vref 0 vdd en d0 d1 d2 d3 d4 d5 d6 d7 vtap rdac
cload vtap 0 0.3p
iprb  0 vtap dc 0

.control
option noinit
* ---- DC points, EN high: the sources' dc values (a transient starts from its pwl at 0).
* Codes 8 and 255 first: they set the endpoint line.
op
let vd = v(vdd)
set vddv = "$&vd"
set errmax = 0
set inlmax = 0
foreach c 8 255 0 1 64 127 128 192 254
  foreach k 0 1 2 3 4 5 6 7
    let lvl = $vddv*(floor($c/2^$k) - 2*floor($c/2^($k+1)))
    alter vd{$k} dc = $&lvl
  end
  op
  let cc = $c
  let vt = v(vtap)
  let lsb = v(vref_s)/256
  set lsbv = "$&lsb"
  let e = abs(vt - cc*lsb)/lsb
  let em = $errmax
  if e > em
    set errmax = "$&e"
  end
  if $c = 8
    set v8 = "$&vt"
  end
  if $c = 255
    set v255 = "$&vt"
    let ge = e
    set gainerr = "$&ge"
    let ir = -i(vvref)*1e6
    set iref = "$&ir"
  end
  if $c = 192
    set v192 = "$&vt"
  end
  if $c > 8
    if $c < 255
      let slope = ($v255 - $v8)/247
      let d = abs(vt - ($v8 + slope*(cc - 8)))/slope
      let dm = $inlmax
      if d > dm
        set inlmax = "$&d"
      end
    end
  end
  if $c = 128
    set v128 = "$&vt"
    alter iprb dc = 5e-9
    op
    let rp = (v(vtap) - $v128)/5e-9/1000
    set rpath = "$&rp"
    alter iprb dc = 0
  end
end
echo "tap_err_lsb = $errmax"
echo "gain_err_lsb = $gainerr"
echo "tap_inl_lsb = $inlmax"
echo "rpath_mid_kohm = $rpath"
echo "iref_ua = $iref"

* ---- code 64 -> 192: D7 rises at tstep; a bits = 64, b bits = 192
foreach k 0 1 2 3 4 5
  alterparam a{$k} = 0
  alterparam b{$k} = 0
end
alterparam a6 = 1
alterparam b6 = 1
alterparam a7 = 0
alterparam b7 = 1
reset
save vtap
tran 20n 6u 0 20n
let tol = 0.1*$lsbv
let err = abs(v(vtap) - $v192)
let late = time*(err gt tol)
let tlast = vecmax(late)
let tend = vecmax(time)
let ts = (tlast - 0.5u - 5n)*1e6
if tlast >= tend
  echo "note: VTAP not within 0.1 LSB of its DC value by the end of the window"
end
echo "tree_settle_us = $&ts"

* ---- power-down at code 255: ON, then EN falls at 1 us
foreach k 0 1 2 3 4 5 6 7
  alterparam a{$k} = 1
  alterparam b{$k} = 1
end
alterparam en0 = 1
alterparam en1 = 0
reset
save vvdd#branch vvref#branch
tran 20n 41u 0 500n
meas tran ipd_vdd_a avg i(vvdd) from=21u to=41u
meas tran ipd_vref_a avg i(vvref) from=21u to=41u
let ipd = -(ipd_vdd_a + ipd_vref_a)*1e9
echo "ipd_na = $&ipd"
.endc
.end
