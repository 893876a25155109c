Nutrad -- second review of the plan
===================================

Cases found by reading the plan and the specification (nothing was simulated by the review).
Each case that held for the plan is entered here in short, with what the project did.

1. No defined state when the supply rises with PD low
-----------------------------------------------------

PD high is the sequencer's only reset. If a PMIC holds PD low while VDD and DVDD rise, the
flops start in any state; landing in ON would give EN = 1, CLAMP = 0 and READY = 1 at once with
the bias and string still settling, and no count would run. The wake, function and reset
benches all start with PD high, so none shows it.

Held for the plan. Done: the power-up rule (PD high while VDD, DVDD, VREF and IBIAS rise,
falling only once all are valid) is stated in the README's Pins, in the header of
rtl/nutrad_seq.sv and in spice/nutrad.sp. A power-on reset ORed with PD is not built; it stands
in signoff/pending (key ``por``). Not simulated: a flop's state after a supply ramp in ngspice is
whatever the solver picks and shows nothing about silicon.
