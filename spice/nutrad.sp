* Nutrad -- the macro: analog top + wake-up sequencer (hand-written parent; .included by
* decks after buffer.sp and nutrad_analog.sp). The sequencer is the gate netlist of
* rtl/nutrad_seq.sv that make writes (cell seq), on DVDD.
* Pins: VDD DVDD VSS VREF IBIAS D0..D7 PD CLK VOUT READY (architecture, Pins).
* Power-up rule: PD must be high while VDD, DVDD, VREF and IBIAS rise (PD is the only reset).
.subckt nutrad VDD DVDD VSS VREF IBIAS D0 D1 D2 D3 D4 D5 D6 D7 PD CLK VOUT READY
xana VDD VSS VREF IBIAS en clamp D0 D1 D2 D3 D4 D5 D6 D7 VOUT nutrad_analog
xseq DVDD VSS CLK PD en clamp READY seq
.ends nutrad
