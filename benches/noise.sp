* Nutrad -- noise bench: string, tree and buffer in unity gain at code 128, small-signal noise
.include $ROOT/spice/buffer.sp
vdd   vdd 0 {vdd}
* ngspice's noise analysis names an input source that has an AC value: VREF's, switched off
* for the impedance run
vref  vrefs 0 dc {vref} ac 1
rref  vrefs vref 10
cref  vref 0 100p
ibias vdd ibias {ibias}
ven   en 0 {vdd}
vcl   clamp 0 0
vlo   dlo 0 0
vhi   dhi 0 {vdd}

* THE ANALOG TOP AT CODE 128, ITS TAP BROUGHT OUT
xdac  vref 0 vdd en dlo dlo dlo dlo dlo dlo dlo dhi vtap rdac
xbias vdd 0 ibias en clamp vout off offb nb pb vsw bias
xbuf  vdd 0 vtap vout vout off offb nb pb vsw en buffer
cl vout 0 5p
rl vout 0 1meg

* TAP IMPEDANCE PROBE AND CIRCUIT TEMPERATURE
* The probe is a current source, silent in .noise, and carries 1 A of AC only in the
* impedance run.
itap  0 vtap dc 0 ac 0
btemp tcel 0 v = temper

.control
* no option klu: ngspice runs no noise analysis under KLU
set wr_singlescale
set wr_vecnames
option numdgt=7
* the operating point: gmin stepping fails in both its forms on the analog top before source
* stepping converges (step bench); straight to source stepping
option gminsteps=0
op
let kt4 = 4*1.380649e-23*(v(tcel) + 273.15)
set kt4 = "$&kt4"

* OUTPUT NOISE
* ngspice's meas does not read a noise plot: the figures are read at sweep points 0, 40, 60
* and 80 (10 Hz, 1, 10 and 100 kHz at 20 points a decade from 10 Hz), checked below.
noise v(vout) vref dec 20 10 1meg
setplot noise1
let vout_nv = onoise_spectrum*1e9
wrdata noise.dat vout_nv
let grid = abs(frequency[0]/10 - 1) + abs(frequency[40]/1e3 - 1) + abs(frequency[60]/1e4 - 1)
let grid = grid + abs(frequency[80]/1e5 - 1)
set grid = "$&grid"
let n1k = vout_nv[40]
let n10k = vout_nv[60]
let n100k = vout_nv[80]
set n1k = "$&n1k"
set n10k = "$&n10k"
set n100k = "$&n100k"
setplot noise2
let vrms = onoise_total*1e6
set vrms = "$&vrms"

* TAP NOISE AGAINST 4kT Re(Z) OF THE TAP
noise v(vtap) vref dec 20 10 1meg
setplot noise3
let tap_nv = onoise_spectrum*1e9
wrdata noise_tap.dat tap_nv
let t10 = tap_nv[0]
let t100k = tap_nv[80]
set t10 = "$&t10"
set t100k = "$&t100k"
alter vref ac = 0
alter itap ac = 1
ac dec 20 10 1meg
let thermal = sqrt($kt4*vr(vtap))*1e9
wrdata noise_4ktr.dat thermal
let kt4tr = thermal[80]
let ratio = $t100k/kt4tr
let rkohm = vr(vtap)[0]/1e3

if $grid < 1e-6
  echo "vn_nv_rthz_1k = $n1k"
  echo "vn_nv_rthz_10k = $n10k"
  echo "vn_nv_rthz_100k = $n100k"
  echo "vn_uv_rms = $vrms"
  echo "tap_nv_rthz_10 = $t10"
  echo "tap_nv_rthz_100k = $t100k"
  echo "tap_4ktr_nv_rthz_100k = $&kt4tr"
  echo "tap_thermal_ratio = $&ratio"
  echo "rtap_kohm = $&rkohm"
else
  echo "noise: the sweep's points are off 10 Hz, 1, 10 and 100 kHz by $grid in all: no figure"
end
.endc
.end
