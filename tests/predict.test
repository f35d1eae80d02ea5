# Count prediction tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Curves
test interpolate-mid {a point between samples lies on the line} {
    ::lulwilk::predict::interpolate {{0.2 0.8} {0.4 1.0} {0.8 1.6}} 0.6
} 1.3

test invert-mid {the inverse finds the input of an output} {
    near [::lulwilk::predict::invert {{0.2 0.8} {0.4 1.0} {0.8 1.6}} 1.3] 0.6 1e-12
} 1

test interpolate-below {a point below the curve fails} -body {
    ::lulwilk::predict::interpolate {{0.2 0.8} {0.4 1.0}} 0.1
} -returnCodes error -match glob -result {*below*}

test interpolate-above {a point above the curve fails} -body {
    ::lulwilk::predict::interpolate {{0.2 0.8} {0.4 1.0}} 0.5
} -returnCodes error -match glob -result {*above*}

test interpolate-order {a curve whose x falls fails} -body {
    ::lulwilk::predict::interpolate {{0.4 0.8} {0.2 1.0}} 0.3
} -returnCodes error -match glob -result {*does not rise*}

# Linear ramps: the slope at each bit alone adds 2^bit times 0.001 V/us
set release 200e-9
set base 0.125e6
set perCode 0.001e6
proc linear_ramp {slope} {
    set times {}
    set values {}
    for {set n 0} {$n <= 500} {incr n} {
        set time [expr {$n * 10e-9}]
        lappend times $time
        lappend values [expr {$time <= $::release ? 0.23 : 0.23 + $slope * ($time - $::release)}]
    }
    return [list $times $values]
}
set ramps [dict create 0 [linear_ramp $base]]
foreach bit {0 1 2 3 4 5 6} {
    dict set ramps [expr {1 << $bit}] [linear_ramp [expr {$base + (1 << $bit) * $perCode}]]
}
set signal {{0.2 0.8} {0.9 1.5}}
set replica {{0.2 0.78} {0.9 1.48}}
set model [::lulwilk::predict::model $ramps $release $signal $replica {{0.5 8e-9} {2.0 12e-9}}]

test superposition {code 37 ramps at the base slope plus 37 steps} {
    set ramp [::lulwilk::predict::ramp $model 37]
    set step [dict get $model step]
    near [expr {([lindex $ramp 2000] - [lindex $ramp 1000]) / (1000 * $step)}] [expr {$base + 37 * $perCode}] 1
} 1

test edge-time {the edge comes when the ramp passes the level plus 20 mV, plus the delay} {
    set slope [expr {$base + 37 * $perCode}]
    set delay [expr {8e-9 + 4e-9 * (1.3 - 0.5) / 1.5}]
    set expected [expr {$release + (0.70 + 0.02 - 0.23) / $slope + $delay}]
    near [::lulwilk::predict::edge_time $model 37 0.70] $expected 1e-12
} 1

test edge-none {a level the ramp never reaches has no edge} {
    ::lulwilk::predict::edge_time $model 0 0.88
} none

test pair-consistent {zero and reference counts match their edge times} {
    set pair [::lulwilk::predict::pair $model 0.25 0.70 37]
    set zeroEdge [::lulwilk::predict::edge_time $model 37 0.25]
    set refEdge [::lulwilk::predict::edge_time $model 37 0.70]
    expr {[dict get $pair zero] == int(floor(($zeroEdge - $release) / 4e-9)) - 23
        && [dict get $pair ref] == int(floor(($refEdge - $release) / 4e-9)) - 23}
} 1

test pair-difference {0.45 V between the levels at 0.162 V/us is 694 counts} {
    set pair [::lulwilk::predict::pair $model 0.25 0.70 37]
    expr {abs([dict get $pair ref] - [dict get $pair zero] - 0.45 / 0.162e6 / 4e-9) <= 1}
} 1

test ramp-missing {a missing bit ramp fails} -body {
    ::lulwilk::predict::model [dict remove $ramps 16] $release $signal $replica {{1 10e-9}}
} -returnCodes error -match glob -result {*code 16 is missing*}

test ramp-code-range {a code outside 0 to 127 fails} -body {
    ::lulwilk::predict::ramp $model 128
} -returnCodes error -match glob -result {*out of range*}

# A ramp already past the trip point at release
test edge-started-high {a level below the ramp's start has its edge at release} {
    expr {[::lulwilk::predict::edge_time $model 37 0.20] == $release}
} 1

test count-started-high {that edge counts 0 without overflow, as the controller reads it} {
    ::lulwilk::predict::count $model 37 0.20
} {count 0 ovf 0}

# Pairs whose zero conversion alone overflows: a zero level of 0.85 V trips at 0.87 V,
# which the ramp reaches inside the window only above 0.1532 V/us, code 29 and up
test pair-zero-overflow {the pair at code 28 overflows on its zero alone} {
    set pair [::lulwilk::predict::pair $model 0.85 0.25 28]
    list [dict get $pair zero_ovf] [dict get $pair ref_ovf] [::lulwilk::count::too_slow $pair]
} {1 0 1}

test pair-zero-inside {the pair at code 29 has its zero inside the window} {
    set pair [::lulwilk::predict::pair $model 0.85 0.25 29]
    list [dict get $pair zero_ovf] [dict get $pair ref_ovf] [::lulwilk::count::too_slow $pair]
} {0 0 0}

test search-zero-overflow-predicted {the search climbs through codes whose zero overflows and keeps 29} {
    set found [::lulwilk::count::search [list ::lulwilk::predict::pair $model 0.85 0.25]]
    list [dict get $found code] [dict get $found cal_fail]
} {29 0}
