# Wake-up sequencer

The sequencer (`rtl/nutrad_seq.sv`, module `nutrad_seq`) takes the macro from power-down to a
valid output. It runs on DVDD from the bench clock, enables the bias network and the string,
holds the output clamp for a counted number of cycles, then releases the output and raises
READY. In ngspice it runs as its gate netlist on the kit's standard cells, so its current and
its corners are real.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | bench clock, 1 MHz |
| PD | in | power-down, high = off, asynchronous reset of every flop |
| EN | out | enables the bias network and the string |
| CLAMP | out | holds VOUT softly at ground and the output stage off |
| READY | out | wake-up done |

| parameter | default | meaning |
|---|---|---|
| N_BIAS | 8 | CLK cycles in BIAS, for the bias lines and the summing stage's boosters to settle |
| N_SETTLE | 18 | CLK cycles in SETTLE, for a full-scale rise and settling |

## States

| state | entered by | EN | CLAMP | READY |
|---|---|---|---|---|
| OFF | PD high, from any state | 0 | 1 | 0 |
| BIAS | PD low, after a two-flop synchroniser | 1 | 1 | 0 |
| SETTLE | N_BIAS cycles later | 1 | 0 | 0 |
| ON | N_SETTLE cycles later | 1 | 0 | 1 |

We encode the state register as the outputs {EN, CLAMP, READY}, so each output is a flop's Q
with no gate after it and cannot glitch. CLAMP's flop is set by PD, the others are cleared. An
unused code returns to OFF at the next edge.

## Timing

PD high clears every flop asynchronously, so OFF follows within a gate delay and needs no clock.
The release of PD passes two flops on CLK. The first is `sync1` and the second is the EN bit of
the state register, so BIAS starts at the second rising edge after PD falls (one to two clock
periods later). CLAMP falls N_BIAS rising edges after EN rises, and READY rises N_SETTLE edges
after CLAMP falls. With the default counts at 1 MHz, READY comes 27 us to 28 us after PD falls.

One counter, as narrow as the larger count allows, times BIAS and then SETTLE. It holds in OFF
and ON, so once READY is high nothing but the clock toggles.

N_BIAS must cover the start of the bias chain at the slowest corner. With EN the bench
current charges the NMOS line (about 770 um2 of gate), then the PMOS line comes up and the summing
stage's boosters charge their 0.3 pF gates at 0.1 uA. At slow, with 1 pF on the IBIAS pin, the
boosters' gates were still 0.37 V short of their level when the clamp released after 6 cycles,
and code 8 overshot by 21 LSB; after 8 cycles they are settled and the overshoot is gone (a
wake deck of the macro at slow with those nodes saved).

N_SETTLE must cover the slowest wake-up at the slowest corner with margin, because READY is
defined as VOUT within 0.5 LSB of the code held since release. The wake bench checks this at
the moment READY rises, on a record long enough to settle at the code where the buffer's
hand-over starts. The two counts together keep READY 27.5 us after PD falls.

## Power-up

PD is the only reset. We built no power-on reset, so PD must be held high while VDD, DVDD, VREF
and IBIAS rise (datasheet, Pins). A flop's state after a supply ramp in ngspice is
whatever the solver picks, so this case is not simulated.

## Gate netlist

`make seq` synthesises the RTL with yosys (`mk/seq.tcl`) onto the kit's cells and writes
`build/seq/seq.sp`, the subcircuit `seq DVDD VSS CLK PD EN CLAMP READY` followed by the kit's
subcircuits of the cells used. It is built, not committed. The script guards against three
traps:

- write_spice prints a cell's pins in the order of the module it knows by that name. The kit's
  SPICE takes them in the order of the kit's Verilog, while Liberty lists them in another
  order, so we make blackbox modules from the Verilog headers and check the order against each
  used cell's `.subckt` line.
- dfflibmap may not use the Q-only flop. CLAMP's flop (reset value 1) is then mapped with D
  inverted and its output taken from Q_N, and the script checks that every output is a flop pin.
- Constants come from tie cells, so no ideal source appears inside the block.

## Stock flow

