# Layout build

LW_LAYOUT_BUILD := build/layout
MAGIC           ?= magic
MAGIC_RC        ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Keep the including Makefile's default goal
lw_layout_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout

layout: $(LW_LAYOUT_BUILD)/lw_ramp.gds

# Draw lw_ramp from the kit's device generators
$(LW_LAYOUT_BUILD)/lw_ramp.gds: layout/lw_ramp.tcl layout/Makefile.inc
	mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/lw_ramp.tcl > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	grep "^lw_ramp:" $(@D)/magic.log
	grep -q "^lw_ramp: wrote" $(@D)/magic.log

.DEFAULT_GOAL := $(lw_layout_saved_goal)
