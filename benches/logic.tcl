#!/usr/bin/env tclsh
# Logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Build in the signoff run's folder, or in build/logic for make
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $env(SIGNOFF_DIR)]
} else {
    set build [file join $root build logic]
}
file mkdir $build

set top lw_ctrl_tb
set sources {tests/logic/lw_ctrl_tb.sv model/lw_channel_model.sv rtl/lw_ctrl.sv rtl/lw_gray.sv}
set cases tests/cases/model
set jobs 2

# Listed misses: simulator, channel, the start of the check's text, and the reason
# A listed miss is reported but not counted. A run that ends without its summary still counts.
set misses {}

proc say {text} {
    puts $text
    flush stdout
}

proc seconds {start} {
    format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc tail_of {path count} {
    if {![file readable $path]} {
        return "(no log at $path)"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# Read the channel names from the index that tests/cases/make_model_cases.tcl writes
proc channel_names {} {
    global cases
    set path [file join $cases channels.txt]
    if {![file readable $path]} {
        error "the channel index $path is missing"
    }
    set channel [open $path r]
    set names {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s} $line -> name]} {
            close $channel
            error "$path: cannot read the line '$line'"
        }
        lappend names $name
    }
    close $channel
    if {[llength $names] == 0} {
        error "$path lists no channel"
    }
    return $names
}

# Compile for one simulator and return the command that runs the testbench
proc compile {simulator folder} {
    global top sources
    set log [file join $folder compile.log]
    switch -- $simulator {
        icarus {
            foreach tool {iverilog vvp} {
                if {[auto_execok $tool] eq ""} {
                    error "$tool is not on the PATH"
                }
            }
            catch {exec iverilog -V 2>@1} version
            say "icarus: [lindex [split $version \n] 0]"
            set image [file join $folder $top.vvp]
            file delete $image
            if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& $log}]} {
                error "iverilog failed:\n[tail_of $log 20]"
            }
            set text [string trim [tail_of $log 1000]]
            if {$text ne ""} {
                say "icarus: iverilog printed [llength [split $text \n]] lines, see $log"
            }
            return [list vvp -n $image]
        }
        verilator {
            if {[auto_execok verilator] eq ""} {
                error "verilator is not on the PATH"
            }
            say "verilator: [exec verilator --version]"
            set image [file join $folder V$top]
            file delete $image
            if {[catch {exec verilator --binary --timing -j 2 -Wno-ZERODLY --top-module $top \
                            -Mdir $folder -o V$top {*}$sources >& $log}]} {
                error "verilator failed:\n[tail_of $log 20]"
            }
            if {![file executable $image]} {
                error "verilator built no $image"
            }
            return [list $image]
        }
    }
    error "unknown simulator $simulator"
}

