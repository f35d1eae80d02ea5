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

logic-test:
	tclsh tests/logic/run.tcl icarus verilator

cosim-smoke: $(LW_RTL_BUILD)/lw_cosim.vvp
	$(NGSPICE) -b benches/dev/cosim_smoke.sp

.DEFAULT_GOAL := $(lw_rtl_saved_goal)
