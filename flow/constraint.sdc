# Controller constraints

# ORFS takes the synthesis target from the clk_period line, so the name must stay.
set clk_period 4.0
set port_delay [expr {0.2 * $clk_period}]

# Find a group of pins or cells
# A pattern that matches nothing would leave its exception unapplied without a word, so it stops
# the read instead.
proc lw_pins {pattern} {
    set found [get_pins -quiet $pattern]
    if {[llength $found] == 0} {
        error "constraint.sdc: no pin matches $pattern"
    }
    return $found
}

proc lw_cells {pattern} {
    set found [get_cells -quiet $pattern]
    if {[llength $found] == 0} {
        error "constraint.sdc: no cell matches $pattern"
    }
    return $found
}

# Clocks
# The comparator fires once a conversion, at no fixed phase of clk. Its clock takes clk's period,
# which times only the latch's own paths, because every path between the two clocks has an
# exception below that ignores their phases.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cmp -period $clk_period [get_ports cmp]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# Synchroniser first stages
set_false_path -from [lw_cells {hit$*}] -to [lw_pins {hit_sync[0]*/D}]
set_false_path -from [get_ports cmp] -to [lw_pins {cmp_sync[0]*/D}]

# Gray word into the latch
# The counter's flops are taken by clock, because synthesis merges the top Gray bit with the top
# binary bit under either name. The bound is on the data path alone, because the latch edge has
# no phase relation to clk, and the hold side is bounded at 0 for the same reason.
set latch_inputs [lw_pins {hit_gray[*/D}]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to $latch_inputs
set_min_delay 0 -ignore_clock_latency -from [get_clocks clk] -to $latch_inputs

# Latch clear into the hit flops
# latch_clear is launched by clk and clears flops clocked by the comparator. Its recovery is bounded
# on the data path alone to one clock period, as on the Gray bus, so the clear is released before
# the comparator can fire, at least its own delay after the ramp's release. Removal is not timed,
# because it has no phase to be timed against: an edge at the release reads 0 whether or not the
# latch takes it, since the counter is still 0 and started_high sees the comparator high.
set clear_bits [lw_cells {latch_clear*}]
set_max_delay $clk_period -ignore_clock_latency -from $clear_bits -to [get_clocks cmp]
set_false_path -hold -from $clear_bits -to [get_clocks cmp]

# Latched word into raw
# raw is loaded at least two clk cycles after the latch closes, behind the two-stage hit_sync.
set latch_bits [lw_cells {hit_gray[*}]
set raw_inputs [lw_pins {raw[*/D}]
set_max_delay [expr {2 * $clk_period}] -ignore_clock_latency -from $latch_bits -to $raw_inputs
set_min_delay 0 -ignore_clock_latency -from $latch_bits -to $raw_inputs

# raw and ZERO into result
# result is loaded two cycles after raw, and ZERO is written only while the channel sleeps or
# as a calibration ends, when no result is loaded.
set raw_bits [lw_cells {raw[*}]
set zero_bits [lw_cells {zero[*}]
set result_inputs [lw_pins {result[*/D}]
set_multicycle_path -setup 2 -from $raw_bits -to $result_inputs
set_multicycle_path -hold 1 -from $raw_bits -to $result_inputs
set_multicycle_path -setup 2 -from $zero_bits -to $result_inputs
set_multicycle_path -hold 1 -from $zero_bits -to $result_inputs
