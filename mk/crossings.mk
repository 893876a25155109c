# This fragment does not choose the top Makefile's default goal.
CROSSINGS_SAVED_GOAL := $(.DEFAULT_GOAL)

PYTHON   ?= python3
SIGNOFF  ?= signoff
CROSSINGS_OUT = build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_DOC = doc/crossings.md

# CROSSINGS
CROSSINGS = slow_cold fast_low fast_cold slow_hot typ_rc_wcs typ_rc_bcs fast_res_wcs slow_res_bcs fast
CROSSINGS_BENCHES = ipd loop step rdac handover linearity

CROSSING_slow_cold    = signoff/nutrad.toml --corner slow
CROSSING_fast_low     = signoff/nutrad.toml --corner fast --at vdd=1.08
CROSSING_fast_cold    = signoff/nutrad.toml --corner fast --at temp=-20
CROSSING_slow_hot     = signoff/nutrad.toml --corner slow --at vdd=1.32 --at temp=85
CROSSING_typ_rc_wcs   = mk/crossings.toml --corner typ_rc_wcs
CROSSING_typ_rc_bcs   = mk/crossings.toml --corner typ_rc_bcs
CROSSING_fast_res_wcs = mk/crossings.toml --corner fast_res_wcs
CROSSING_slow_res_bcs = mk/crossings.toml --corner slow_res_bcs
CROSSING_fast         = signoff/nutrad.toml --corner fast

# The fast corner itself runs the linearity bench alone, as the reference for the low codes.
BENCHES_fast     = linearity

crossing_benches = $(or $(BENCHES_$(1)),$(CROSSINGS_BENCHES))
CROSSINGS_ALL = $(foreach c,$(CROSSINGS),$(foreach b,$(call crossing_benches,$(c)),$(CROSSINGS_OUT)/$(c)/$(b).rc))

# The linearity bench runs two ngspice of its own, so its runs go one at a time, after the rest.
CROSSINGS_PAIRED = $(filter %/linearity.rc,$(CROSSINGS_ALL))
CROSSINGS_SINGLE = $(filter-out %/linearity.rc,$(CROSSINGS_ALL))

# Each run keeps signoff's exit status, its printed output and the commit of its sources beside
# its folder. A run that fails still leaves its .rc, so the table lists it and make goes on.
# The commit is the last one that changed a file the figures come from, so that committing the
# table itself, the pending list or a bench that is not run here does not split one set of runs
# across commits.
CROSSINGS_SOURCES = spice benches signoff post rtl layout mk/seq.tcl mk/crossings.toml ':!post/crossings.py' \
  ':!signoff/pending' ':!benches/seqcheck.sp' ':!benches/wake.sp'

define CROSSING_RUN
$(CROSSINGS_OUT)/$(1)/$(2).rc: | build/seq/seq.sp build/layout/buf_in.gds build/layout/buf_out.gds
	@mkdir -p $$(@D)
	@rm -f $$@
	@commit=$$$$(git log -1 --format=%h --abbrev=12 -- $(CROSSINGS_SOURCES)); \
	git diff --quiet HEAD -- $(CROSSINGS_SOURCES) || commit="$$$$commit+changes"; \
	echo "$$$$commit $$$$(date -u +%Y-%m-%d)" > $(CROSSINGS_OUT)/$(1)/$(2).commit
	@echo "crossings: $(2) at $(1)"
	@$(SIGNOFF) sim $(CROSSING_$(1)) $(2) -j 1 --samples 0 --out $(CROSSINGS_OUT)/$(1)/$(2) \
	  > $(CROSSINGS_OUT)/$(1)/$(2).log 2>&1; echo $$$$? > $$@.tmp; mv -f $$@.tmp $$@
endef
$(foreach c,$(CROSSINGS),$(foreach b,$(call crossing_benches,$(c)),$(eval $(call CROSSING_RUN,$(c),$(b)))))

.PHONY: crossings crossings-single crossings-paired crossings-table crossings-clean
crossings: seq layout
	$(MAKE) -j $(CROSSINGS_JOBS) crossings-single
	$(MAKE) -j 1 crossings-paired
	$(MAKE) crossings-table

crossings-single: $(CROSSINGS_SINGLE)
crossings-paired: $(CROSSINGS_PAIRED)

crossings_comma = ,
crossings_space = $() $()
crossings-table:
	$(PYTHON) post/crossings.py $(CROSSINGS_OUT) \
	  $(foreach c,$(CROSSINGS),$(c)="$(CROSSING_$(c)):$(subst $(crossings_space),$(crossings_comma),$(call crossing_benches,$(c)))") \
	  > $(CROSSINGS_DOC).tmp && mv -f $(CROSSINGS_DOC).tmp $(CROSSINGS_DOC)

crossings-clean:
	rm -rf $(CROSSINGS_OUT)

.DEFAULT_GOAL := $(CROSSINGS_SAVED_GOAL)
