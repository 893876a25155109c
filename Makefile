# Nutrad -- 8-bit voltage DAC macro, IHP SG13G2.
#
#   make            builds the sequencer's gate netlist and runs the main job: the analog top
#                   at typical through a 64 -> 192 code step (bench step), printing VOUT at
#                   both codes. (The whole-macro function bench does not run through yet:
#                   signoff/pending.)
#   make test       the tests of the project's own measurement scripts (pytest)
#   make opt        the buffer's and bias's operating points at typical -> docs/buffer_op.md
#   make signoff    signoff run on every configuration in signoff/ (minutes)
#   make crossings  the blocks' shortest benches at the crossings -> doc/crossings.md (an hour
#                   or more, two ngspice at a time; outside CI)
#
# Needs: $PDK_ROOT with ihp-sg13g2, yosys (read_slang built in), ngspice, python3 with numpy
# and pytest, and the signoff tool on PATH.

PYTHON ?= python3
SIGNOFF ?= signoff

.DEFAULT_GOAL := all
include mk/*.mk

.PHONY: all dac test opt signoff clean clock clock-check
all: seq dac

STEP_DAT = build/signoff/nutrad.sim.step/spec/step/typ/step.dat
dac: seq
	$(SIGNOFF) sim signoff/nutrad.toml step --corner typ
	@awk 'NR > 1 && $$1 <= 4.9e-6 { v64 = $$2 } NR > 1 { v192 = $$2 } \
	  END { if (v64 == "" || v192 == "") exit 1; \
	        printf "code  64: VOUT = %.2f mV (ideal %.2f)\ncode 192: VOUT = %.2f mV (ideal %.2f)\n", \
	        v64 * 1000, 64000 / 256, v192 * 1000, 192000 / 256 }' $(STEP_DAT)

test:
	$(PYTHON) -m pytest -q tests

opt:
	$(SIGNOFF) sim signoff/nutrad.toml opt --corner typ
	$(PYTHON) post/op_table.py build/signoff/nutrad.sim.opt/spec/opt/typ > docs/buffer_op.md

signoff: seq
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$c || exit 1; done

clean:
	rm -rf build

# benches/clock.inc, *_codes.inc and ipd_pd.inc are generated (the macro benches' digital sources) and
# committed beside their script
clock:
	for w in clock func iq ipd; do \
	  out=benches/$$w.inc; [ $$w = clock ] || out=benches/$${w}_codes.inc; \
	  [ $$w = ipd ] && out=benches/ipd_pd.inc; \
	  $(PYTHON) benches/gen_edges.py $$w > $$out.tmp && mv -f $$out.tmp $$out || exit 1; done

clock-check:
	@for w in clock func iq ipd; do \
	  out=benches/$$w.inc; [ $$w = clock ] || out=benches/$${w}_codes.inc; \
	  [ $$w = ipd ] && out=benches/ipd_pd.inc; \
	  $(PYTHON) benches/gen_edges.py $$w | cmp -s - $$out || \
	  { echo "clock-check: $$out differs from benches/gen_edges.py's output (run make clock)" >&2; exit 1; }; done
	@echo "clock-check: benches/clock.inc, func_codes.inc, iq_codes.inc and ipd_pd.inc match a fresh generation"
