# Channel model tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

set folder [file join [file dirname [file dirname [file normalize [info script]]]] build tests model]
file mkdir $folder

# Linear channel: slope s0 (0.7 + 0.6 code / 127) from 0.23 V, followers 0.6 V above
# their input, and the comparator delay of each common mode as given
set s0 [expr {0.125e6 / (0.7 + 0.6 * 64 / 127.0)}]
proc slope {code} {
    expr {$::s0 * (0.7 + 0.6 * $code / 127.0)}
}
proc linear {name {delay {{0.5 10e-9} {1.5 10e-9}}} {wake 0.8e-6}} {
    set step 5e-6
    set ramps [lmap code {0 1 2 4 8 16 32 64} {list 0.23 [expr {0.23 + [slope $code] * $step}]}]
    set parameters [dict create reset 0.23 wake $wake step $step ramps $ramps \
        signal {{0.0 0.6} {1.5 2.1}} replica {{0.0 0.6} {1.5 2.1}} delay $delay offset 0.0]
    ::lulwilk::model::write [file join $::folder $name.params] $parameters
}

# Raw counts of levels converted at a written code with no pedestal
proc raws {path code levels} {
    set found [::lulwilk::model::run $::folder conversions $path \
        [dict create trim $code pedestal 0 zero 0 levels $levels]]
    lmap conversion [dict get $found conversions] {
        lassign $conversion level raw result ovf
        list $raw $ovf
    }
}

set plain [linear plain]

test model-zero-count {the zero level 20 mV above reset at 0.125 V/us and 10 ns reads 42} {
    raws $plain 64 {0.25}
} {{42 0}}

test model-gain {reference and zero are 900 counts apart at the ideal code} {
    lassign [raws $plain 64 {0.25 0.70}] zero reference
    expr {[lindex $reference 0] - [lindex $zero 0]}
} 900

test model-code-slope {code 0 ramps 0.7/1.002 as fast, so 0.2 V takes 1028 counts less 1} {
    lassign [raws $plain 0 {0.25 0.45}] zero level
    expr {abs([lindex $level 0] - [lindex $zero 0] - 0.2 / ([slope 0] * 4e-9)) <= 1}
} 1

test model-past {a level below the reset level reads 0 without overflow} {
    raws $plain 64 {0.20}
} {{0 0}}

test model-overflow {a level the ramp never reaches in the window overflows} {
    lindex [raws $plain 0 {0.80}] 0 1
} 1

test model-delay {20 ns more comparator delay reads 5 counts later} {
    set slow [linear slow {{0.5 30e-9} {1.5 30e-9}}]
    lindex [raws $slow 64 {0.25}] 0 0
} 47

test model-wake {a wake of 2 us holds the ramp 123 cycles past the 1.508 us release} {
    set late [linear late {{0.5 10e-9} {1.5 10e-9}} 2.0e-6]
    expr {abs([lindex [raws $late 64 {0.25}] 0 0] - 42 - 123) <= 1}
} 1

test model-calibration {the calibration keeps code 64, ZERO 8 and converts 0.45 V to 900} {
    set found [::lulwilk::model::run $folder calibration $plain [dict create levels {0.70}]]
    list [dict get $found code] [dict get $found zero] [dict get $found cal_fail] [lindex [dict get $found conversions] 0 2]
} {64 8 0 900}

test model-missing {a missing parameter file fails} -body {
    ::lulwilk::model::run $folder missing [file join $folder none.params] [dict create trim 64 levels {0.25}]
} -returnCodes error -match glob -result {*}

test model-garbled {a parameter file with a garbled keyword fails} -body {
    set channel [open $plain r]
    set text [read $channel]
    close $channel
    set garbled [file join $folder garbled.params]
    set channel [open $garbled w]
    puts $channel [string map {replica replika} $text]
    close $channel
    ::lulwilk::model::run $folder garbled $garbled [dict create trim 64 levels {0.25}]
} -returnCodes error -match glob -result {*replica*}

test model-truncated {a parameter file cut short fails} -body {
    set channel [open $plain r]
    set text [read $channel]
    close $channel
    set short [file join $folder short.params]
    set channel [open $short w]
    puts $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    ::lulwilk::model::run $folder short $short [dict create trim 64 levels {0.25}]
} -returnCodes error -match glob -result {*}

