* Nutrad -- bias network: IBIAS mirrors, switch line, power-down and soft clamp
.subckt bias VDD VSS IBIAS EN CLAMP VOUT OFF OFFB NB PB VSW

* REFERENCE DIODE
XMNB0  IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=10u ng=1  $ 0.2 uA bench current; L = 10 um family
XRNB   IBIAS NB VSS rppd w=0.5u l=0.5u                   $ ~0.3 kOhm link: the pin and the line are one node
XMNPD  NB enb VSS VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: NB to VSS; minimum NMOS, least leakage in this kit

* PMOS LINE
XMNB1  PB NB sb1 VSS       sg13_lv_nmos w=4u l=10u ng=1    $ 0.2 uA
XMSB1  sb1 EN VSS VSS      sg13_lv_nmos w=2u l=0.13u ng=1  $ off: stacks MNB1 (12 nA of leakage at fast with PB at VDD)
XMPB0  PB PB VDD VDD       sg13_lv_pmos w=8u l=2u ng=1     $ PMOS diode, 0.2 uA on W/L 4: weak inversion, as pair 1's tail that copies it
XMPPD  PB EN VDD VDD       sg13_lv_pmos w=0.3u l=0.5u ng=1 $ off: PB to VDD

* SWITCH LINE
* VSW = VDD - Vsg(MSWD). MSWD has the switch's L at 33 x its density, so pair 1's tail keeps
* n U_T ln 33 of source-drain voltage once the switch holds it.
XMNB2  VSW NB sb2 VSS      sg13_lv_nmos w=2u l=10u ng=1    $ 0.1 uA
XMSB2  sb2 EN VSS VSS      sg13_lv_nmos w=2u l=0.13u ng=1  $ off: stacks MNB2
XMSWD  VSW VSW VDD VDD     sg13_lv_pmos w=0.3u l=2u ng=1   $ 0.1 uA on W/L 0.15: 33 x the switch's density
XMSPD  VSW EN VDD VDD      sg13_lv_pmos w=0.3u l=0.5u ng=1 $ off: VSW to VDD

* LOGIC
* enb = not EN, clb = not CLAMP, OFF = not (EN and clb), OFFB = not OFF
XMIE1  enb EN VDD VDD      sg13_lv_pmos w=0.3u l=0.5u ng=1 $ PMOS L = 0.5 um and minimum NMOS: least leakage at fast
XMIE2  enb EN VSS VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIC1  clb CLAMP VDD VDD   sg13_lv_pmos w=0.3u l=0.5u ng=1
XMIC2  clb CLAMP VSS VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOF1  OFF EN VDD VDD      sg13_lv_pmos w=0.3u l=0.5u ng=1
XMOF2  OFF clb VDD VDD     sg13_lv_pmos w=0.3u l=0.5u ng=1
XMOF3  OFF EN nof VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOF4  nof clb VSS VSS     sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOB1  OFFB OFF VDD VDD    sg13_lv_pmos w=0.3u l=0.5u ng=1
XMOB2  OFFB OFF VSS VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1

* SOFT CLAMP
XMCL   VOUT CLAMP VSS VSS  sg13_lv_nmos w=0.5u l=10u ng=1  $ ~100 kOhm at CLAMP high: a fault on VOUT draws microamps
.ends bias
