* Nutrad -- unity-gain buffer: buf_in, buf_fold and buf_out
* INN is a port so that the loop bench can break the loop at the feedback input.
.subckt buffer VDD VSS INP INN VOUT OFF OFFB NB PB VSW EN
xin   VDD VSS INP INN f1 f2 PB NB VSW EN OFF OFFB buf_in
xfold VDD VSS f1 f2 o1 NB EN             buf_fold
xout  VDD VSS o1 f1 VOUT OFF OFFB NB EN  buf_out

* PAIR-2 WELLS
* The n-well to substrate junction of buf_in's input wells is in no MOS model, signoff's lvs
* takes no ideal element in buf_in's schematic, and Magic's extraction leaves wells out, so it
* stands here, where the schematic and the extracted cell both see it. Drawn wells (make
* layout prints them) at zero bias, with the kit's n-well junction data (70.1 aF/um2 and
* 471 aF/um of edge, the isolation box's n-well to substrate diode in the ngspice library).
XCWP  INP VSS cparasitic c=42f  $ M2P's well: 153.7 um2, 65.9 um of edge
XCWN  INN VSS cparasitic c=62f  $ M2N's two wells: 213.8 um2, 98.6 um of edge
.ends buffer
