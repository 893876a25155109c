# Keep the top Makefile's default goal
SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

# KIT VIEWS
SEQ_KIT     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY = $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_VERILOG = $(SEQ_KIT)/verilog/sg13g2_stdcell.v
SEQ_SPICE   = $(SEQ_KIT)/spice/sg13g2_stdcell.spice
SEQ_RTL     = rtl/nutrad_seq.sv
SEQ_OUT     = build/seq
YOSYS      ?= yosys

.PHONY: seq
seq: $(SEQ_OUT)/seq.sp

# abc writes its scratch files under TMPDIR
$(SEQ_OUT)/seq.sp: $(SEQ_RTL) mk/seq.tcl mk/seq.mk
	@test -n "$(PDK_ROOT)" || { echo "seq: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(SEQ_OUT)
	SEQ_RTL=$(SEQ_RTL) SEQ_OUT=$(SEQ_OUT) SEQ_LIBERTY=$(SEQ_LIBERTY) \
	SEQ_VERILOG=$(SEQ_VERILOG) SEQ_SPICE=$(SEQ_SPICE) TMPDIR=/tmp \
	$(YOSYS) -q -l $(SEQ_OUT)/yosys.log -c mk/seq.tcl || { rm -f $@; exit 1; }
	@echo "seq: $$(sed -n '/^\.subckt seq /,/^\.ends seq/p' $@ | grep -c '^X') cells in $@"

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
