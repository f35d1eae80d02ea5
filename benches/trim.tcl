#!/usr/bin/env tclsh
# Trim bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

# Calibrate on the model, which also predicts the zero and reference counts
set calibration [::lulwilk::channel::calibrate {0.25 0.70}]
set code [dict get $calibration code]
set pedestal [dict get $calibration pedestal]
lassign [dict get $calibration conversions] zeroModel referenceModel
foreach name {zero reference} prediction [list $zeroModel $referenceModel] {
    lassign $prediction level raw result ovf
    set predicted($name) [expr {$ovf ? "" : $raw}]
}

# Convert zero and reference on transistors at the model's code
set zero [::lulwilk::channel::count zero $code $pedestal s_zero 0.25 $predicted(zero)]
set reference [::lulwilk::channel::count reference $code $pedestal s_ref 0.25 $predicted(reference)]
set error [::lulwilk::count::gain_error [dict get $zero count] [dict get $reference count]]
foreach {name pair} [list zero $zero reference $reference] {
    if {[dict get $pair ovf]} {
        puts "the $name conversion overflowed, so the gain error is taken as 100 %"
        set error 100.0
    }
}

::lulwilk::channel::report $calibration
puts "zero_count = [dict get $zero count]"
puts "ref_count = [dict get $reference count]"
puts "model_zero_count = [lindex $zeroModel 1]"
puts "model_ref_count = [lindex $referenceModel 1]"
puts [format "model_check_lsb = %d" [expr {max(abs([dict get $zero count] - [lindex $zeroModel 1]), \
    abs([dict get $reference count] - [lindex $referenceModel 1]))}]]
puts [format "gain_error_pct = %.4f" [expr {abs($error)}]]
