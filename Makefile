# lulwilk

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test check convert clean record-calibration record-linearity record-edge-step

all: cosim model extraction layout-lw_follower_pair layout-lw_sample layout-lw_comp lef

include rtl/Makefile.inc
include model/Makefile.inc
include layout/Makefile.inc
include $(sort $(wildcard layout/*.mk))

# Measurement tests
test: all
	tclsh tests/all.tcl
	$(MAKE) logic-test

# Tests, then every sign-off configuration
check: test
	@mkdir -p build; status=0; set -o pipefail; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; exit $$status

# One whole-channel conversion at the typical corner
convert: all
	$(SIGNOFF) sim signoff/lulwilk.toml function --corner tt

clean:
	rm -rf build spec

# Long records, too long for CI, written to doc/records
RECORD_CORNER ?= tt
record-calibration record-linearity: record-%: all
	@mkdir -p build/records; status=0; \
	commit=$$(git rev-parse --short HEAD); git diff --quiet HEAD || commit="$$commit with uncommitted changes"; \
	$(SIGNOFF) sim benches/records/records.toml $* --corner $(RECORD_CORNER) --samples 0 \
		--out build/records/$* || status=$$?; \
	tclsh benches/records/record.tcl $* $(RECORD_CORNER) build/records/$* $$status "$$commit"; exit $$status

# The edge-timed benches at the 0.5 ns fine step and at 0.2 ns
EDGE_CORNER ?= ss_cold
record-edge-step: all
	tclsh benches/records/edge_step.tcl $(EDGE_CORNER)
