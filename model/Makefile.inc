# Channel model build

LW_MODEL_BUILD   := build/model
LW_MODEL_SOURCES := model/lw_model_bench.sv model/lw_channel_model.sv rtl/lw_ctrl.sv rtl/lw_gray.sv
VERILATOR        ?= verilator

# Keep the including Makefile's default goal
lw_model_saved_goal := $(.DEFAULT_GOAL)

.PHONY: model

model: $(LW_MODEL_BUILD)/lw_model_bench

# Build the controller with the model under Verilator
# Verilator runs a sweep about ten times faster than Icarus, which the INL bench needs.
$(LW_MODEL_BUILD)/lw_model_bench: $(LW_MODEL_SOURCES) model/Makefile.inc
	mkdir -p $(@D)
	$(VERILATOR) --binary --timing -j 2 -Wall -Wno-UNUSEDSIGNAL -Wno-ZERODLY \
		--top-module lw_model_bench -Mdir $(LW_MODEL_BUILD)/verilator -o ../lw_model_bench \
		$(LW_MODEL_SOURCES) > $(LW_MODEL_BUILD)/verilator.log 2>&1 || { tail -20 $(LW_MODEL_BUILD)/verilator.log; exit 1; }

.DEFAULT_GOAL := $(lw_model_saved_goal)
