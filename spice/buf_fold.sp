* Nutrad -- buffer summing stage: NMOS folded cascode with PMOS low-voltage cascode mirror
* (hand-written).
*
* F1 and F2 are the folding nodes: the sources of the NMOS cascodes MC1/MC2 and the drains
* of the sinks MS1/MS2, into which the input pairs' drains feed. F1 is on the output side:
* it is also the CC node, the low-impedance point where the Miller capacitor from VOUT
* enters (indirect compensation, DR3), so that the loop's unity-gain frequency stays gm/Cc
* even where the output device leaves saturation near a rail.
* Sinks carry 0.8 uA each: more than a pair-2 device's 0.575 uA, leaving 0.225 uA for each
* cascode branch in pair 2's range and 0.7 uA in pair 1's.
* The NMOS cascodes take their gate from VCN, a low-voltage cascode line (Prodanov and Green,
* Section II): VCN = Vgs at the cascodes' density plus a resistor drop, so the sinks keep
* ~0.18 V whatever their threshold.
* The PMOS mirror (MPL1/MPL2) is not cascoded: O1 sits at VDD - Vsg(output device), only
* ~0.21 V below VDD at the fast corner, which leaves no room for a cascode (a cascoded load
* went into triode there; docs/failures.md). Long loads (L = 8 um) keep the mirror's error
* from the O1 - OL difference below ~1 nA (~0.3 mV at the input).
*
* Ports: VDD VSS F1 F2 O1 NB VCN EN (EN low opens the sinks' stack switches: power-down)
.subckt buf_fold VDD VSS F1 F2 O1 NB VCN EN
XMS1  F1 NB s1 VSS    sg13_lv_nmos w=16u l=10u ng=2  $ 0.8 uA (4 x bias diode 4/10); 160 um2 for matching (DR2)
XMW1  s1 EN VSS VSS   sg13_lv_nmos w=4u l=0.13u ng=1  $ power-down stack: O1 is held at VDD, and MC1/MS1 alone leaked 31 nA
*                                                     at fast; on, ~1 kOhm (0.8 mV)
XMS2  F2 NB s2 VSS    sg13_lv_nmos w=16u l=10u ng=2  $ matched to MS1
XMW2  s2 EN VSS VSS   sg13_lv_nmos w=4u l=0.13u ng=1  $ matched to MW1
XMC1  O1 VCN F1 VSS   sg13_lv_nmos w=16u l=6u ng=2   $ cascode, 0.2..0.7 uA; L = 6 um: little DIBL, so F1 = F2 although O1 != OL
XMC2  ol VCN F2 VSS   sg13_lv_nmos w=16u l=6u ng=2   $ matched to MC1
XMPL1 O1 ol VDD VDD   sg13_lv_pmos w=20u l=8u ng=2   $ mirror load, 0.2..0.7 uA; 160 um2 for matching (DR2)
XMPL2 ol ol VDD VDD   sg13_lv_pmos w=20u l=8u ng=2   $ diode side, matched to MPL1
.ends buf_fold
