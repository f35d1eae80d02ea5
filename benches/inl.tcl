#!/usr/bin/env tclsh
# INL bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set lsb 0.5e-3
set bottom [expr {$zeroLevel - 10 * $lsb}]
set top 0.80
set limit 1.20
set resolution [expr {0.01 * $lsb}]
set last $::lulwilk::inl::last

# Levels from one level up to another in whole LSB
proc sweep {from to} {
    global lsb
    set levels {}
    for {set index 0} {$from + $index * $lsb <= $to + 1e-12} {incr index} {
        lappend levels [expr {$from + $index * $lsb}]
    }
    return $levels
}

# Sweep the span on the calibrated model in whole LSB
# The sweep runs past the span, so that a channel with an offset still shows every code from
# 1 to 979 wherever its input lies.
set calibration [::lulwilk::channel::calibrate [sweep $bottom $top]]
set conversions [dict get $calibration conversions]

# Extend a sweep that stops short of the last code, 50 mV at a time
# The model extends its follower curves linearly past 0.81 V, the top of their sweep.
set folder [lindex [::lulwilk::spice::inputs] 2]
set written [dict create trim [dict get $calibration code] pedestal [dict get $calibration pedestal] \
    zero [dict get $calibration zero]]
while {[lindex $conversions end 2] < $last && ![lindex $conversions end 3] && $top < $limit - 1e-9} {
    set from [expr {$top + $lsb}]
    set top [expr {$top + 0.05}]
    puts [format "the sweep stops at code %d, so it goes on to %.2f V" [lindex $conversions end 2] $top]
    set found [::lulwilk::model::run $folder [format extension%.0f [expr {$top * 1e3}]] \
        [dict get $calibration path] [dict merge $written [dict create levels [sweep $from $top]]]]
    lappend conversions {*}[dict get $found conversions]
}

# Model conversions as codes, an overflow above the last code
set round 0
proc convert {levels} {
    global folder calibration written round
    incr round
    set found [::lulwilk::model::run $folder [format bisection%02d $round] [dict get $calibration path] \
        [dict merge $written [dict create levels $levels]]]
    lmap conversion [dict get $found conversions] {
        lassign $conversion level raw result ovf
        expr {$ovf ? 1024 : $result}
    }
}

# Place every transition by bisection
set points [lmap conversion $conversions {
    lassign $conversion level raw result ovf
    list $level [expr {$ovf ? 1024 : $result}]
}]
set levels [::lulwilk::inl::bisect convert $points $resolution]
lassign [::lulwilk::inl::worst_of $levels] inl code signed

# Keep the transition levels for the datasheet's plot
set channel [open [file join $folder transitions.txt] w]
set index $::lulwilk::inl::first
foreach level $levels {
    puts $channel [format "%d %.7f" $index $level]
    incr index
}
close $channel

::lulwilk::channel::report $calibration
puts "sweep_conversions = [llength $conversions]"
puts [format "sweep_top_v = %.2f" $top]
puts [format "inl_code = %d" $code]
puts [format "inl_signed_lsb = %.3f" $signed]
puts [format "inl_lsb = %.3f" $inl]
