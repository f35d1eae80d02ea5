#!/usr/bin/env tclsh
# Flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_dir [file join $root flow]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

proc tail_of {path count} {
    if {![file readable $path]} {
        return "(no log at $path)"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc minutes {seconds} {
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Check the environment
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set makefile [file join $::env(FLOW_HOME) Makefile]
foreach file [list $makefile $flow_dir/config.mk $flow_dir/constraint.sdc $flow_dir/post_cts.tcl \
                  $flow_dir/report.tcl] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}

# Start a clean work area
# make would take stale results from an earlier run as up to date, so the area is emptied first.
set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
file delete -force $work
file mkdir $work $work/bench $work/rtl
cd $work

# Copy the RTL
# The flow reads a copy, because an edit to rtl/ during the run would make later stages start
# again from synthesis.
set sources [glob -nocomplain -directory [file join $root rtl] *.sv]
if {[llength $sources] == 0} {
    fail "rtl/ holds no SystemVerilog"
}
file copy {*}$sources $work/rtl
set make [list make --file=$makefile DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$work \
              LW_RTL_DIR=$work/rtl NUM_CORES=2]

# Read the flow's settings
set settings {}
if {[catch {exec {*}$make print-VERILOG_FILES print-SLOW_LIB_FILES print-FAST_LIB_FILES \
                print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR 2>@1} text]} {
    fail "make cannot read flow/config.mk:\n$text"
}
foreach line [split $text \n] {
    if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
        dict set settings $name [string trim $value]
    }
}
foreach name {VERILOG_FILES SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR LOG_DIR REPORTS_DIR} {
    if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
        fail "the flow gives no $name"
    }
}
foreach file [concat [dict get $settings VERILOG_FILES] [dict get $settings SLOW_LIB_FILES] \
                  [dict get $settings FAST_LIB_FILES]] {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}
puts "sources: [lmap file [dict get $settings VERILOG_FILES] {file tail $file}], copied from rtl/"
puts "work area: $work"

# Run the flow stage by stage
set started [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    set log [file join $work bench make_$stage.log]
    set stage_start [clock seconds]
    puts -nonewline "$stage ... "
    flush stdout
    if {[catch {exec {*}$make $stage >& $log}]} {
        puts "failed"
        puts [tail_of $log 30]
        fail "make $stage failed, see $log"
    }
    puts "[expr {[clock seconds] - $stage_start}] s"
}
set elapsed [expr {[clock seconds] - $started}]
puts "flow finished in [minutes $elapsed]"

# Read the detailed router's final count
set route_log [file join [dict get $settings LOG_DIR] 5_2_route.log]
if {![file readable $route_log]} {
    fail "$route_log is missing"
}
set channel [open $route_log]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $channel]]
close $channel
if {[llength $counts] == 0} {
    fail "$route_log gives no violation count"
}
set routing [lindex $counts end]
if {![file exists [file join [dict get $settings REPORTS_DIR] 5_route_drc.rpt]]} {
    fail "the detailed router wrote no 5_route_drc.rpt"
}

# Check the finished design at both corners
set report_dir [file join $work bench report]
set report_log [file join $work bench report.log]
set ::env(LW_RESULTS_DIR) [dict get $settings RESULTS_DIR]
set ::env(LW_REPORT_DIR) $report_dir
set ::env(LW_SDC_FILE) $flow_dir/constraint.sdc
set ::env(LW_SLOW_LIB_FILES) [dict get $settings SLOW_LIB_FILES]
set ::env(LW_FAST_LIB_FILES) [dict get $settings FAST_LIB_FILES]
puts -nonewline "checks ... "
flush stdout
if {[catch {exec openroad -no_init -exit $flow_dir/report.tcl >& $report_log}]} {
    puts "failed"
    puts [tail_of $report_log 30]
    fail "the finished-design checks failed, see $report_log"
}
puts "done"

# Read the figures
set channel [open [file join $report_dir figures.txt]]
set found [read $channel]
close $channel
foreach name {antenna slew capacitance fanout setup_slow setup_fast hold_slow hold_fast
              gray_arrival_slow gray_arrival_fast} {
    if {![dict exists $found $name]} {
        fail "the checks give no $name"
    }
}

# Sum the violations
set violations $routing
foreach name {antenna slew capacitance fanout} {
    set count [dict get $found $name]
    if {![string is integer -strict $count]} {
        fail "$name count '$count' is not a number"
    }
    incr violations $count
}
puts "routing $routing, antenna [dict get $found antenna], slew [dict get $found slew],\
      capacitance [dict get $found capacitance], fanout [dict get $found fanout]"

# Take the worst slack over the corners
foreach check {setup hold} {
    set worst {}
    foreach corner {slow fast} {
        lassign [dict get $found ${check}_$corner] start end slack
        if {![string is double -strict $slack] || abs($slack) > 1e3} {
            fail "$check slack '$slack' at the $corner corner is not a time"
        }
        puts [format "worst %s at %s: %.3f ns from %s to %s" $check $corner $slack $start $end]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    set slack_ns($check) $worst
}

# Take the Gray skew at the worse corner
# The earliest arrival is a min path's and the latest a max path's.
set skew {}
foreach corner {slow fast} {
    lassign [dict get $found gray_arrival_$corner] earliest latest bits
    if {![string is double -strict $earliest] || ![string is double -strict $latest]} {
        fail "Gray arrivals at the $corner corner are not times"
    }
    if {$latest < $earliest} {
        fail "the latest Gray arrival at the $corner corner comes before the earliest"
    }
    set spread [expr {$latest - $earliest}]
    puts [format "Gray bits at hit_gray, %s: %d arrive from %.3f (min paths) to %.3f ns (max\
                  paths), skew %.3f ns" $corner $bits $earliest $latest $spread]
    if {$skew eq "" || $spread > $skew} {
        set skew $spread
    }
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $slack_ns(setup)]
puts [format "hold_slack_ns = %.3f" $slack_ns(hold)]
puts [format "gray_skew_ns = %.3f" $skew]
