* Nutrad -- unity-gain buffer: buf_in + buf_fold + buf_out (hand-written parent).
* INN is a port so that a loop bench can break the loop at the feedback input; in the DAC
* (nutrad_analog.sp) INN is tied to VOUT. F1 is the CC node (buf_fold).
* Ports: VDD VSS INP INN VOUT OFF OFFB NB PB VCN VSW EN
.subckt buffer VDD VSS INP INN VOUT OFF OFFB NB PB VCN VSW EN
xin   VDD VSS INP INN f1 f2 PB VSW EN    buf_in
xfold VDD VSS f1 f2 o1 NB VCN EN         buf_fold
xout  VDD VSS o1 f1 VOUT OFF OFFB NB EN    buf_out
.ends buffer
