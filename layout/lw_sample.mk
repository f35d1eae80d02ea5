# lw_sample layout build

lw_sample_build := build/layout
lw_sample_magic_rc := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Keep the including Makefile's default goal
lw_sample_saved_goal := $(.DEFAULT_GOAL)

.PHONY: layout-lw_sample

layout-lw_sample: $(lw_sample_build)/lw_sample.gds $(lw_sample_build)/lw_sample.lef

# Draw lw_sample and write its LEF in the same Magic run
$(lw_sample_build)/lw_sample.gds $(lw_sample_build)/lw_sample.lef &: layout/lw_sample.tcl layout/lw_sample.mk
	mkdir -p $(lw_sample_build)
	magic -dnull -noconsole -rcfile $(lw_sample_magic_rc) layout/lw_sample.tcl > $(lw_sample_build)/lw_sample.magic.log 2>&1 || { tail -20 $(lw_sample_build)/lw_sample.magic.log; exit 1; }
	grep "^lw_sample:" $(lw_sample_build)/lw_sample.magic.log
	grep -q "^lw_sample: wrote" $(lw_sample_build)/lw_sample.magic.log

.DEFAULT_GOAL := $(lw_sample_saved_goal)
