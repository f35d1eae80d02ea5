#!/usr/bin/env tclsh
# Linearity on transistors against the model

lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require lulwilk

set zeroLevel 0.25
set lsb 0.5e-3
set count 32

# Levels spread over the span, off the code grid
set levels {}
for {set index 0} {$index < $count} {incr index} {
    lappend levels [expr {$zeroLevel + 0.0051 + $index * 0.48 / ($count - 1)}]
}
set calibration [::lulwilk::channel::calibrate $levels]
set code [dict get $calibration code]
set pedestal [dict get $calibration pedestal]
set zeroWord [dict get $calibration zero]

# One transistor conversion a level, the model's registers written
set rows {}
foreach conversion [dict get $calibration conversions] {
    lassign $conversion level raw model ovf
    set name level[format %.0f [expr {($level - $zeroLevel) * 1e4}]]
    set found [::lulwilk::channel::cosim $name $code $zeroWord $pedestal 0 $level [expr {$ovf ? "" : $raw}]]
    lappend rows [list $level $model [dict get $found result] [dict get $found ovf]]
}

# Deviation from the endpoint line through the first and last level, for both
proc deviations {rows column} {
    lassign [lindex $rows 0] firstLevel
    lassign [lindex $rows end] lastLevel
    set first [lindex $rows 0 $column]
    set last [lindex $rows end $column]
    set gain [expr {double($last - $first) / ($lastLevel - $firstLevel)}]
    lmap row $rows {expr {[lindex $row $column] - $first - $gain * ([lindex $row 0] - $firstLevel)}}
}
set modelDeviation [deviations $rows 1]
set transistorDeviation [deviations $rows 2]

::lulwilk::channel::report $calibration
puts "Each level is converted once on the model and once on transistors, with the model's registers."
puts "The deviations are from the line through the first and last level's codes, in LSB, and hold"
puts "the quantisation of single conversions, up to 1 LSB."
puts "level_mv model transistor difference model_deviation transistor_deviation"
set worstDifference 0
set worstTransistor 0.0
set worstModel 0.0
foreach row $rows model $modelDeviation transistor $transistorDeviation {
    lassign $row level modelCode transistorCode ovf
    if {$ovf} {
        puts [format "%.1f mV above zero overflowed on transistors" [expr {($level - $zeroLevel) * 1e3}]]
    }
    set difference [expr {$transistorCode - $modelCode}]
    puts [format "%8.2f %5d %5d %4d %6.2f %6.2f" [expr {($level - $zeroLevel) * 1e3}] $modelCode $transistorCode $difference $model $transistor]
    set worstDifference [expr {max($worstDifference, abs($difference))}]
    set worstTransistor [expr {max($worstTransistor, abs($transistor))}]
    set worstModel [expr {max($worstModel, abs($model))}]
}
puts "levels = [llength $rows]"
puts "difference_lsb = $worstDifference"
puts [format "transistor_deviation_lsb = %.2f" $worstTransistor]
puts [format "model_deviation_lsb = %.2f" $worstModel]
