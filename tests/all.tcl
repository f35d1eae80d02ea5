#!/usr/bin/env tclsh
# Measurement test suite

package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]

# Read the listed misses: name, then the reason
set misses [dict create]
set channel [open [file join $here misses.txt] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*([\w.-]+)\s+(.+)$} $line -> name reason] && [string index $name 0] ne "#"} {
        dict set misses $name $reason
    }
}
close $channel

# Collect each failure by name
set failed {}
proc ::tcltest::cleanupTestsHook {} {}
rename ::tcltest::test ::tcltest::plain_test
proc ::tcltest::test {name args} {
    global failed
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::plain_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend failed $name
    }
}
namespace eval ::tcltest {
    namespace export test
}

::tcltest::configure -testdir $here -file *.test -singleproc 1 -verbose e
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    source $file
}

set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
set listed [lmap name $failed {expr {[dict exists $misses $name] ? $name : [continue]}}]
set unlisted [lmap name $failed {expr {[dict exists $misses $name] ? [continue] : $name}}]
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
dict for {name reason} $misses {
    if {$name ni $failed} {
        puts "listed miss $name now passes: take it off tests/misses.txt"
        lappend unlisted $name
    }
}
foreach name $unlisted {
    puts "FAILED: $name"
}
puts "[expr {$passed}] passed, [llength $failed] failed"
if {$total == 0} {
    puts "no test ran"
    exit 1
}
exit [expr {[llength $unlisted] > 0}]
