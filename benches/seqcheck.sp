* Nutrad -- seqcheck: the wake-up sequencer's gate netlist alone, on transistors
vdvdd DVDD 0 {vdd}
* Each 10 ns edge of CLK and PD is written as ten 1 ns segments: the kit's PSP model turned NaN at edges
* taken in long steps, and every vertex is a breakpoint (doc/failures.md).
vclk  clks 0 PWL(0 0 {0.5/fclk} 0
+ {0.5/fclk+1e-9} {vdd*0.1} {0.5/fclk+2e-9} {vdd*0.2} {0.5/fclk+3e-9} {vdd*0.3} {0.5/fclk+4e-9} {vdd*0.4}
+ {0.5/fclk+5e-9} {vdd*0.5} {0.5/fclk+6e-9} {vdd*0.6} {0.5/fclk+7e-9} {vdd*0.7} {0.5/fclk+8e-9} {vdd*0.8} {0.5/fclk+9e-9} {vdd*0.9} {0.5/fclk+10e-9} {vdd*1.0}
+ {1/fclk} {vdd}
+ {1/fclk+1e-9} {vdd*0.9} {1/fclk+2e-9} {vdd*0.8} {1/fclk+3e-9} {vdd*0.7} {1/fclk+4e-9} {vdd*0.6}
+ {1/fclk+5e-9} {vdd*0.5} {1/fclk+6e-9} {vdd*0.4} {1/fclk+7e-9} {vdd*0.3} {1/fclk+8e-9} {vdd*0.2} {1/fclk+9e-9} {vdd*0.1} {1/fclk+10e-9} {vdd*0.0}
+ {1.5/fclk} 0) r={0.5/fclk}
rclk  clks CLK 1k
vpd   pds 0 PWL(0 {vdd} 5u {vdd} {5e-6+1e-9} {vdd*0.9} {5e-6+2e-9} {vdd*0.8} {5e-6+3e-9} {vdd*0.7} {5e-6+4e-9} {vdd*0.6} {5e-6+5e-9} {vdd*0.5} {5e-6+6e-9} {vdd*0.4} {5e-6+7e-9} {vdd*0.3} {5e-6+8e-9} {vdd*0.2} {5e-6+9e-9} {vdd*0.1} {5e-6+10e-9} {vdd*0}
+ 40.3u 0 {40.3e-6+1e-9} {vdd*0.1} {40.3e-6+2e-9} {vdd*0.2} {40.3e-6+3e-9} {vdd*0.3} {40.3e-6+4e-9} {vdd*0.4} {40.3e-6+5e-9} {vdd*0.5} {40.3e-6+6e-9} {vdd*0.6} {40.3e-6+7e-9} {vdd*0.7} {40.3e-6+8e-9} {vdd*0.8} {40.3e-6+9e-9} {vdd*0.9} {40.3e-6+10e-9} {vdd*1})
rpd   pds PD 1k

xseq DVDD 0 CLK PD EN CLAMP READY seq

cen    EN    0 10f
cclamp CLAMP 0 10f
cready READY 0 10f

* trtol = 1 (default 7) keeps the steps short at the clock edges as well; trtol alone failed at slow
.option trtol=1
.csparam vdd={vdd}
.csparam fclk={fclk}

.control
save v(pd) v(en) v(clamp) v(ready) i(vdvdd)
tran 0.1n 41u 0 10n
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
