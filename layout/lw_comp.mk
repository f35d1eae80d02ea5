# lw_comp layout

LW_COMP_LAYOUT := build/layout
LW_COMP_MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Keep the including Makefile's default goal
lw_comp_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout-lw_comp

layout-lw_comp: $(LW_COMP_LAYOUT)/lw_comp.gds $(LW_COMP_LAYOUT)/lw_comp.lef

# Draw lw_comp from the kit's device generators, with its LEF beside the GDS. The scratch
# folder is cleared first, so that no generated cell of an earlier run is read back.
$(LW_COMP_LAYOUT)/lw_comp.gds: layout/lw_comp.tcl layout/lw_comp.mk
	rm -rf build/lw_comp/magic
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(LW_COMP_MAGIC_RC) layout/lw_comp.tcl > $(@D)/lw_comp.magic.log 2>&1 || { tail -20 $(@D)/lw_comp.magic.log; exit 1; }
	grep "^lw_comp:" $(@D)/lw_comp.magic.log
	grep -q "^lw_comp: wrote" $(@D)/lw_comp.magic.log

$(LW_COMP_LAYOUT)/lw_comp.lef: $(LW_COMP_LAYOUT)/lw_comp.gds

.DEFAULT_GOAL := $(lw_comp_saved_goal)
