#!/usr/bin/env tclsh
# Conversion bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set lsb 0.5e-3

set calibration [::lulwilk::channel::calibrate]
set code [dict get $calibration code]
set zeroWord [::lulwilk::channel::zero_word $code]

# One conversion a run, ZERO written through the register port
foreach above {0.05 0.25 0.45} name {050 250 450} {
    set conversion [::lulwilk::channel::cosim convert_$name $code $zeroWord 0 [expr {$zeroLevel + $above}]]
    if {[dict get $conversion ovf]} {
        puts "the conversion of $above V overflowed"
    }
    set transistor($name) [dict get $conversion result]
    set error($name) [expr {abs($transistor($name) - $above / $lsb)}]
}

# Tcl prediction against transistors at 0.25 V above zero
set model [dict get $calibration model]
set predictedZero [dict get [::lulwilk::predict::count $model $code $zeroLevel] count]
set predictedLevel [dict get [::lulwilk::predict::count $model $code [expr {$zeroLevel + 0.25}]] count]
set predicted [expr {max(0, $predictedLevel - $predictedZero)}]

::lulwilk::channel::report $calibration
puts "zero_word = $zeroWord"
foreach name {050 250 450} {
    puts "result_$name = $transistor($name)"
    puts [format "err_%s_lsb = %.1f" $name $error($name)]
}
puts "predicted_250 = $predicted"

# The row model_agreement waits on the model, so the prediction's figure goes under its own name
puts [format "prediction_agree_lsb = %.1f" [expr {abs($predicted - $transistor(250))}]]
