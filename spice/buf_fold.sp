* Nutrad -- buffer summing stage: NMOS folded cascode with gain-boosted cascodes and a cascoded PMOS mirror
.subckt buf_fold VDD VSS F1 F2 O1 NB EN

* SINKS
XMS1  F1 NB s1 VSS    sg13_lv_nmos w=18u l=10u ng=2  $ 0.9 uA (4.5 x bias diode 4/10): both sinks must outrun the tail plus the whole pair-2 feed, or F1 and F2 latch high
XMW1  s1 EN VSS VSS   sg13_lv_nmos w=4u l=0.13u ng=1  $ power-down stack: O1 is held at VDD, and MC1/MS1 alone leaked 31 nA at fast; on, ~1 kOhm
XMS2  F2 NB s2 VSS    sg13_lv_nmos w=18u l=10u ng=2  $ matched to MS1
XMW2  s2 EN VSS VSS   sg13_lv_nmos w=4u l=0.13u ng=1  $ matched to MW1

* CASCODES AND BOOSTERS
* Each booster holds its folding node at its own Vgs, which tracks the sinks' Vgs, so the sinks
* keep about 5 U_T (0.15, 0.21 and 0.27 V at fast, typ and slow) and pair 1's drains keep
* their headroom at 31 mV. F1 is also the CC node: the Miller capacitor from VOUT enters there.
XMC1  O1 vg1 F1 VSS   sg13_lv_nmos w=2u l=1u ng=1    $ 0.4..1.0 uA; little gate, so that CB holds it near 6 MHz, where F1 peaked at the top of the range
XMC2  ol vg2 F2 VSS   sg13_lv_nmos w=2u l=1u ng=1    $ matched to MC1
XMA1  vg1 F1 VSS VSS  sg13_lv_nmos w=1.9u l=10u ng=1 $ booster: 0.1 uA near the sinks' density; gain ~40
XMA2  vg2 F2 VSS VSS  sg13_lv_nmos w=1.9u l=10u ng=1 $ matched to MA1
XMB1  vg1 pd VDD VDD  sg13_lv_pmos w=0.5u l=2u ng=1  $ booster load, a copy of MPD: 0.1 uA
XMB2  vg2 pd VDD VDD  sg13_lv_pmos w=0.5u l=2u ng=1  $ matched to MB1
XCB1  vg1 VSS cap_cmim w=14u l=14u                  $ 0.3 pF: keeps the booster's unity gain under F1's pole; more slows the boosters at the wake
XCB2  vg2 VSS cap_cmim w=14u l=14u                  $ matched to CB1

* MIRROR LOAD
* O1 sits one output-device Vsg below VDD, 0.24 V at fast and 31 mV: the cascode's gate is set
* so that the load and the cascode get about 0.12 V each there.
XMPL1 pl1 ol VDD VDD  sg13_lv_pmos w=20u l=2u ng=4   $ 40 um2 for the offset budget; mirror pole (ol) ~12 MHz at typ, 25 x the UGF
XMPL2 pl2 ol VDD VDD  sg13_lv_pmos w=20u l=2u ng=4   $ diode side, matched to MPL1
XMPC1 O1 pc pl1 VDD   sg13_lv_pmos w=20u l=1u ng=4   $ weak inversion: saturated with ~0.12 V
XMPC2 ol pc pl2 VDD   sg13_lv_pmos w=20u l=1u ng=4   $ matched to MPC1

* CASCODE AND BOOSTER BIAS
* Vsd(load) = Vsg(MPD) + 0.1 uA x RPD - Vsg(MPC). MPD's part (n U_T ln of its density over the
* cascodes') grows with temperature and rhigh's falls, so the load keeps 0.12 to 0.13 V at every
* corner.
XMPD  pd pd VDD VDD   sg13_lv_pmos w=0.5u l=2u ng=1  $ ~8 x the cascodes' density
XRPD  pd pc VSS rhigh w=0.5u l=51u b=3               $ 0.56 MOhm (412 squares in 4 legs)
XMNPC pc NB spc VSS   sg13_lv_nmos w=2u l=10u ng=1   $ 0.1 uA (half of the bias diode)
XMWPC spc EN VSS VSS  sg13_lv_nmos w=1u l=0.13u ng=1 $ power-down stack
XMPPD pd EN VDD VDD   sg13_lv_pmos w=0.3u l=0.5u ng=1 $ off: pd and pc to VDD, cascodes and booster loads dark
.ends buf_fold
