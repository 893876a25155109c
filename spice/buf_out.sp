* Nutrad -- buffer output stage: common-source PMOS, NMOS sink, Miller cap_cmim to CC, OFF
.subckt buf_out VDD VSS O1 CC VOUT OFF OFFB NB EN

* OUTPUT
XMO    VOUT O1 VDD VDD  sg13_lv_pmos w=6u l=0.5u ng=2 $ 0.65..2.5 uA; W/L 12: Vsg 0.24 V at fast and 31 mV, the headroom of the fold's cascoded load; L = 0.5 um keeps its gm in triode near VDD
XMSNK  VOUT nbo VSS VSS sg13_lv_nmos w=24u l=10u ng=6  $ 1.2 uA (6 x bias diode 4/10); weak inversion, saturated down to ~0.1 V
XCC1   CC VOUT cap_cmim w=28.3u l=28.3u                 $ 1.2 pF: slew 0.2 uA / 1.2 pF = 0.17 V/us; gm1 ~ 3 uS -> UGF ~ 0.45 MHz, about half the output pole; top plate on CC, bottom on the driven VOUT

* OFF AND POWER-DOWN
* The sink's gate follows EN, not OFF: it is on NB from the start of the bias phase, so the
* clamp's release loads no bias line.
XMOFF  O1 OFFB VDD VDD  sg13_lv_pmos w=0.3u l=0.5u ng=1 $ OFF: output device dark
XMPASS nbo EN NB VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1 $ NB to the sink whenever enabled
XMGND  nbo enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ power-down: sink gate to VSS; minimum NMOS, least gate leakage
XMIEP  enb EN VDD VDD   sg13_lv_pmos w=0.3u l=0.5u ng=1  $ local EN inverter, least leakage
XMIEN  enb EN VSS VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends buf_out
