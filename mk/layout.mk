# Nutrad -- the drawn core: buf_in and buf_out from their KLayout scripts (included by the top
# Makefile).
#
#   make layout       draws build/layout/buf_in.gds and buf_out.gds from the kit's PCells, with
#                     each device's size read from spice/CELL.sp, then measures LU.b and the
#                     wide-metal spacings on both (layout/rules.py; fails on a violation)
#   make layout-png   doc/buf_in_layout.png and doc/buf_out_layout.png from the GDS
#
# The scripts need the klayout Python module and the kit's PCells: KLAYOUT_PATH defaults to
# the kit's KLayout folder under $PDK_ROOT. GDS files are built, never committed.

# This fragment does not choose the top Makefile's default goal.
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS   = buf_in buf_out
LAYOUT_GDS     = $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PNG     = $(LAYOUT_CELLS:%=doc/%_layout.png)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/rules.py $(LAYOUT_GDS)

build/layout/%.gds: layout/%.py layout/common.py spice/%.sp
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/$*.py spice/$*.sp $@ || { rm -f $@; exit 1; }

layout-png: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/png.py $(LAYOUT_GDS)

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
