#!/usr/bin/env tclsh
# Trim bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

# Characterise the blocks and search on the prediction
set model [::lulwilk::channel::characterise]
set found [::lulwilk::count::search [list ::lulwilk::predict::pair $model 0.25 0.70]]
set code [dict get $found code]
puts "search kept code $code (tried [dict get $found tried])"

# Convert zero and reference on transistors at that code
set zero [::lulwilk::channel::count zero $code s_zero 0.25]
set reference [::lulwilk::channel::count reference $code s_ref 0.25]
foreach {name pair} [list zero $zero reference $reference] {
    if {[dict get $pair ovf]} {
        puts "the $name conversion overflowed"
    }
}
set error [::lulwilk::count::gain_error [dict get $zero count] [dict get $reference count]]
if {[dict get $zero ovf] || [dict get $reference ovf]} {
    set error 100.0
}

puts "code = $code"
puts [format "follower_margin_mv = %.1f" [expr {[dict get $model margin] * 1e3}]]
puts [format "comp_delay_ns = %.2f" [expr {[lindex [::lulwilk::wave::worst [join [dict get $model delay]] max] 1] * 1e9}]]
puts "cal_fail = [dict get $found cal_fail]"
puts "zero_count = [dict get $zero count]"
puts "ref_count = [dict get $reference count]"
puts "predicted_zero = [dict get $found zero]"
puts "predicted_ref = [dict get $found ref]"
puts [format "gain_error_pct = %.4f" [expr {abs($error)}]]
