# Keep the top Makefile's default goal
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

FLOW_OUT    = build/flow
FLOW_GDS    = $(FLOW_OUT)/orfs/results/ihp-sg13g2/nutrad_seq/base/6_final.gds
FLOW_PNG_WIDTH = 800
FLOW_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: flow flow-png
flow:
	SIGNOFF_DIR=$(FLOW_OUT) flow/run.sh

# The PNG is committed, drawn from the GDS of the last make flow. At 800 pixels it stays near
# 150 kB, where png.py's own width gives 360 kB for this block.
flow-png:
	@test -s $(FLOW_GDS) || { echo "flow-png: no $(FLOW_GDS) (run make flow)" >&2; exit 1; }
	cp -f $(FLOW_GDS) $(FLOW_OUT)/seq.gds
	$(FLOW_PYTHON) -c 'import sys; sys.path[:0] = ["layout"]; import png; \
	  png.WIDTH = $(FLOW_PNG_WIDTH); png.draw("$(FLOW_OUT)/seq.gds", "doc/seq_layout.png")'

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
