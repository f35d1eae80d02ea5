#!/usr/bin/env tclsh
# Trim bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set calibration [::lulwilk::channel::calibrate]
set code [dict get $calibration code]
set pedestal [dict get $calibration pedestal]

# Convert zero and reference on transistors at the model's code
set zero [::lulwilk::channel::count zero $code $pedestal s_zero 0.25]
set reference [::lulwilk::channel::count reference $code $pedestal s_ref 0.25]
set error [::lulwilk::count::gain_error [dict get $zero count] [dict get $reference count]]
foreach {name pair} [list zero $zero reference $reference] {
    if {[dict get $pair ovf]} {
        puts "the $name conversion overflowed, so the gain error is taken as 100 %"
        set error 100.0
    }
}

::lulwilk::channel::report $calibration
puts "zero_count = [dict get $zero count]"
puts "ref_count = [dict get $reference count]"
puts [format "gain_error_pct = %.4f" [expr {abs($error)}]]
