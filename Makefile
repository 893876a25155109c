PYTHON ?= python3
SIGNOFF ?= signoff

.DEFAULT_GOAL := all
include mk/*.mk

.PHONY: all dac test opt clean clock clock-check
all: seq layout dac

# MAIN JOB
STEP_DAT = build/signoff/nutrad.sim.step/spec/step/typ/step.dat
dac: seq layout
	$(SIGNOFF) sim signoff/nutrad.toml step --corner typ
	@awk 'NR > 1 && $$1 <= 4.9e-6 { v64 = $$2 } NR > 1 { v192 = $$2 } \
	  END { if (v64 == "" || v192 == "") exit 1; \
	        printf "code  64: VOUT = %.2f mV (ideal %.2f)\ncode 192: VOUT = %.2f mV (ideal %.2f)\n", \
	        v64 * 1000, 64000 / 256, v192 * 1000, 192000 / 256 }' $(STEP_DAT)

# TEST COMMAND
# pytest and every configuration run side by side, each into its own log under build/test, and
# every one runs to its end even after a failure, so that one run shows all that is open. The
# logs are printed once all have finished.
test: seq layout
	@mkdir -p build/test; status=0; runs=""; \
	$(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1 & pytest_pid=$$!; \
	for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  name=$$(basename $$c .toml); \
	  $(SIGNOFF) run $$c > build/test/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	wait $$pytest_pid || status=1; \
	echo "---- pytest ----"; cat build/test/pytest.log; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "---- signoff run signoff/$${run#*:}.toml ----"; cat build/test/$${run#*:}.log; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

# OPERATING POINTS
opt: layout
	$(SIGNOFF) sim signoff/nutrad.toml opt --corner typ --schematic
	$(PYTHON) post/op_table.py build/signoff/nutrad.sim.opt/spec/opt/typ > doc/buffer_op.md.tmp
	mv -f doc/buffer_op.md.tmp doc/buffer_op.md

clean:
	rm -rf build

# BENCH-SIDE DIGITAL SOURCES
# benches/clock.inc, *_codes.inc and ipd_pd.inc are committed beside their generator.
clock:
	for w in clock func iq lincheck ipd; do \
	  out=benches/$$w.inc; [ $$w = clock ] || out=benches/$${w}_codes.inc; \
	  [ $$w = ipd ] && out=benches/ipd_pd.inc; \
	  $(PYTHON) benches/gen_edges.py $$w > $$out.tmp && mv -f $$out.tmp $$out || exit 1; done

clock-check:
	@for w in clock func iq lincheck ipd; do \
	  out=benches/$$w.inc; [ $$w = clock ] || out=benches/$${w}_codes.inc; \
	  [ $$w = ipd ] && out=benches/ipd_pd.inc; \
	  $(PYTHON) benches/gen_edges.py $$w | cmp -s - $$out || \
	  { echo "clock-check: $$out differs from benches/gen_edges.py's output (run make clock)" >&2; exit 1; }; done
	@echo "clock-check: benches/clock.inc, func_codes.inc, iq_codes.inc, lincheck_codes.inc and ipd_pd.inc match a fresh generation"
