# This fragment does not choose the top Makefile's default goal.
PLOTS_SAVED_GOAL := $(.DEFAULT_GOAL)

PYTHON   ?= python3
SIGNOFF  ?= signoff
PLOTS_OUT = build/plots
PLOTS_CORNERS = typ slow fast

# RUNS
# The wake bench runs three ngspice side by side, so it runs first and alone. Two chains then
# run side by side, the linearity runs (two ngspice each) and the one-ngspice runs, each chain
# one run at a time, so that no more than three ngspice run at once.
PLOTS_WAKE   = $(PLOTS_OUT)/wake_typ.done
PLOTS_PAIRED = $(PLOTS_CORNERS:%=$(PLOTS_OUT)/linearity_%.done)
PLOTS_SINGLE = $(PLOTS_CORNERS:%=$(PLOTS_OUT)/loop_%.done) \
               $(PLOTS_CORNERS:%=$(PLOTS_OUT)/step_%.done) $(PLOTS_OUT)/noise_typ.done

# The commit is the last one that changed a file the records come from, so that committing the
# plots themselves does not split one set of runs across commits.
PLOTS_SOURCES = spice benches signoff post rtl layout mk/seq.tcl ':!post/plots.py' \
  ':!post/crossings.py' ':!signoff/pending'

# Each run leaves its folder, its printed output (.log), the commit of its sources (.commit)
# and its wall time (.time); the .done stamp only when signoff exits 0.
define PLOTS_RUN
$(PLOTS_OUT)/$(1)_$(2).done:
	@mkdir -p $(PLOTS_OUT)
	@rm -f $$@
	@commit=$$$$(git log -1 --format=%h --abbrev=12 -- $(PLOTS_SOURCES)); \
	git diff --quiet HEAD -- $(PLOTS_SOURCES) || commit="$$$$commit+changes"; \
	echo "$$$$commit" > $(PLOTS_OUT)/$(1)_$(2).commit
	@echo "plots: $(1) at $(2)"
	@start=$$$$(date +%s); \
	$(SIGNOFF) sim signoff/nutrad.toml $(1) --corner $(2) -j 1 --samples 0 \
	  --out $(PLOTS_OUT)/$(1)_$(2) > $(PLOTS_OUT)/$(1)_$(2).log 2>&1 || \
	  { echo "plots: $(1) at $(2) failed (see $(PLOTS_OUT)/$(1)_$(2).log)" >&2; exit 1; }; \
	echo "$$$$(( $$$$(date +%s) - start )) s" > $(PLOTS_OUT)/$(1)_$(2).time
	@touch $$@
endef
$(eval $(call PLOTS_RUN,wake,typ))
$(eval $(call PLOTS_RUN,noise,typ))
$(foreach b,linearity loop step,$(foreach c,$(PLOTS_CORNERS),$(eval $(call PLOTS_RUN,$(b),$(c)))))

# each chain's runs one after another, the first after the wake run
plots_chain = $(if $(word 2,$(1)),$(eval $(word 2,$(1)): | $(word 1,$(1)))$(call plots_chain,$(wordlist 2,$(words $(1)),$(1))))
$(call plots_chain,$(PLOTS_WAKE) $(PLOTS_PAIRED))
$(call plots_chain,$(PLOTS_WAKE) $(PLOTS_SINGLE))

# PLOTS
.PHONY: plots plots-runs plots-figures plots-clean
plots: seq layout
	$(MAKE) -j 2 plots-runs
	$(MAKE) plots-figures

plots-runs: $(PLOTS_PAIRED) $(PLOTS_SINGLE)

plots-figures:
	$(PYTHON) post/plots.py $(PLOTS_OUT) doc

plots-clean:
	rm -rf $(PLOTS_OUT)

.DEFAULT_GOAL := $(PLOTS_SAVED_GOAL)
