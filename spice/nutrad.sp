* Nutrad -- the macro: analog top and wake-up sequencer (cell seq, on DVDD)
.subckt nutrad VDD DVDD VSS VREF IBIAS D0 D1 D2 D3 D4 D5 D6 D7 PD CLK VOUT READY
xana VDD VSS VREF IBIAS en clamp D0 D1 D2 D3 D4 D5 D6 D7 VOUT nutrad_analog
xseq DVDD VSS CLK PD en clamp READY seq
.ends nutrad
