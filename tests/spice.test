# ngspice log tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

set cases [file join [file dirname [file normalize [info script]]] cases]
set names {result_done raw_ovf raw_data9 raw_data3 sleep_current pd_start}

proc log_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Values
test values-good {a good log gives every value asked for} {
    set values [::lulwilk::spice::values [log_text cosim_good.log] $names]
    lmap name $names {dict get $values $name}
} {1.000000e+00 0.000000e+00 1.000000e+00 1.000000e+00 -1.206E-08 1}

test values-only-asked {names not asked for stay out} {
    dict keys [::lulwilk::spice::values [log_text cosim_good.log] {raw_ovf result_done}]
} {result_done raw_ovf}

test values-case {a name asked for in capitals is found} {
    dict get [::lulwilk::spice::values [log_text cosim_good.log] {RAW_DATA9}] raw_data9
} 1.000000e+00

test values-missing {a value the log never prints fails} -body {
    ::lulwilk::spice::values [log_text cosim_missing.log] $names
} -returnCodes error -result {the log prints no raw_data3}

test values-garbled {text where a number should be fails} -body {
    ::lulwilk::spice::values [log_text cosim_garbled.log] $names
} -returnCodes error -result {raw_data3 reads 'nan', which is not a number}

test values-empty {a name with nothing after its sign fails} -body {
    ::lulwilk::spice::values "raw_word = \nraw_word = 988" {raw_word}
} -returnCodes error -result {raw_word reads '', which is not a number}

test values-repeat-same {a name printed by meas and echo with one value reads once} {
    dict get [::lulwilk::spice::values "raw_word = 9.880000e+02\nraw_word = 988" {raw_word}] raw_word
} 9.880000e+02

test values-repeat-different {a name printed with two different values fails} -body {
    ::lulwilk::spice::values [log_text cosim_repeat.log] $names
} -returnCodes error -result {raw_data3 is printed twice with different values, 1.000000e+00 and 0}

test values-repeat-reversed {the same pair of values in the other order fails too} -body {
    ::lulwilk::spice::values "raw_word = 987\nraw_word = 9.880000e+02" {raw_word}
} -returnCodes error -result {raw_word is printed twice with different values, 987 and 9.880000e+02}

test values-repeat-small {values of 1e-9 that differ by a tenth are two values} -body {
    ::lulwilk::spice::values "sleep_current = 1.0e-9\nsleep_current = 1.1e-9" {sleep_current}
} -returnCodes error -match glob -result {*printed twice*}

# Faults
test faults-good {a good log holds no fault, whatever its notes and warnings} {
    ::lulwilk::spice::faults [log_text cosim_good.log]
} {}

test faults-timestep {a transient stopped on its time step shows both lines} {
    ::lulwilk::spice::faults [log_text cosim_timestep.log]
} {{doAnalyses: TRAN:  Timestep too small; time = 3.12045e-06, timestep = 1.25e-22: trouble with node "xch.xramp.g"} {tran simulation(s) aborted}}

test faults-error {an error line is a fault} {
    ::lulwilk::spice::faults "No. of Data Rows : 12\nError: no such vector v(done)\nraw_word = 988"
} {{Error: no such vector v(done)}}
