* Nutrad -- buf_out alone: the Miller capacitance (the block's row) and the output swing
* x1 (enabled) drives 5 pF || 1 MOhm; its gate O1 is swept from 0 to VDD by a source through
* 10 kOhm, NB comes from a bench NMOS diode on the bench current, CC sits at the folding
* nodes' level. x2 is powered down (EN and OFFB low) with VOUT held at 0.5 V; a 1 V AC source
* at its CC gives the capacitance from CC at 100 kHz. Prints:
*   top_mv  : VDD less the highest VOUT (O1 at VSS), mV
*   bottom_mv : lowest VOUT (O1 at VDD), mV
*   rail_mv : the worse of the two
*   cc_pf   : capacitance at CC, pF
.include $ROOT/spice/buf_out.sp
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vo1  o1s 0 0
ro1  o1s o1 10k
ibias vdd nb {ibias}
xnb  nb nb 0 0 sg13_lv_nmos w=4u l=10u ng=1
vcc  cc 0 0.15
x1   vdd 0 o1 cc vout 0 vdd nb en buf_out
cl   vout 0 5p
rl   vout 0 1meg
vcc2 cc2 0 dc 0.15 ac 1
vout2 vout2 0 0.5
x2   vdd 0 o12 cc2 vout2 vdd 0 nb 0 buf_out
.control
op
let vtop = v(vdd)
set vtops = "$&vtop"
dc vo1 0 $vtops 0.01
let top = 1000*($vtops - vecmax(v(vout)))
let bottom = 1000*vecmin(v(vout))
let rail = top gt bottom ? top : bottom
echo "top_mv = $&top"
echo "bottom_mv = $&bottom"
echo "rail_mv = $&rail"
ac lin 1 100k 100k
let cc = mag(i(vcc2))/(2*pi*100e3)*1e12
echo "cc_pf = $&cc"
.endc
.end
