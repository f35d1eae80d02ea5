# lw_follower_pair layout build

# Keep the including Makefile's default goal
lw_follower_pair_saved_goal := $(.DEFAULT_GOAL)

LW_FOLLOWER_PAIR_GDS := build/layout/lw_follower_pair.gds
LW_FOLLOWER_PAIR_LOG := build/layout/lw_follower_pair.magic.log
LW_FOLLOWER_PAIR_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout-lw_follower_pair

layout-lw_follower_pair: $(LW_FOLLOWER_PAIR_GDS)

# Draw the pair from the kit's device generators, with its LEF beside the GDS
$(LW_FOLLOWER_PAIR_GDS): layout/lw_follower_pair.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(LW_FOLLOWER_PAIR_MAGICRC) layout/lw_follower_pair.tcl > $(LW_FOLLOWER_PAIR_LOG) 2>&1 || { tail -20 $(LW_FOLLOWER_PAIR_LOG); exit 1; }
	grep "^lw_follower_pair:" $(LW_FOLLOWER_PAIR_LOG)
	grep -q "^lw_follower_pair: wrote" $(LW_FOLLOWER_PAIR_LOG)

.DEFAULT_GOAL := $(lw_follower_pair_saved_goal)
