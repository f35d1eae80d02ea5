#!/usr/bin/env tclsh
# INL bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set lsb 0.5e-3
set step [expr {0.1 * $lsb}]
set bottom [expr {$zeroLevel - 10 * $lsb}]
set top 0.80
set limit 1.20
set last $::lulwilk::inl::last

# Levels from one level up to another in tenths of an LSB
proc sweep {from to} {
    global step
    set levels {}
    for {set index 0} {$from + $index * $step <= $to + 1e-12} {incr index} {
        lappend levels [expr {$from + $index * $step}]
    }
    return $levels
}

# Sweep the span on the calibrated model in tenths of an LSB
# The sweep runs past the span, so that a channel with an offset still shows every code from
# 1 to 979 wherever its input lies; levels that overflow are left out.
set calibration [::lulwilk::channel::calibrate [sweep $bottom $top]]
set conversions [dict get $calibration conversions]

# Extend a sweep that stops short of the last code, 50 mV at a time
# The model extends its follower curves linearly past 0.81 V, the top of their sweep.
set folder [lindex [::lulwilk::spice::inputs] 2]
set written [dict create trim [dict get $calibration code] pedestal [dict get $calibration pedestal] \
    zero [dict get $calibration zero]]
while {[lindex $conversions end 2] < $last && ![lindex $conversions end 3] && $top < $limit - 1e-9} {
    set from [expr {$top + $step}]
    set top [expr {$top + 0.05}]
    puts [format "the sweep stops at code %d, so it goes on to %.2f V" [lindex $conversions end 2] $top]
    set found [::lulwilk::model::run $folder [format extension%.0f [expr {$top * 1e3}]] \
        [dict get $calibration path] [dict merge $written [dict create levels [sweep $from $top]]]]
    lappend conversions {*}[dict get $found conversions]
}

set points [lmap conversion $conversions {
    lassign $conversion level raw result ovf
    if {$ovf} {
        continue
    }
    list $level $result
}]
lassign [::lulwilk::inl::worst $points] inl code signed

::lulwilk::channel::report $calibration
puts "conversions = [llength $conversions]"
puts [format "sweep_top_v = %.2f" $top]
puts [format "inl_code = %d" $code]
puts [format "inl_signed_lsb = %.3f" $signed]
puts [format "inl_lsb = %.3f" $inl]
