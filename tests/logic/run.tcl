#!/usr/bin/env tclsh
# Controller testbench run

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build logic]
set image [file join $build lw_ctrl_tb.vvp]
set sources [list \
    [file join $root tests logic lw_ctrl_tb.sv] \
    [file join $root rtl lw_ctrl.sv] \
    [file join $root rtl lw_gray.sv]]

# Compile
file mkdir $build
puts "compiling lw_ctrl_tb with iverilog"
if {[catch {exec iverilog -g2012 -Wall -s lw_ctrl_tb -o $image {*}$sources 2>@1} message]} {
    puts $message
    puts "compile failed"
    exit 1
}

# Run and echo progress
puts "running lw_ctrl_tb"
set channel [open "|vvp -n [list $image] 2>@1" r]
set summary ""
while {[gets $channel line] >= 0} {
    puts $line
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
        set summary [list $passed $failed]
    }
}
set status [catch {close $channel}]

# Judge the summary line
if {$summary eq ""} {
    puts "no summary line from the testbench"
    exit 1
}
lassign $summary passed failed
if {$status || $failed != 0} {
    exit 1
}
exit 0
