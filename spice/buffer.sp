* Nutrad -- unity-gain buffer: buf_in, buf_fold and buf_out
* INN is a port so that the loop bench can break the loop at the feedback input.
.subckt buffer VDD VSS INP INN VOUT OFF OFFB NB PB VCN VSW EN
xin   VDD VSS INP INN f1 f2 PB VSW EN    buf_in
xfold VDD VSS f1 f2 o1 NB VCN EN         buf_fold
xout  VDD VSS o1 f1 VOUT OFF OFFB NB EN  buf_out
.ends buffer
