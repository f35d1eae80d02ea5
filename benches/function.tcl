#!/usr/bin/env tclsh
# Function bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set above 0.49
set lsb 0.5e-3

# Characterise the blocks and search on the prediction
set model [::lulwilk::channel::characterise]
set found [::lulwilk::count::search [list ::lulwilk::predict::pair $model $zeroLevel 0.70]]
set code [dict get $found code]
puts "search kept code $code (tried [dict get $found tried])"

# Zero conversion at that code gives ZERO
set zero [::lulwilk::channel::cosim zero $code 0 1 $zeroLevel]
if {[dict get $zero ovf]} {
    error "the zero conversion overflowed"
}
set zeroWord [dict get $zero raw]

# The channel sleeps for 2 us, wakes on its trigger and converts
set conversion [::lulwilk::channel::cosim function $code $zeroWord 0 [expr {$zeroLevel + $above}] 2e-6]
set result [dict get $conversion result]
set error [expr {abs($result - $above / $lsb)}]
if {[dict get $conversion ovf]} {
    puts "the conversion overflowed"
}

puts "code = $code"
puts [format "follower_margin_mv = %.1f" [expr {[dict get $model margin] * 1e3}]]
puts [format "comp_delay_ns = %.2f" [expr {[lindex [::lulwilk::wave::worst [join [dict get $model delay]] max] 1] * 1e9}]]
puts "zero_word = $zeroWord"
puts "result = $result"
puts [format "error_lsb = %.1f" $error]
