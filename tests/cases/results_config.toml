# Configuration for the results table's tests
include = "tests/cases/results_limits.toml"

[library]
cells = ["lw_bias", "lw_slope", "lw_follower", "lw_ramp", "lw_comp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "lw_ramp"
layout = "build/layout/lw_ramp.gds"
extracted = "build/layout/lw_ramp.merged.spice"

[[bench]]
name = "wake"
deck = "tests/cases/results_wake.sp"

[[bench]]
name = "noise"
deck = "tests/cases/results_noise.sp"

[[bench]]
name = "standby"
deck = "tests/cases/results_standby.sp"

[[bench]]
name = "stability"
deck = "tests/cases/results_stability.sp"

[[bench]]
name = "trim"
command = "tclsh benches/trim.tcl"
cell = ["lw_bias", "lw_slope", "lw_ramp", "sky130_fd_sc_hd__buf_2"]

[[bench]]
name = "function"
command = "tclsh benches/function.tcl"
cell = ["lw_bias", "lw_follower", "lw_ramp", "lw_comp"]

[[bench]]
name = "inl"
command = "tclsh benches/inl.tcl"
cell = ["lw_bias", "lw_ramp"]

[[bench]]
name = "logic"
command = "tclsh benches/logic.tcl"
no_corners = "the controller runs in a logic simulator"

# A row of the project's own, with samples at one corner
[[spec]]
name = "function_mismatch"
figure = "function.error_lsb"
max = 6
unit = "LSB"
samples = 8
corners = ["ss_cold"]
reason = "a results table test at one corner"
about = "Whole channel with mismatch, 8 fixed-seed samples"
