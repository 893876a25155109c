* Nutrad -- buffer summing stage: NMOS folded cascode with PMOS mirror load
.subckt buf_fold VDD VSS F1 F2 O1 NB VCN EN

* SINKS
XMS1  F1 NB s1 VSS    sg13_lv_nmos w=24u l=10u ng=3  $ 1.2 uA (6 x bias diode 4/10): both sinks must outrun the tail plus the whole pair-2 feed, or F1 and F2 latch high
XMW1  s1 EN VSS VSS   sg13_lv_nmos w=4u l=0.13u ng=1  $ power-down stack: O1 is held at VDD, and MC1/MS1 alone leaked 31 nA at fast; on, ~1 kOhm
XMS2  F2 NB s2 VSS    sg13_lv_nmos w=24u l=10u ng=3  $ matched to MS1
XMW2  s2 EN VSS VSS   sg13_lv_nmos w=4u l=0.13u ng=1  $ matched to MW1

* CASCODES
* F1 is also the CC node: the Miller capacitor from VOUT enters at this low-impedance source.
XMC1  O1 VCN F1 VSS   sg13_lv_nmos w=16u l=6u ng=2   $ 0.2..0.7 uA; L = 6 um: little DIBL, so F1 = F2 although O1 != OL
XMC2  ol VCN F2 VSS   sg13_lv_nmos w=16u l=6u ng=2   $ matched to MC1

* MIRROR LOAD
* Not cascoded: O1 sits only ~0.21 V below VDD at fast, which leaves no room for a cascode.
XMPL1 O1 ol VDD VDD   sg13_lv_pmos w=10u l=4u ng=2   $ 0.2..0.7 uA; 40 um2: its pole (ol) stays near 4 x the UGF, or common mode leaks in through the hand-over
XMPL2 ol ol VDD VDD   sg13_lv_pmos w=10u l=4u ng=2   $ diode side, matched to MPL1
.ends buf_fold
