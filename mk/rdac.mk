# Keep the top Makefile's default goal
RDAC_SAVED_GOAL := $(.DEFAULT_GOAL)

PYTHON   ?= python3
RDAC_GEN  = spice/gen_rdac.py
RDAC_SP   = spice/rdac.sp

.PHONY: rdac rdac-check
rdac:
	$(PYTHON) $(RDAC_GEN) $(RDAC_SP).tmp && mv -f $(RDAC_SP).tmp $(RDAC_SP)

rdac-check:
	@tmp=$$(mktemp) || exit 1; \
	if ! $(PYTHON) $(RDAC_GEN) > $$tmp; then \
	  rm -f $$tmp; echo "rdac-check: $(RDAC_GEN) failed" >&2; exit 1; \
	fi; \
	if cmp -s $$tmp $(RDAC_SP); then \
	  rm -f $$tmp; echo "rdac-check: $(RDAC_SP) matches a fresh generation"; \
	else \
	  diff -u $(RDAC_SP) $$tmp | head -n 40 >&2; rm -f $$tmp; \
	  echo "rdac-check: $(RDAC_SP) differs from a fresh generation by $(RDAC_GEN) (run make rdac)" >&2; \
	  exit 1; \
	fi

.DEFAULT_GOAL := $(RDAC_SAVED_GOAL)
