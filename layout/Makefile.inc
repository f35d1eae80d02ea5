# Layout build

LW_LAYOUT_BUILD := build/layout
MAGIC           ?= magic
MAGIC_RC        ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Keep the including Makefile's default goal
lw_layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout extraction layout-picture

layout: $(LW_LAYOUT_BUILD)/lw_ramp.gds
extraction: $(LW_LAYOUT_BUILD)/lw_ramp.merged.spice

# Draw lw_ramp from the kit's device generators
$(LW_LAYOUT_BUILD)/lw_ramp.gds: layout/lw_ramp.tcl layout/Makefile.inc
	mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/lw_ramp.tcl > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	grep "^lw_ramp:" $(@D)/magic.log
	grep -q "^lw_ramp: wrote" $(@D)/magic.log

$(LW_LAYOUT_BUILD)/lw_ramp.lef: $(LW_LAYOUT_BUILD)/lw_ramp.gds

# Extract it through signoff, then merge its parallel units for simulation
$(LW_LAYOUT_BUILD)/lw_ramp.merged.spice: $(LW_LAYOUT_BUILD)/lw_ramp.gds layout/merge_units.tcl tcl/lulwilk/netlist.tcl
	$(SIGNOFF) extract signoff/lw_ramp.toml lw_ramp --out $(LW_LAYOUT_BUILD)/extract --to $(LW_LAYOUT_BUILD)
	tclsh layout/merge_units.tcl $(LW_LAYOUT_BUILD)/lw_ramp.spice $@

# Redraw the committed pictures of the drawn blocks
LW_DRAWN := lw_ramp lw_follower_pair lw_comp lw_sample
layout-picture: layout layout-lw_follower_pair layout-lw_comp layout-lw_sample
	for cell in $(LW_DRAWN); do \
		$(PYTHON_EXE) layout/render.py $(LW_LAYOUT_BUILD)/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

.DEFAULT_GOAL := $(lw_layout_saved_goal)
