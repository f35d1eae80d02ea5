#!/usr/bin/env tclsh
# Function bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set above 0.49
set lsb 0.5e-3
set sleepLimit 2.0

set calibration [::lulwilk::channel::calibrate [list [expr {$zeroLevel + $above}]]]
set code [dict get $calibration code]
set pedestal [dict get $calibration pedestal]
set zeroWord [dict get $calibration zero]
lassign [lindex [dict get $calibration conversions] 0] level raw model ovf

# The channel sleeps for 2 us, wakes on its trigger and converts
set conversion [::lulwilk::channel::cosim function $code $zeroWord $pedestal 0 [expr {$zeroLevel + $above}] \
    [expr {$ovf ? "" : $raw}] 2e-6]
if {[dict get $conversion ovf]} {
    puts "the conversion overflowed"
}
set result [dict get $conversion result]
set sleep [expr {[dict get $conversion sleep_current] * 1e6}]

::lulwilk::channel::report $calibration
puts "result = $result"
puts "model_result = $model"
puts [format "sleep_ua = %.4g" $sleep]
puts [format "error_lsb = %.1f" [expr {abs($result - $above / $lsb)}]]

# Fail a channel that was not asleep before its trigger
if {abs($sleep) > $sleepLimit} {
    puts [format "the channel drew %.3f uA from VDDA in the 100 ns before its trigger, above %g uA, so it was not asleep" $sleep $sleepLimit]
    exit 1
}
