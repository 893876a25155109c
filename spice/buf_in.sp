* Nutrad -- buffer input stage: replica-biased bulk-driven rail-to-rail pair
.subckt buf_in VDD VSS INP INN F1 F2 PB VSW EN

* PAIR 1 AND ITS TAIL
XMT1  s1 PB VDD VDD   sg13_lv_pmos w=8u l=2u ng=1    $ 0.2 uA on W/L 4: weak inversion, saturated with the ~0.13 V left once the switch holds the tail
XM1P  F1 INP s1 s1    sg13_lv_pmos w=10u l=2u ng=1   $ 0.1 uA each, weak inversion; 20 um2 for 0.5 mV sigma
XM1N  F2 INN s1 s1    sg13_lv_pmos w=10u l=2u ng=1   $ matched to M1P

* CURRENT SWITCH
XMSW  swd VSW s1 s1   sg13_lv_pmos w=20u l=2u ng=2   $ 2 x a pair-1 device: half the tail at VIN = VSW; 10-90 % over ~0.15 V

* SWITCH-CURRENT MIRRORS
* The PMOS side is short (L = 2 um) and narrow, so that p2d carries little gate and the feed
* follows the switch within a few hundred ns even at a few percent of its current.
XMTK  swd PB VDD VDD  sg13_lv_pmos w=0.15u l=4u ng=1 $ keep-alive 1.9 nA (1 % of the tail): pair 2 and its replica never idle
XMN0  swd swd VSS VSS sg13_lv_nmos w=4u l=10u ng=1  $ diode, takes the stolen tail (0..0.2 uA); L = 10 um: at L = 2 um, DIBL gave MN1 0.84 x MN0 at fast
XMN1  p2d swd VSS VSS sg13_lv_nmos w=2u l=10u ng=1  $ 0.1 uA into the PMOS diode
XMN2  G2 swd VSS VSS  sg13_lv_nmos w=2u l=10u ng=1  $ replica sink, 0.1 uA
XMN3  x swd VSS VSS   sg13_lv_nmos w=1u l=10u ng=1  $ level-shifter sink, 0.05 uA
XMP0  p2d p2d vf VDD  sg13_lv_pmos w=1.6u l=2u ng=1  $ PMOS diode, 0.1 uA on W/L 0.8: weak inversion
XMP1  s2 p2d vf VDD   sg13_lv_pmos w=23u l=2u ng=2   $ 14.4 x MP0 = 1.44 uA into S2: ~0.65 uA a pair-2 device, replica, MB; ratio from the loop bench at three corners
XMP2  WR p2d vf VDD   sg13_lv_pmos w=0.8u l=2u ng=1  $ 0.05 uA through MA
XMPPD p2d EN VDD VDD  sg13_lv_pmos w=1u l=0.5u ng=1  $ power-down: p2d to VDD, or MP1 copies MN1's leakage into pair 2
XMFS  vf enb VDD VDD  sg13_lv_pmos w=4u l=0.13u ng=1 $ power-down stack: S2 is held at VSS, and MP1 alone leaks tens of nA at fast; on, ~1 mV

* PAIR 2, DRIVEN AT THE WELLS
* Each device sits in its own n-well, which is the input.
XM2P  F1 G2 s2 INP    sg13_lv_pmos w=50u l=2u ng=5   $ ~0.65 uA, weak inversion; 100 um2 for the offset budget
XM2N  F2 G2 s2 INN    sg13_lv_pmos w=50u l=2u ng=5   $ matched to M2P
* The wells' junction to the substrate is in no model and not in Magic's extraction: the
* parent (buffer.sp) carries it for the drawn wells, so this file stays the LVS source.

* REPLICA AND LEVEL SHIFTER
XMR   G2 G2 s2 WR     sg13_lv_pmos w=8u l=2u ng=1    $ 1/6.5 of M2P at 0.1 uA: the pair's density
XMB   x x s2 s2       sg13_lv_pmos w=8u l=2u ng=1    $ 0.05 uA on W/L 4: low density
XMA   VSS x WR WR     sg13_lv_pmos w=1u l=4u ng=1    $ 0.05 uA on W/L 1/4: 16 x MB's density, so WR - S2 = n U_T ln 16

* POWER-DOWN
* Pair 2's source, gate line and replica nodes are held at VSS, with the inputs (its wells)
* near VSS too, so no junction of pair 2 is forward biased in power-down.
XMIEP enb EN VDD VDD  sg13_lv_pmos w=0.3u l=0.5u ng=1   $ local EN inverter, least leakage
XMIEN enb EN VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK4  s2 enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pair-2 sources
XMK5  G2 enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ pair-2 and replica gates
XMK6  WR enb VSS VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ replica well
XMK7  x enb VSS VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1 $ level shifter
.ends buf_in
