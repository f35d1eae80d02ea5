#!/usr/bin/env tclsh
# Calibration on transistors

lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require lulwilk

# The controller's own calibration at reset release, against the model's
set model [::lulwilk::channel::calibrate]
set transistors [::lulwilk::channel::cosim_calibration calibration]

foreach key {code pedestal zero cal_fail} {
    puts "model_$key = [dict get $model $key]"
    puts "transistor_$key = [dict get $transistors $key]"
}
puts "trial_codes = [join [dict get $transistors trials] ,]"
puts "shim_time_reversals = [dict get $transistors reversals]"
puts "calibration_us = [format %.2f [expr {[dict get $transistors length] * 1e6}]]"
puts "code_difference = [expr {abs([dict get $transistors code] - [dict get $model code])}]"
puts "zero_difference = [expr {abs([dict get $transistors zero] - [dict get $model zero])}]"
