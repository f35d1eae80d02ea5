#!/usr/bin/env tclsh
# Function bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set above 0.49
set lsb 0.5e-3

set calibration [::lulwilk::channel::calibrate]
set code [dict get $calibration code]
set zeroWord [::lulwilk::channel::zero_word $code]

# The channel sleeps for 2 us, wakes on its trigger and converts
set conversion [::lulwilk::channel::cosim function $code $zeroWord 0 [expr {$zeroLevel + $above}] 2e-6]
if {[dict get $conversion ovf]} {
    puts "the conversion overflowed"
}
set result [dict get $conversion result]

::lulwilk::channel::report $calibration
puts "zero_word = $zeroWord"
puts "result = $result"
puts [format "error_lsb = %.1f" [expr {abs($result - $above / $lsb)}]]
