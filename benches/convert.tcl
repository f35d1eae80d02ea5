#!/usr/bin/env tclsh
# Conversion bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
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

# One conversion a run, ZERO written through the register port
foreach above {0.05 0.25 0.45} name {050 250 450} {
    set level [expr {$zeroLevel + $above}]
    set conversion [::lulwilk::channel::cosim convert_$name $code $zeroWord 0 $level]
    set ideal [expr {$above / $lsb}]
    set result [dict get $conversion result]
    if {[dict get $conversion ovf]} {
        puts "the conversion of $above V overflowed"
    }
    set error($name) [expr {abs($result - $ideal)}]
    set transistor($name) $result
}

# Prediction against transistors at 0.25 V above zero
set predictedZero [dict get [::lulwilk::predict::count $model $code $zeroLevel] count]
set predictedLevel [dict get [::lulwilk::predict::count $model $code [expr {$zeroLevel + 0.25}]] count]
set predicted [expr {max(0, $predictedLevel - $predictedZero)}]

puts "code = $code"
puts [format "follower_margin_mv = %.1f" [expr {[dict get $model margin] * 1e3}]]
puts [format "comp_delay_ns = %.2f" [expr {[lindex [::lulwilk::wave::worst [join [dict get $model delay]] max] 1] * 1e9}]]
puts "zero_word = $zeroWord"
foreach name {050 250 450} {
    puts "result_$name = $transistor($name)"
    puts [format "err_%s_lsb = %.1f" $name $error($name)]
}
puts "predicted_250 = $predicted"
puts [format "agree_lsb = %.1f" [expr {abs($predicted - $transistor(250))}]]
