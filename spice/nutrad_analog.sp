* Nutrad -- analog top: rdac, buffer and bias
.subckt nutrad_analog VDD VSS VREF IBIAS EN CLAMP D0 D1 D2 D3 D4 D5 D6 D7 VOUT
xdac  VREF VSS VDD EN D0 D1 D2 D3 D4 D5 D6 D7 vtap        rdac
xbuf  VDD VSS vtap VOUT VOUT off offb nb pb vsw EN         buffer
xbias VDD VSS IBIAS EN CLAMP VOUT off offb nb pb vsw       bias
.ends nutrad_analog
