#!/usr/bin/env tclsh
# Transfer curve and INL of the model

source [file join [file dirname [file normalize [info script]]] plot.tcl]
lappend auto_path [file join $::plot::root tcl]
package require lulwilk

set zeroLevel 0.25

lassign [::plot::arguments "tclsh doc/plots/transfer.tcl RUN COMMIT (RUN holds calibration.model.log and transitions.txt)"] folder commit
set name [::plot::run_name $folder $commit]
set path [file join $folder calibration.model.log]
puts "reading $path"

# Read the calibration's registers and the conversions of the sweep
set text [join [::plot::read_lines $path] \n]
if {[catch {::lulwilk::model::outcome $path $text} found]} {
    ::plot::fail $found
}
if {![dict get $found cal_done] || [dict get $found cal_fail]} {
    ::plot::fail "$path: the calibration did not finish, or failed"
}
set conversions [lmap conversion [dict get $found conversions] {
    lassign $conversion level raw result ovf
    expr {$ovf ? [continue] : [list $level $result]}
}]

# Take the INL from the transitions that the INL bench placed
set transitions [file join $folder transitions.txt]
set levels {}
set expected $::lulwilk::inl::first
foreach line [::plot::read_lines $transitions] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^(\d+) (\S+)$} $line -> code level] || $code != $expected || ![string is double -strict $level]} {
        ::plot::fail "$transitions: cannot read '$line' as the transition of code $expected"
    }
    lappend levels $level
    incr expected
}
if {[catch {
    set deviations [::lulwilk::inl::endpoint $levels]
    lassign [::lulwilk::inl::worst_of $levels] worst at
} message]} {
    ::plot::fail "$transitions: $message"
}
puts [format "%d conversions, code %d, ZERO %d, INL %.3f LSB at code %d" [llength $conversions] \
    [dict get $found code] [dict get $found zero] $worst $at]

# Keep every conversion of the transfer curve, one an LSB
set transfer {}
foreach conversion [lsort -real -index 0 $conversions] {
    lassign $conversion level result
    lappend transfer [list [format %.2f [expr {($level - $zeroLevel) * 1e3}]] $result]
}
set code $::lulwilk::inl::first
set inl [lmap deviation $deviations {
    set row [list $code [format %.4f $deviation]]
    incr code
    set row
}]

# Plot both panels
set data [::plot::data [list $transfer $inl]]
set title [format "Model, code %d, ZERO %d, from the %s" \
    [dict get $found code] [dict get $found zero] $name]
set label [format "worst %.2f LSB at code %d" $worst $at]
set script [subst -nocommands {
set multiplot layout 1,2 title "$title"
set grid
set key off
set title "Transfer"
set xlabel "input above the zero level (mV)"
set ylabel "result"
set xrange [-10:550]
set yrange [0:1023]
plot '$data' index 0 with lines linewidth 2
set title "INL against the endpoint line"
set xlabel "code"
set ylabel "INL (LSB)"
set xrange [0:1000]
set yrange [-1.5:1.5]
set label 1 "$label" at graph 0.05, graph 0.92
plot '$data' index 1 with lines linewidth 1
unset multiplot
}]
::plot::gnuplot $script [file join $::plot::here transfer.png]
