* Nutrad -- buffer input stage: replica-biased bulk-driven rail-to-rail pair (hand-written).
*
* Pair 1 (M1P, M1N): gate-driven PMOS, wells tied to their common source S1; carries the
*   input from 0 V up to the hand-over near VSW. Tail MT1 (0.2 uA) from VDD.
* Current switch MSW: a PMOS on S1 with its gate at VSW (VSW = VDD - Vsg of a starved PMOS
*   diode in bias, so it follows VDD). Once the input nears VSW, S1 stops rising and MSW
*   takes pair 1's tail; that current, mirrored (MN0 -> MN1 -> MP0 -> MP1 x13), feeds pair 2's
*   common source S2, and (MN2, MN3) the replica and the level shifter, so pair 2 and its
*   replica run at one current density at every point of the hand-over.
* Pair 2 (M2P, M2N): PMOS driven at their wells (INP, INN), each in its own n-well; gates on
*   the common line G2.
* Replica MR: 1/6.25 of a pair-2 device at 1/6.25 of its current (same density), diode-
*   connected on G2, source S2, its well at WR. The level shifter MA/MB holds
*   WR = S2 + V_REV with V_REV = n*U_T*ln(16) ~ 0.09 V (density ratio 16 between MA and MB).
*   So G2 = S2 - Vsg(density, V_BS = V_REV) and the pair-2 sources settle at VIN - V_REV:
*   each pair-2 well stays V_REV above its source (reverse biased) over the whole range.
* Scaling (DR2, measured by benches/gmb.sp: gmb/gm = 0.18 at typ, 0.17 slow, 0.19 fast):
*   gm(pair 1, 0.1 uA a device) = gmb(pair 2) needs I_dev2 = 0.1 uA / 0.18 ~ 0.55 uA;
*   pair 2 gets 14 - 1 - 0.5 = 12.5 units of 0.1 uA = 0.625 uA a device (a little over 0.55,
*   which the loop bench asked for at the slow corner).
* Drains: M1P and M2P (driven by INP) into F1, the output side of the fold (also its CC node);
*   M1N and M2N into F2.
*
* Ports: VDD VSS INP INN F1 F2 PB VSW EN
*   PB  : PMOS mirror line from bias (0.2 uA per W/L = 4/10 device)
*   VSW : switch gate from bias
*   EN  : high = on; low holds the pair-2 feed's mirror gate at VDD (power-down)
.subckt buf_in VDD VSS INP INN F1 F2 PB VSW EN
* --- pair 1 and its tail
XMT1  s1 PB VDD VDD   sg13_lv_pmos w=4u l=10u ng=1   $ 0.2 uA tail, long L for output resistance, copy of bias's 4/10 diode
XM1P  F1 INP s1 s1    sg13_lv_pmos w=10u l=2u ng=1   $ 0.1 uA each: weak inversion (gm/I ~ 1/(n U_T)); 20 um2 -> sigma dVth 0.5 mV;
*                                                      not wider: at 0.05 V in, fast, S1 must stay ~0.1 V above F
XM1N  F2 INN s1 s1    sg13_lv_pmos w=10u l=2u ng=1   $ matched to M1P
* --- current switch: W/L = 2 x a pair-1 device, so it takes half the tail at VIN = VSW
XMSW  swd VSW s1 s1   sg13_lv_pmos w=20u l=2u ng=2   $ weak inversion, 10-90 % span ~ 4.4 n U_T ~ 0.15 V (>= 25 codes)
* --- switch-current mirrors (all L = 10 um, unit W/L = 1/10 per 0.05 uA at full hand-over)
XMN0  swd swd VSS VSS sg13_lv_nmos w=4u l=10u ng=1   $ diode, takes the stolen tail (0..0.2 uA)
XMN1  p2d swd VSS VSS sg13_lv_nmos w=2u l=10u ng=1   $ 0.1 uA into the PMOS diode
XMN2  G2 swd VSS VSS  sg13_lv_nmos w=2u l=10u ng=1   $ replica sink, 0.1 uA = 1 unit
XMN3  x swd VSS VSS   sg13_lv_nmos w=1u l=10u ng=1   $ level-shifter sink, 0.05 uA
XMP0  p2d p2d VDD VDD sg13_lv_pmos w=2u l=10u ng=1   $ PMOS diode, 0.1 uA
XMP1  s2 p2d VDD VDD  sg13_lv_pmos w=28u l=10u ng=14 $ 14 units = 1.4 uA into S2 (pair 2 + replica + MB)
XMP2  WR p2d VDD VDD  sg13_lv_pmos w=1u l=10u ng=1   $ 0.05 uA through MA
XMPPD p2d EN VDD VDD  sg13_lv_pmos w=1u l=0.5u ng=1  $ power-down: p2d to VDD, or MP1 copies 14 x MN1's leakage
*                                                      into pair 2 (73 nA at fast; docs/failures.md)
* --- pair 2: bulk-driven, each device in its own n-well (well = input)
XM2P  F1 G2 s2 INP    sg13_lv_pmos w=50u l=2u ng=5   $ 0.625 uA, 100 um2 (>= 80 um2, DR2 offset budget)
XM2N  F2 G2 s2 INN    sg13_lv_pmos w=50u l=2u ng=5   $ matched to M2P
* n-well to substrate capacitance of each pair-2 well: estimated wire load, ~50 x 6 um well,
* 70 aF/um2 area + 0.4 fF/um sidewall (order of the kit's well diode cards) ~ 70 fF
XCWP  INP VSS cparasitic c=70f
XCWN  INN VSS cparasitic c=70f
* --- replica and its level shifter
XMR   G2 G2 s2 WR     sg13_lv_pmos w=8u l=2u ng=1    $ 1/6.25 of M2P's W at 0.1 uA: same current density
XMB   x x s2 s2       sg13_lv_pmos w=8u l=2u ng=1    $ 0.05 uA on W/L 4: low density
XMA   VSS x WR WR     sg13_lv_pmos w=1u l=4u ng=1    $ 0.05 uA on W/L 1/4: density 16 x MB -> WR - S2 = n U_T ln 16
XCWR  WR VSS cparasitic c=20f
.ends buf_in