test model-write-missing {parameters without a wake time fail} -body {
    ::lulwilk::model::write [file join $folder bad.params] [dict create reset 0.23 step 1e-9]
} -returnCodes error -match glob -result {*lack wake*}

test model-write-ramps {ramps of unequal length fail} -body {
    ::lulwilk::model::write [file join $folder bad.params] [dict create reset 0.23 wake 1e-6 step 1e-9 \
        ramps {{0.23 0.24} {0.23 0.24 0.25} {0.23 0.24} {0.23 0.24} {0.23 0.24} {0.23 0.24} {0.23 0.24} {0.23 0.24}} \
        signal {{0 0.6} {1 1.6}} replica {{0 0.6} {1 1.6}} delay {{0.5 1e-8} {1.5 1e-8}} offset 0.0]
} -returnCodes error -match glob -result {*same number of points*}

# Comparator with an input offset: it fires 5 ns after the followed ramp passes
# the followed sample by offset. The characterisation takes the delay curve at
# code 127 at eight levels and the offset from code 0 against code 127 at the
# zero level. The model must then give each count within 1 of the comparator's at
# codes 0, 64 and 127, and so reference less zero too. At code 0 a reference at
# 0.70 V would overflow the window without a pedestal, so the test takes 0.55 V.
set env(SIGNOFF_VDD) 1.8
proc offset_wave {code level offset release} {
    set s [slope $code]
    set edge [expr {$release + ($level + $offset - 0.23) / $s + 5e-9}]
    set times {}
    set ramp {}
    set cmp {}
    for {set n 0} {$n <= 6000} {incr n} {
        set time [expr {$n * 1e-9}]
        lappend times $time
        lappend ramp [expr {0.23 + ($time > $release ? $s * ($time - $release) : 0.0)}]
        lappend cmp [expr {$time < $edge ? 0.0 : ($time > $edge + 0.1e-9 ? 1.8 : 1.8 * ($time - $edge) / 0.1e-9)}]
    }
    dict create names {time v(xch.ramp) v(cmp)} column [dict create time $times v(xch.ramp) $ramp v(cmp) $cmp]
}
proc true_count {code level offset} {
    expr {int(floor((($level + $offset - 0.23) / [slope $code] + 5e-9) / 4e-9))}
}
set identity {{0.0 0.6} {1.5 2.1}}
foreach offset {3e-3 -3e-3} {
    set waves [dict create low250 [list 0 0.25 [offset_wave 0 0.25 $offset 1.0e-6]]]
    foreach level $::lulwilk::channel::delayLevels {
        dict set waves delay[format %.0f [expr {$level * 1e3}]] [list 127 $level [offset_wave 127 $level $offset 1.0e-6]]
    }
    lassign [::lulwilk::channel::comparator $waves 1.0e-6 $identity $identity] delays found
    set name offset[expr {$offset > 0 ? "plus" : "minus"}]
    set ramps [lmap code {0 1 2 4 8 16 32 64} {list 0.23 [expr {0.23 + [slope $code] * 5e-6}]}]
    set path [::lulwilk::model::write [file join $folder $name.params] [dict create reset 0.23 wake 0.8e-6 \
        step 5e-6 ramps $ramps signal $identity replica $identity delay $delays offset $found]]

    test model-offset-found-$offset "a comparator offset of $offset V is found within 0.1 mV" {
        expr {abs($found - $offset) < 0.1e-3}
    } 1
    foreach code {0 64 127} {
        test model-offset-$code-$offset "with $offset V of comparator offset, code $code reads each count within 1" {
            set model [lmap conversion [raws $path $code {0.25 0.55}] {lindex $conversion 0}]
            set truth [list [true_count $code 0.25 $offset] [true_count $code 0.55 $offset]]
            expr {abs([lindex $model 0] - [lindex $truth 0]) <= 1 && abs([lindex $model 1] - [lindex $truth 1]) <= 1}
        } 1
        test model-offset-gain-$code-$offset "with $offset V of comparator offset, code $code keeps 0.55 V less zero within 1 count" {
            set model [lmap conversion [raws $path $code {0.25 0.55}] {lindex $conversion 0}]
            expr {abs(([lindex $model 1] - [lindex $model 0]) - ([true_count $code 0.55 $offset] - [true_count $code 0.25 $offset])) <= 1}
        } 1
    }
}
