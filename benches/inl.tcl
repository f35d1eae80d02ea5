#!/usr/bin/env tclsh
# INL bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set lsb 0.5e-3
set step [expr {0.1 * $lsb}]
set bottom [expr {$zeroLevel - 10 * $lsb}]
set top 0.80

# Sweep the span on the calibrated model in tenths of an LSB
# The sweep runs past the span, so that a channel with an offset still shows
# every code from 1 to 979 wherever its input lies; levels that overflow are left out.
set levels {}
for {set index 0} {$bottom + $index * $step <= $top} {incr index} {
    lappend levels [expr {$bottom + $index * $step}]
}
set calibration [::lulwilk::channel::calibrate $levels]
set conversions [lmap conversion [dict get $calibration conversions] {
    lassign $conversion level raw result ovf
    if {$ovf} {
        continue
    }
    list $level $result
}]
lassign [::lulwilk::inl::worst $conversions] inl code signed

::lulwilk::channel::report $calibration
puts "conversions = [llength [dict get $calibration conversions]]"
puts [format "inl_code = %d" $code]
puts [format "inl_signed_lsb = %.3f" $signed]
puts [format "inl_lsb = %.3f" $inl]
