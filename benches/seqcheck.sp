* Nutrad -- seqcheck: the wake-up sequencer's gate netlist alone, on transistors
* The netlist `seq` (rtl/nutrad_seq.sv through yosys onto the kit's cells, build/seq/seq.sp,
* included by signoff as a cell) runs on DVDD = {vdd}. CLK at {fclk} and PD come from sources
* through 1 kOhm with 10 ns edges; each output drives 10 fF. PD starts high (OFF, flops reset),
* falls at 5 us, and rises again at 33.3 us, in ON and between clock edges.
* Prints, times from the 50 % crossings of DVDD:
*   en_us     PD fall to EN rise (2-flop synchroniser: 1 to 2 clock periods)
*   clamp_us  PD fall to CLAMP fall (EN plus N_BIAS periods)
*   ready_us  PD fall to READY rise (CLAMP plus N_SETTLE periods)
*   off_ns    PD rise to the last of EN fall, CLAMP rise and READY fall (asynchronous reset)
*   idd_na    mean DVDD current over 5 whole clock periods in ON, starting 1 period after READY
*             rises (from the transient, not .op): leakage plus the clock's switching
*
* Convergence: with a plain PULSE clock and the default truncation tolerance this transient
* stopped at a random clock edge with 'timestep too small', the solution having turned NaN; in a
* smaller flip-flop run a floating-point trap caught a square root of a negative number inside
* the kit's PSP model during a Newton iteration at an edge. The breakpoints along each clock edge
* and trtol=1 (default 7) keep the steps short there. With both, the run completed at typ, slow
* and fast; trtol=1 alone failed at slow, and the breakpoints alone failed a smaller flip-flop
* run at ss. This lowers the risk; it does not remove its cause.
vdvdd DVDD 0 {vdd}
* CLK: the waveform of PULSE(0 {vdd} {0.5/fclk} 10n 10n {0.5/fclk-10n} {1/fclk}), a rising edge
* at 0.5/fclk and every period after, each 10 ns edge written as ten 1 ns segments. Each vertex
* is a breakpoint, so the simulator crosses the edges in short steps (see above).
vclk  clks 0 PWL(0 0 {0.5/fclk} 0
+ {0.5/fclk+1e-9} {vdd*0.1} {0.5/fclk+2e-9} {vdd*0.2} {0.5/fclk+3e-9} {vdd*0.3} {0.5/fclk+4e-9} {vdd*0.4}
+ {0.5/fclk+5e-9} {vdd*0.5} {0.5/fclk+6e-9} {vdd*0.6} {0.5/fclk+7e-9} {vdd*0.7} {0.5/fclk+8e-9} {vdd*0.8} {0.5/fclk+9e-9} {vdd*0.9} {0.5/fclk+10e-9} {vdd*1.0}
+ {1/fclk} {vdd}
+ {1/fclk+1e-9} {vdd*0.9} {1/fclk+2e-9} {vdd*0.8} {1/fclk+3e-9} {vdd*0.7} {1/fclk+4e-9} {vdd*0.6}
+ {1/fclk+5e-9} {vdd*0.5} {1/fclk+6e-9} {vdd*0.4} {1/fclk+7e-9} {vdd*0.3} {1/fclk+8e-9} {vdd*0.2} {1/fclk+9e-9} {vdd*0.1} {1/fclk+10e-9} {vdd*0.0}
+ {1.5/fclk} 0) r={0.5/fclk}
rclk  clks CLK 1k
vpd   pds 0 PWL(0 {vdd} 5u {vdd} 5.01u 0 33.3u 0 33.31u {vdd})
rpd   pds PD 1k

xseq DVDD 0 CLK PD EN CLAMP READY seq

cen    EN    0 10f
cclamp CLAMP 0 10f
cready READY 0 10f

.option trtol=1
.csparam vdd={vdd}
.csparam fclk={fclk}

.control
save v(pd) v(en) v(clamp) v(ready) i(vdvdd)
tran 0.1n 34u 0 10n
let vh = vdd/2
meas tran t_pdf when v(pd)=vh fall=1
meas tran t_pdr when v(pd)=vh rise=1
meas tran t_en when v(en)=vh rise=1
meas tran t_clamp when v(clamp)=vh fall=1
meas tran t_ready when v(ready)=vh rise=1
let en_us = (t_en - t_pdf)*1e6
let clamp_us = (t_clamp - t_pdf)*1e6
let ready_us = (t_ready - t_pdf)*1e6
echo "en_us = $&en_us"
echo "clamp_us = $&clamp_us"
echo "ready_us = $&ready_us"
* Return to OFF: each output's first crossing after PD rises.
set tpr = "$&t_pdr"
meas tran t_enoff when v(en)=vh fall=1 td=$tpr
meas tran t_clampoff when v(clamp)=vh rise=1 td=$tpr
meas tran t_readyoff when v(ready)=vh fall=1 td=$tpr
let t_off = t_enoff
if t_clampoff > t_off
  let t_off = t_clampoff
end
if t_readyoff > t_off
  let t_off = t_readyoff
end
let off_ns = (t_off - t_pdr)*1e9
echo "off_ns = $&off_ns"
* Quiet stretch in ON: whole clock periods, after READY has settled.
let ti0 = t_ready + 1/fclk
let ti1 = ti0 + 5/fclk
set ti0s = "$&ti0"
set ti1s = "$&ti1"
meas tran iavg avg i(vdvdd) from=$ti0s to=$ti1s
let idd_na = -iavg*1e9
echo "idd_na = $&idd_na"
.endc
.end
