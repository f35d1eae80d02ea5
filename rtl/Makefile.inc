# Controller build

LW_RTL_BUILD   := build/rtl
LW_RTL_SOURCES := rtl/lw_cosim.sv rtl/lw_ctrl.sv rtl/lw_gray.sv
IVERILOG       ?= iverilog
NGSPICE        ?= ngspice

# Keep the including Makefile's default goal
lw_rtl_saved_goal := $(.DEFAULT_GOAL)

.PHONY: cosim logic-test cosim-smoke

cosim: $(LW_RTL_BUILD)/lw_cosim.vvp

# Compile the d_cosim wrapper for ivlng
# The path stays lower case because ngspice lowers the case of sim_args.
$(LW_RTL_BUILD)/lw_cosim.vvp: $(LW_RTL_SOURCES) rtl/Makefile.inc
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lw_cosim -o $@ $(LW_RTL_SOURCES)

# Run the logic bench, which must report no failure and no unknown output
logic-test:
	@mkdir -p build/logic
	set -o pipefail; SIGNOFF_DIR= tclsh benches/logic.tcl | tee build/logic/bench.log
	@grep -qx 'failures = 0' build/logic/bench.log && \
		grep -qx 'unknowns = 0' build/logic/bench.log || \
		{ echo "logic-test: the bench reported failures or unknown outputs"; exit 1; }

cosim-smoke: $(LW_RTL_BUILD)/lw_cosim.vvp
	$(NGSPICE) -b benches/dev/cosim_smoke.sp

.DEFAULT_GOAL := $(lw_rtl_saved_goal)
