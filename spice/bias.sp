* Nutrad -- bias network: IBIAS mirrors, cascode and switch lines, power-down and soft clamp
* (hand-written).
*
* The bench current (200 nA into IBIAS) is sunk by the NMOS diode MNB0; every line is a
* mirror of it, so the block is not self-biased and needs no start-up circuit.
*   NB  : NMOS mirror gate (L = 10 um family, 0.2 uA per W/L = 4/10).
*   PB  : PMOS mirror gate (0.2 uA per W/L = 4), pair 1's tail.
*   VSW : VDD - Vsg of the dense PMOS diode MSWD; the hand-over of buf_in sits near it, and
*         it follows VDD so that pair 1's tail stays saturated at the low supply.
*   VCN : NMOS cascode gate: a diode at the cascodes' density plus an rhigh drop (~0.18 V).
* EN low: NB and VCN to VSS, PB and VSW to VDD: no current anywhere. OFF = not EN or
* CLAMP (DR1) darkens the output stage; CLAMP pulls VOUT to VSS through MCL, a long NMOS of
* ~100 kOhm (soft: a fault on VOUT draws microamps, not milliamps).
*
* Ports: VDD VSS IBIAS EN CLAMP VOUT OFF OFFB NB PB VCN VSW
.subckt bias VDD VSS IBIAS EN CLAMP VOUT OFF OFFB NB PB VCN VSW
* --- reference diode
XMNB0  IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=10u ng=1  $ 0.2 uA bench current; L = 10 um family
* NB is the diode node itself
XRNB  IBIAS NB VSS rppd w=0.5u l=0.5u                         $ ~0.3 kOhm link: the pin and the line are one node (no current flows)
XMNPD  NB enb VSS VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: NB to VSS (bench current to ground); minimum NMOS: least gate
*                                                            and channel leakage in this kit
* --- PMOS line
XMNB1  PB NB sb1 VSS      sg13_lv_nmos w=4u l=10u ng=1    $ 0.2 uA
XMSB1  sb1 EN VSS VSS     sg13_lv_nmos w=2u l=0.13u ng=1   $ off: stacks MNB1 (12 nA of leakage at fast with PB at VDD)
XMPB0  PB PB VDD VDD       sg13_lv_pmos w=8u l=2u ng=1     $ PMOS diode, 0.2 uA on W/L 4: weak inversion, as pair 1's tail that copies it
XMPPD  PB EN VDD VDD       sg13_lv_pmos w=0.3u l=0.5u ng=1 $ off: PB to VDD
* --- switch line: VSW = VDD - Vsg(MSWD). MSWD has the switch's L (2 um) at 33 x its current
* --- density, so pair 1's tail keeps VDD - VSW - Vsg(switch) = n U_T ln 33 ~ 4.5 U_T of
* --- source-drain voltage when the switch has taken it: saturated at every temperature.
XMNB2  VSW NB sb2 VSS     sg13_lv_nmos w=2u l=10u ng=1    $ 0.1 uA
XMSB2  sb2 EN VSS VSS     sg13_lv_nmos w=2u l=0.13u ng=1   $ off: stacks MNB2
XMSWD  VSW VSW VDD VDD     sg13_lv_pmos w=0.3u l=2u ng=1   $ 0.1 uA on W/L 0.15: 33 x the switch's density
XMSPD  VSW EN VDD VDD      sg13_lv_pmos w=0.3u l=0.5u ng=1 $ off: VSW to VDD
* --- NMOS cascode line: VCN = Vgs(MNCD, the cascodes' L and density) + 0.1 uA x 1.4 MOhm,
* --- so the folding nodes sit ~0.14 V up (0.11..0.18 V over rhigh's corners): sinks saturated,
* --- and pair 1's drains keep ~0.1 V at 0.05 V in.
XMPB1  VCN PB VDD VDD      sg13_lv_pmos w=4u l=2u ng=1     $ 0.1 uA (half of the PB diode)
XRCN   VCN vcnd VSS rhigh w=0.5u l=47u b=9                 $ 1.4 MOhm (1020 squares, folded in 10 legs)
XMNCD  vcnd vcnd VSS VSS   sg13_lv_nmos w=2.4u l=6u ng=1   $ cascodes' L and density: 0.1 uA on 0.4 sq = 0.7 uA on MC's 2.7 sq
XMCNPD VCN enb VSS VSS     sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: VCN to VSS
* --- logic on VDD: enb = not EN; clb = not CLAMP; OFF = not (EN and clb); OFFB = not OFF
XMIE1  enb EN VDD VDD      sg13_lv_pmos w=0.3u l=0.5u ng=1 $ logic: PMOS L = 0.5 um and minimum NMOS, least leakage at fast
XMIE2  enb EN VSS VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIC1  clb CLAMP VDD VDD   sg13_lv_pmos w=0.3u l=0.5u ng=1
XMIC2  clb CLAMP VSS VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOF1  OFF EN VDD VDD      sg13_lv_pmos w=0.3u l=0.5u ng=1   $ NAND(EN, clb)
XMOF2  OFF clb VDD VDD     sg13_lv_pmos w=0.3u l=0.5u ng=1
XMOF3  OFF EN nof VSS      sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOF4  nof clb VSS VSS     sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOB1  OFFB OFF VDD VDD    sg13_lv_pmos w=0.3u l=0.5u ng=1
XMOB2  OFFB OFF VSS VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- soft clamp
XMCL   VOUT CLAMP VSS VSS  sg13_lv_nmos w=0.5u l=10u ng=1  $ ~100 kOhm at CLAMP high: soft ground
.ends bias
