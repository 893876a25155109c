* Nutrad -- buffer output stage: common-source PMOS, NMOS sink, Miller cap_cmim to CC, OFF
* (hand-written).
*
* MO sources the load (1 uA into 1 MOhm at 0.996 V) plus the sink's 1.2 uA; it is wide so it
* runs in weak inversion, where gm/I is highest: gm ~ 30 uS at 85 C, which puts the
* non-dominant pole gm/C_L near 1 MHz, over 3 x the unity-gain frequency (DR5).
* CC1 (cap_cmim) from VOUT to CC, the output-side cascode source of buf_fold (indirect
* compensation, DR3): UGF = gm1/(2 pi Cc) ~ 0.3 MHz.
* OFF high (DR1): MOFF pulls O1 to VDD and the sink's gate is cut from NB and grounded, so
* the stage neither sources nor sinks and the soft clamp in bias holds VOUT.
*
* Ports: VDD VSS O1 CC VOUT OFF OFFB NB
.subckt buf_out VDD VSS O1 CC VOUT OFF OFFB NB
XMO    VOUT O1 VDD VDD  sg13_lv_pmos w=20u l=0.5u ng=4 $ 1.2..2.2 uA in weak inversion: most gm per uA
XMSNK  VOUT nbo VSS VSS sg13_lv_nmos w=24u l=10u ng=6  $ 1.2 uA (6 x bias diode 4/10); weak inversion, saturated down to ~0.1 V
XCC1   CC VOUT cap_cmim w=31.6u l=31.6u                 $ 1.5 pF: gm1 ~ 3 uS -> UGF ~ 0.3 MHz; top plate on CC, bottom on the driven VOUT
XMOFF  O1 OFFB VDD VDD  sg13_lv_pmos w=0.3u l=0.5u ng=1 $ OFF: output device dark
XMPASS nbo OFFB NB VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ passes NB to the sink while on
XMGND  nbo OFF VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ OFF: sink gate to VSS (minimum NMOS: least gate leakage)
.ends buf_out
