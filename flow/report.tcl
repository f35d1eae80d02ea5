# Finished-design checks

proc fail {message} {
    puts "report.tcl: $message"
    exit 1
}

# Check the inputs
foreach name {LW_RESULTS_DIR LW_REPORT_DIR LW_SDC_FILE LW_SLOW_LIB_FILES LW_FAST_LIB_FILES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set results $::env(LW_RESULTS_DIR)
set out $::env(LW_REPORT_DIR)
set corners {slow fast}
foreach file [list $results/6_final.odb $results/6_final.spef $::env(LW_SDC_FILE) \
                  {*}$::env(LW_SLOW_LIB_FILES) {*}$::env(LW_FAST_LIB_FILES)] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}

# Open the figures file
file mkdir $out
set figures [open $out/figures.txt w]

proc record {name value} {
    puts $::figures [list $name $value]
    puts "$name: $value"
}

# Load the finished design at both corners
define_corners {*}$corners
foreach corner $corners {
    foreach lib $::env(LW_[string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(LW_SDC_FILE)
read_spef $results/6_final.spef

# Check antennas
record antenna [check_antennas -report_file $out/antennas.rpt]

# Count slew, capacitance and fanout violations
# The violation counts crash in CheckFanouts when no check report has run in the session, so
# report_check_types goes first.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
record slew [sta::max_slew_violation_count]
record capacitance [sta::max_capacitance_violation_count]
record fanout [sta::max_fanout_violation_count]

# Find the worst paths at each corner
foreach corner $corners {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
                      -group_path_count 1]
        if {[llength $ends] == 0} {
            fail "no $check path at the $corner corner"
        }
        set worst [lindex $ends 0]
        record ${check}_$corner [list \
            [get_full_name [get_property $worst startpoint]] \
            [get_full_name [get_property $worst endpoint]] \
            [get_property $worst slack]]
        report_checks -path_delay $delay -scenes $corner -group_path_count 5 -sort_by_slack \
            -fields {slew cap fanout} -digits 3 > $out/${check}_$corner.rpt
    }
}

# Check that no path between clk and cmp is timed against a clock phase
# The two clocks have no phase relation, so every such path must end under a max or min delay
# bound or be false. A check left to the phases is a missing exception.
foreach corner $corners {
    foreach {from to} {clk cmp cmp clk} {
        foreach delay {max min} {
            set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                          -path_delay $delay -scenes $corner -group_path_count 1000 \
                          -endpoint_path_count 1]
            foreach end $ends {
                if {![$end is_path_delay]} {
                    fail "[get_full_name [get_property $end endpoint]] ([$end check_role]) is\
                          timed from $from to $to against a phase at the $corner corner"
                }
            }
        }
    }
}

# Measure the Gray bus skew at the latch
# The earliest arrival comes from min paths and the latest from max paths, over both edges of
# every bit. Each includes the clk tree latency at its own counter flop, which the bounds on the
# bus leave out. Only the counter's Gray flops launch on clk into the latch.
set latch_inputs [get_pins -quiet {hit_gray[*/D}]
if {[llength $latch_inputs] < 2} {
    fail "found [llength $latch_inputs] hit_gray inputs"
}
foreach corner $corners {
    set earliest {}
    set latest {}
    foreach pin $latch_inputs {
        set name [get_full_name $pin]
        if {![regexp {^hit_gray\[(\d+)\]} $name -> bit]} {
            fail "cannot read the bit of $name"
        }
        foreach delay {min max} {
            foreach edge {-rise_to -fall_to} {
                set ends [find_timing_paths -from [get_clocks clk] $edge $pin -path_delay $delay \
                              -scenes $corner]
                if {[llength $ends] == 0} {
                    fail "no $delay path from Gray bit $bit to $name ($edge) at the $corner corner"
                }
                set points [get_property [lindex $ends 0] points]
                set arrival [get_property [lindex $points end] arrival]
                if {$delay eq "min" && ($earliest eq "" || $arrival < $earliest)} {
                    set earliest $arrival
                }
                if {$delay eq "max" && ($latest eq "" || $arrival > $latest)} {
                    set latest $arrival
                }
            }
        }
    }
    record gray_arrival_$corner [list $earliest $latest [llength $latch_inputs]]
}

close $figures