The sequencer is also taken through the ihp-sg13g2 platform of the OpenROAD flow scripts under
$FLOW_HOME, as a hard block that stands on its own. `flow/run.sh` runs the stock flow with our
configuration (`flow/config.mk`) and constraints (`flow/nutrad_seq.sdc`) from the RTL to a
routed block with filler cells and its GDS. It then times the final database with OpenROAD, one
Liberty corner at a time (`flow/sta.tcl`), with the extracted SPEF and our SDC, and prints
setup_slack_ns, hold_slack_ns (the worst of slow and fast) and route_violations (left by
detailed routing, from the flow's metrics) through `flow/figures.py`. It exits non-zero and
prints no figure when a stage or a report is missing. `make flow` runs it into `build/flow/`,
and signoff runs it as the bench `flow`, which the rows flow_setup, flow_hold and flow_drc
judge. The flow synthesises the RTL with its own yosys script, so its netlist is not
`build/seq/seq.sp`. It maps CLAMP's flop with an inverter after Q and puts a buffer at every
port, and neither can glitch.

The settings beyond the platform's defaults are:

- Corners slow and fast from the platform's Liberty (1.08 V at 125 C, 1.32 V at -40 C), which
  cover the project's slow and fast corners in temperature. The flow repairs both, with a hold
  margin of 0.1 ns.
- A core utilisation of 25 %. The stock grid's TopMetal1 straps need a core over about 54 um
  wide, so 40 % stops the grid with PDN-0185.
- Inputs on the bottom edge and outputs on the top edge, on Metal2 (`flow/pins.tcl`). Pins
  placed on the side edges lie under the ring's via stacks. In a first run with the placer's
  own pin positions, one spacing violation there took detailed routing 19 passes and 3 minutes
  to clear.
- Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global
  routing layer adjustment of 0.3.
- A clock tree with leaf clusters of 8 at most (Liberty's fanout limit binds the tree too) and
  a buffer every 100 um. Timing repair runs after the tree in `flow/post_cts.tcl`, which reads
  the SDC again with the clock propagated.
- Filler cells sg13g2_fill_1 and sg13g2_fill_2, with no decap cells. No metal density fill is
  drawn.

| constraint | value | reason |
|---|---|---|
| CLK | 1000 ns period | the 1 MHz bench clock |
| derate | 0.95 early, 1.05 late, cells and nets | on-chip variation at both corners |
| CLK, PD drivers | sg13g2_buf_4 | driven by logic on DVDD |
| PD | false path | see below |
| EN, CLAMP, READY load | 100 fF | switch gates across the analog top (CLAMP's 0.5 um x 10 um soft clamp is about 50 fF) and READY's macro pin, with wires |
| EN, CLAMP, READY output delay | 900 ns max, 0 min | nothing samples them, so each gets 100 ns from its CLK edge, well inside the one-period windows of the wake-up |

PD needs no timing. Its assertion clears every flop without a clock. At its release every
state and counter flop already holds the value its D input asks for, because sync1 is still
0, so only sync1 can go metastable and the EN flop re-times it. The time from PD rising to OFF
is the seq_off row, measured on the gate netlist in ngspice.

The figures below come from the flow bench in the CI run of commit c57e8c8 (`.ci/run` on a
clean clone), which took 226 s of wall time there beside the other benches. `make flow` at the
same commit gave the same figures, and `make flow-png` drew `doc/seq_layout.png` from its GDS.

| figure | slow | fast | row |
|---|---|---|---|
| setup slack (ns) | 98.594 | 99.415 | flow_setup, >= 0, met |
| hold slack (ns) | 0.478 | 0.199 | flow_hold, >= 0, met |
| detailed-routing violations | 0 | | flow_drc, = 0, met |

The worst setup path is CLAMP's output, from its flop through the inverter and the output
buffer into 100 fF. The worst hold path, at the fast corner, runs from a counter flop (cnt[2])
back to its own input. The block holds 72 cells (9 flops, 3 clock buffers) on a die of
97.5 um x 97.5 um with a core of 61 um x 61 um, and the stock ring around the core takes most
of that area.

![Routed sequencer](seq_layout.png)

## Verification

The seqcheck bench runs the gate netlist alone at every corner. Project rows hold EN, CLAMP and
READY to their counts (one to two, 9 to 10 and 27 to 28 clock periods after PD falls) and the
return to OFF to within 10 ns of PD rising. The stock flow's rows are described above.

The command bench `seq` runs two Icarus testbenches, and its figures are judged at typical
only, since the logic has no process corner in Icarus:

- `benches/seq_check.sv` drives the RTL inside the real-number model (`model/nutrad_model.sv`),
  whose parameters the bench first makes from block runs at the corner signoff passes. After
  each rising CLK edge it compares {EN, CLAMP, READY} with the state that the counts alone
  give (EN at the second edge after PD falls, CLAMP N_BIAS edges later, READY N_SETTLE edges
  after that), and expects OFF 1 ns after PD rises with no clock edge. Any output change that
  is neither at a rising edge with PD low nor at PD's rise, or a second change in one time
  step, is a glitch. At each READY it takes VOUT and requires it within 0.5 LSB of where VOUT
  settles over the next 100 us, and VOUT must stay in that band. The scenarios are wake-ups at
  codes 255, 8, 128, 192, 64 and 100, code changes once ON, PD in BIAS, SETTLE and ON between
  clock edges, PD pulses of 300 ns, 1 ns and 600 ns (the last across a rising edge), and six
  codes and release phases drawn with a fixed seed. It prints `seq.failures` and `seq.checks`.
- `benches/seq_reset.sv` runs the RTL and the gate netlist side by side (`make seq` also
  writes the mapped netlist as Verilog, module `nutrad_seq_gates`, which runs on the kit's
  Verilog cell models). The clock and PD start unknown. From PD's first rise on, every output
  change and a sample every 10 ns are looked at, through PD with the clock unknown, stopped
  and running, three wake-ups, PD between edges with the clock stopped high, and a PD pulse
  shorter than a clock period. `seq.unknown_outputs` counts the output bits (three per
  netlist) that were ever X or Z. A run with no unknown output must also show its three
  wake-ups in each netlist, since a netlist stuck in reset shows no X.

`post/seq.py` reads both logs, and a log cut short or missing a count fails the bench.

Note that the RTL's flops reset on PD's edge in simulation, so the testbenches raise PD from
X (as the supplies come up) rather than starting it high at time 0, where no edge would occur
until the first clock edge.

Planted fault `one_flop_synchroniser` (tests/faults) cuts the synchroniser to one flop, so EN
rises one edge early, and seq_bench must fail.

In the CI run of commit c57e8c8 the self-checking bench made 2081 checks with no failure, the
reset test saw no unknown output bit, and the planted fault made 39 checks fail. The seq bench
took 158 s there, most of it in the block runs for the model's parameters.
