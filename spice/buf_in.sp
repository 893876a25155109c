* Nutrad -- buffer input stage: replica-biased bulk-driven rail-to-rail pair
.subckt buf_in VDD VSS INP INN F1 F2 PB NB VSW EN OFF OFFB

* PAIR 1 AND ITS TAIL
XMT1  s1 PB VDD VDD   sg13_lv_pmos w=8u l=2u ng=1    $ 0.2 uA on W/L 4: weak inversion, saturated with the ~0.13 V left once the switch holds the tail
XM1P  F1 INP s1 s1    sg13_lv_pmos w=10u l=2u ng=1   $ 0.1 uA each, weak inversion; 20 um2 for 0.5 mV sigma
XM1N  F2 INN s1 s1    sg13_lv_pmos w=10u l=2u ng=1   $ matched to M1P

* CURRENT SWITCH
XMSW  swd VSW s1 s1   sg13_lv_pmos w=20u l=2u ng=2   $ 2 x a pair-1 device: half the tail at VIN = VSW; 10-90 % over ~0.15 V

* SWITCH-CURRENT MIRRORS
* While the clamp holds VOUT (OFFB low) MTB adds about 5 x the keep-alive, so that swd and p2d
* start near their level at the hand-over code instead of charging from zero on 1.5 nA.
XMTK  swd PB VDD VDD  sg13_lv_pmos w=0.5u l=32u ng=1 $ keep-alive 0.5 to 0.7 % of PB at every corner; long, since a short one spread 0.6 to 2.2 %
XMTB  bs PB VDD VDD   sg13_lv_pmos w=0.6u l=4u ng=1  $ start-up boost, clamp phase only
XMSB  swd OFFB bs VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ below the source, so that bs sits at VDD, not on leakage, once OFFB is high
XMN0  swd swd VSS VSS sg13_lv_nmos w=4u l=10u ng=1  $ diode, takes the stolen tail (0..0.2 uA); L = 10 um: at L = 2 um, DIBL gave MN1 0.84 x MN0 at fast
XMN1  p2d swd VSS VSS sg13_lv_nmos w=2u l=10u ng=1  $ 0.1 uA into the PMOS diode
XMP0  p2d p2d vf VDD  sg13_lv_pmos w=1.6u l=2u ng=1  $ PMOS diode, 0.1 uA on W/L 0.8: weak inversion
XMP1  s2 p2d vf VDD   sg13_lv_pmos w=21u l=2u ng=2   $ 1.3 uA into pair 2 alone; ratio from the loop bench at three corners
XMSS  s2 NB VSS VSS   sg13_lv_nmos w=0.3u l=30u ng=1 $ 4 to 9 nA, about half the feed's floor: less current in the idle pair, whose wells are forward biased below the hand-over
XMFS  vf enb VDD VDD  sg13_lv_pmos w=4u l=0.5u ng=1  $ power-down stack with VDD across: 1 nA at fast (14 nA at L = 0.13 um); on, 6 mV at full feed

* PAIR 2, DRIVEN AT THE WELLS
* Each device sits in its own n-well, which is the input.
XM2P  F1 G2 s2 INP    sg13_lv_pmos w=50u l=2u ng=5   $ ~0.7 uA, weak inversion; 100 um2 for the offset budget
XM2N  F2 G2 s2 INN    sg13_lv_pmos w=50u l=2u ng=5   $ matched to M2P
* The wells' junction to the substrate is in no model and not in Magic's extraction: the
* parent (buffer.sp) carries it for the drawn wells, so this file stays the LVS source.

