#!/usr/bin/env tclsh
# Conversion bench

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require lulwilk

set zeroLevel 0.25
set lsb 0.5e-3
set steps {0.05 0.25 0.45}
set names {050 250 450}

# Calibrate on the model, which also converts the three levels
set calibration [::lulwilk::channel::calibrate [lmap above $steps {expr {$zeroLevel + $above}}]]
set code [dict get $calibration code]
set pedestal [dict get $calibration pedestal]
set zeroWord [dict get $calibration zero]
foreach conversion [dict get $calibration conversions] name $names {
    lassign $conversion level raw model($name) ovf
    set predicted($name) [expr {$ovf ? "" : $raw}]
}

# One conversion a run, the registers written through the register port
foreach above $steps name $names {
    set conversion [::lulwilk::channel::cosim convert_$name $code $zeroWord $pedestal 0 [expr {$zeroLevel + $above}] \
        $predicted($name)]
    if {[dict get $conversion ovf]} {
        puts "the conversion of $above V overflowed"
    }
    set transistor($name) [dict get $conversion result]
    set error($name) [expr {abs($transistor($name) - $above / $lsb)}]
}

::lulwilk::channel::report $calibration
foreach name $names {
    puts "result_$name = $transistor($name)"
    puts "model_$name = $model($name)"
    puts [format "err_%s_lsb = %.1f" $name $error($name)]
}
puts [format "agree_lsb = %.1f" [expr {abs($model(250) - $transistor(250))}]]