# Start the run of one channel, which collect reads as it prints
proc start_run {simulator command folder name} {
    global cases active output lines
    set log [file join $folder $name.log]
    set output($name) [open $log w]
    set lines($name) {}
    set pipe [open |[list {*}$command +channel=$name +lw_parameters=$cases/$name.params 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $simulator $folder $name $pipe]
    incr active
}

proc collect {simulator folder name pipe} {
    global active output lines done
    while {[gets $pipe line] >= 0} {
        puts $output($name) $line
        lappend lines($name) $line
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    close $output($name)
    judge $simulator $folder $name $status
    incr active -1
    set done $name
}

# Read one run's checks into the simulator's totals
proc judge {simulator folder name status} {
    global lines misses totals
    set listed {}
    foreach {who channel check reason} $misses {
        if {$who eq $simulator && $channel eq $name} {
            lappend listed $check $reason
        }
    }
    set passes 0
    set fails 0
    set missed 0
    set notes {}
    set summary ""
    set unknowns ""
    foreach line $lines($name) {
        if {[regexp {^  pass  } $line]} {
            incr passes
        } elseif {[regexp {^  FAIL  (.*)$} $line -> text]} {
            incr fails
            set why ""
            foreach {check reason} $listed {
                if {[string first $check $text] == 0} {
                    set why [regsub -all {\s+} $reason { }]
                }
            }
            if {$why ne ""} {
                incr missed
                say "$simulator $name: listed miss: $text"
                say "$simulator $name: listed because $why"
            } else {
                say "$simulator $name: FAIL $text"
            }
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            set summary [list $passed $failed]
        } elseif {[regexp {^unknowns = (\d+)$} $line -> count]} {
            set unknowns $count
        } elseif {[regexp -nocase {error|fatal|warning|sorry} $line]} {
            lappend notes $line
        }
    }
    set log [file join $folder $name.log]

    # A run without its summary, or with one that the printed checks contradict, counts once
    if {$summary eq ""} {
        foreach note $notes {
            say "$simulator $name: $note"
        }
        say "$simulator $name: no summary, see $log"
        dict incr totals failures [expr {$fails + 1}]
        dict lappend totals broken $name
        return
    }
    lassign $summary passed failed
    if {$passed != $passes || $failed != $fails} {
        say "$simulator $name: the summary gives $passed passed and $failed failed,\
             against $passes and $fails printed"
        dict incr totals failures
        dict lappend totals broken $name
    } elseif {$status && $failed == 0} {
        foreach note $notes {
            say "$simulator $name: $note"
        }
        say "$simulator $name: the run ended with an error after a clean summary, see $log"
        dict incr totals failures
        dict lappend totals broken $name
    }
    dict incr totals passed $passed
    dict incr totals misses $missed
    dict incr totals failures [expr {$failed - $missed}]
    if {[llength $listed] / 2 > $missed} {
        say "$simulator $name: a listed miss passed, so it can come off the list"
    }
    if {$unknowns eq ""} {
        dict lappend totals silent $name
    } else {
        dict incr totals unknowns $unknowns
    }
    say "$simulator $name: $passed passed, $failed failed"
}

# Run every channel, $jobs at a time
proc run_all {simulator command folder names} {
    global jobs active totals
    set totals [dict create failures 0 passed 0 misses 0 unknowns 0 broken {} silent {}]
    set active 0
    foreach name $names {
        while {$active >= $jobs} {
            vwait done
        }
        start_run $simulator $command $folder $name
    }
    while {$active > 0} {
        vwait done
    }
    return $totals
}

set failures 0
set unknowns ""
set broken {}
if {[catch {channel_names} names]} {
    say $names
    puts "failures = 2"
    say "could not run: icarus, verilator"
    exit 1
}
say "channels: [llength $names] from [file join $cases channels.txt]"

foreach simulator {icarus verilator} {
    set folder [file join $build $simulator]
    file mkdir $folder

    say "$simulator: compiling $top"
    set start [clock milliseconds]
    if {[catch {compile $simulator $folder} command]} {
        say "$simulator: $command"
        say "$simulator: compile failed after [seconds $start] s"
        incr failures
        lappend broken $simulator
        continue
    }
    say "$simulator: compiled in [seconds $start] s"

    say "$simulator: running $top on [llength $names] channels, $jobs at a time"
    set start [clock milliseconds]
    set found [run_all $simulator $command $folder $names]
    say "$simulator: ran in [seconds $start] s: [dict get $found passed] passed,\
         [dict get $found failures] failures, [dict get $found misses] listed misses,\
         logs in $folder"
    incr failures [dict get $found failures]
    if {[llength [dict get $found broken]]} {
        lappend broken "$simulator ([join [dict get $found broken] {, }])"
    }

    # The reset test counts unknown outputs in Icarus, which has four states
    if {$simulator eq "icarus"} {
        set silent [lsort -unique [concat [dict get $found silent] [dict get $found broken]]]
        if {[llength $silent]} {
            say "icarus: no count of unknown outputs from [join $silent {, }]"
        } else {
            set unknowns [dict get $found unknowns]
        }
    }
}

# Report the figures
puts "failures = $failures"
if {$unknowns ne ""} {
    puts "unknowns = $unknowns"
} elseif {[llength $broken] == 0} {
    lappend broken "icarus (unknown outputs not counted)"
}
if {[llength $broken]} {
    say "could not run: [join $broken {; }]"
    exit 1
}

# Fail the command on any failure or unknown output when run alone. Under signoff the rows
# judge the printed figures, and a non-zero exit would read as a bench that could not run.
if {$failures > 0 || $unknowns > 0} {
    say "failed: $failures failures, $unknowns unknown outputs"
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        exit 1
    }
}
exit 0