* WELL COPY
* WR follows INP at a constant current, so G2 is set from the input and not from S2. Near
* ground, where the shifter runs out of room, MCG holds WR at fl, so that the replica's well
* stays at or above its source. Taking sr itself for that floor closed a loop through MB and MA
* that ran away at start-up.
XMCS  ct NB VSS VSS   sg13_lv_nmos w=2u l=10u ng=1   $ tail, 100 nA
XMCF  cm INP ct VSS   sg13_lv_nmos w=4u l=8u ng=1    $ input; only a gate on the tap
XMCG  cm fl ct VSS    sg13_lv_nmos w=4u l=8u ng=1    $ floor input, matched to MCF
XMFL  VSS VSS fl fl   sg13_lv_pmos w=8u l=2u ng=1    $ floor level, about sr's with x at VSS
XMFP  fl PB VDD VDD   sg13_lv_pmos w=0.8u l=2u ng=1  $ 30 nA
XMCD  WR WR ct VSS    sg13_lv_nmos w=4u l=8u ng=1    $ feedback, matched to MCF
XMCL  cm cm cs VDD    sg13_lv_pmos w=2u l=4u ng=1    $ mirror
XMCM  WR cm cs VDD    sg13_lv_pmos w=2u l=4u ng=1    $ matched to MCL
XMCW  cs enb VDD VDD  sg13_lv_pmos w=2u l=1u ng=1    $ power-down stack; holding cm high instead left MCF and MCG leaking 15 nA each at fast

* LEVEL SHIFTER AND REPLICA
* sr = WR - (Vsg(MB) - Vsg(MA)) = WR - n U_T ln(density ratio), all at constant currents. The
* replica carries pair 2's full-scale density, so G2 is where the pair would run at full feed
* with V_BS = V_REV; below full feed pair 2 needs less Vsg and its V_BS only grows.
XMB   x x WR WR       sg13_lv_pmos w=1u l=8u ng=1    $ 17 nA on W/L 1/8: dense
XMBS  x NB VSS VSS    sg13_lv_nmos w=0.6u l=20u ng=1 $ 13 to 20 nA: pulls x down after start-up (at 5 nA it took 6 us at slow); the copy sources it, which sets WR 10 mV below INP
XMA   VSS x sr WR     sg13_lv_pmos w=8u l=1u ng=1    $ 28 nA on W/L 8: sparse, so V_REV = 95 mV at typ; short, to keep x light; well on WR, or its gate followed sr at start-up
XMAS  sr PB VDD VDD   sg13_lv_pmos w=1.6u l=2u ng=1  $ 57 nA for MA and the replica
XMR   g2r g2r sr WR   sg13_lv_pmos w=2u l=2u ng=1    $ 30 nA: 15 nA/um, pair 2's density at full feed
XMRS  g2r NB VSS VSS  sg13_lv_nmos w=0.7u l=10u ng=1 $ replica sink

* GATE-LINE FOLLOWER
* G2 (200 um2 of pair-2 gate) is driven at 130 nA, whatever the switch holds. The 7:4 mirror
* sets G2 a few tens of mV below g2r, which adds to V_REV and pulls G2 to ~20 mV at the
* bottom of the range.
XMGT  ft PB VDD VDD   sg13_lv_pmos w=4u l=2u ng=1    $ tail, 130 nA
XMGA  fm g2r ft ft    sg13_lv_pmos w=8u l=2u ng=1    $ input, weak inversion for headroom near the top
XMGB  G2 G2 ft ft     sg13_lv_pmos w=8u l=2u ng=1    $ feedback, matched to MGA
XMGC  fm fm VSS VSS   sg13_lv_nmos w=4u l=8u ng=1    $ mirror
XMGD  G2 fm VSS VSS   sg13_lv_nmos w=7u l=8u ng=1    $ 7:4 of MGC

* POWER-DOWN
* In power-down every node of the pair-2 branch is held at a rail, with the inputs (pair 2's
* wells) near VSS too. S2 stays held while the clamp holds VOUT at VSS, or pair 2 would run
* with its INN well forward biased; G2 and the replica chain run from EN on.
XMIEP enb EN VDD VDD  sg13_lv_pmos w=0.3u l=0.5u ng=1   $ local EN inverter, least leakage
XMIEN enb EN VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK1  s2 OFF VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pair-2 sources
XMK2  G2 enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pair-2 gates
XMK3  ct enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ well copy
XMK4  WR enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK11 cm enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK12 cs enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK5  x enb VSS VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1 $ level shifter
XMK6  sr enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK13 fl enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK7  g2r enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ replica
XMK8  ft enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ follower tail
XMK9  p2d enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feed diode; MFS cuts its source
XMK10 vf enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends buf_in
