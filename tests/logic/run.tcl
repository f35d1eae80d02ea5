#!/usr/bin/env tclsh
# Controller testbench run

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
set sources [list \
    [file join $root tests logic lw_ctrl_tb.sv] \
    [file join $root rtl lw_ctrl.sv] \
    [file join $root rtl lw_gray.sv]]

# Take the simulators from the command line, Icarus alone by default
set simulators [expr {[llength $argv] ? $argv : {icarus}}]

proc compile {simulator} {
    global build sources
    set folder [file join $build $simulator]
    file mkdir $folder
    switch -- $simulator {
        icarus {
            set image [file join $folder lw_ctrl_tb.vvp]
            exec iverilog -g2012 -Wall -s lw_ctrl_tb -o $image {*}$sources 2>@1
            return [list vvp -n $image]
        }
        verilator {
            set log [file join $folder verilator.log]
            if {[catch {exec verilator --binary --timing -j 2 -Wno-ZERODLY \
                    --top-module lw_ctrl_tb -Mdir $folder {*}$sources >& $log}]} {
                error "verilator failed, see $log"
            }
            return [list [file join $folder Vlw_ctrl_tb]]
        }
        default {
            error "unknown simulator $simulator"
        }
    }
}

# Run one simulator and return its failure count
proc run {simulator} {
    puts "compiling lw_ctrl_tb for $simulator"
    flush stdout
    if {[catch {compile $simulator} command]} {
        puts $command
        puts "compile failed"
        return 1
    }
    puts "running lw_ctrl_tb in $simulator"
    flush stdout
    set channel [open "|[join $command] 2>@1" r]
    set failed ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        regexp {^\d+ passed, (\d+) failed$} $line -> failed
    }
    set status [catch {close $channel}]
    if {$failed eq ""} {
        puts "no summary line from $simulator"
        return 1
    }
    if {$status && $failed == 0} {
        return 1
    }
    return $failed
}

set total 0
foreach simulator $simulators {
    incr total [run $simulator]
}
exit [expr {$total == 0 ? 0 : 1}]
