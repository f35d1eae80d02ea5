# Channel run tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc log_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Set the corner's supply as signoff does, and put it back afterwards
proc supply_set {level} {
    set ::savedSupply [array get ::env SIGNOFF_VDD]
    if {$level eq ""} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) $level
    }
}

proc supply_restore {} {
    unset -nocomplain ::env(SIGNOFF_VDD)
    array set ::env $::savedSupply
}

set release [::lulwilk::channel::release_time]
set rise [::lulwilk::wave::read [file join $cases edge_rise.dat]]
set high [::lulwilk::wave::read [file join $cases edge_high.dat]]
set none [::lulwilk::wave::read [file join $cases edge_none.dat]]
set short [::lulwilk::wave::read [file join $cases edge_short.dat]]

# Release
test release-time {the ramp is released 377 cycles, 1.508 us, after the trigger is taken} {
    near $release 1.508e-6 1e-15
} 1

# Comparator edge
test edge-rise {a rise after release reads at its mid-supply crossing} -setup {
    supply_set 1.8
} -body {
    near [::lulwilk::channel::edge $rise $release] 3.20005e-6 1e-15
} -cleanup {
    supply_restore
} -result 1

test edge-rise-count {that rise counts 400 after the pedestal} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::count::from_crossing [::lulwilk::channel::edge $rise $release] $release
} -cleanup {
    supply_restore
} -result {count 400 ovf 0}

test edge-high {a comparator already high at release reads as the release time} -setup {
    supply_set 1.8
} -body {
    expr {[::lulwilk::channel::edge $high $release] == $release}
} -cleanup {
    supply_restore
} -result 1

test edge-high-count {a comparator high at release counts 0 without overflow} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::count::from_crossing [::lulwilk::channel::edge $high $release] $release
} -cleanup {
    supply_restore
} -result {count 0 ovf 0}

test edge-none {a bump below mid-supply is no edge} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::channel::edge $none $release
} -cleanup {
    supply_restore
} -result none

test edge-none-count {no edge overflows} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::count::from_crossing [::lulwilk::channel::edge $none $release] $release
} -cleanup {
    supply_restore
} -result {count 1023 ovf 1}

test edge-low-supply {at 1.2 V the 0.7 V bump passes mid-supply and is the edge} -setup {
    supply_set 1.2
} -body {
    near [::lulwilk::channel::edge $none $release] [expr {2.99e-6 + 10e-9 * 0.6 / 0.7}] 1e-15
} -cleanup {
    supply_restore
} -result 1

test edge-short {a record that ends before release fails} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::channel::edge $short $release
} -cleanup {
    supply_restore
} -returnCodes error -match glob -result {*before the release*}

test edge-no-comparator {a record without the comparator fails} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::channel::edge [::lulwilk::wave::read [file join $cases settle.dat]] $release
} -cleanup {
    supply_restore
} -returnCodes error -match glob -result {*no vector v(cmp)*}

test edge-no-supply {without SIGNOFF_VDD the edge fails} -setup {
    supply_set ""
} -body {
    ::lulwilk::channel::edge $rise $release
} -cleanup {
    supply_restore
} -returnCodes error -match glob -result {SIGNOFF_VDD is not set*}

test edge-garbled-supply {a SIGNOFF_VDD that is no number fails} -setup {
    supply_set 1.8V
} -body {
    ::lulwilk::channel::edge $rise $release
} -cleanup {
    supply_restore
} -returnCodes error -result {SIGNOFF_VDD is '1.8V', not a supply level}

# Whole-channel outcome
test outcome-good {a good log reads raw 1001, result 981, no overflow, 2.28 nA asleep} {
    set found [::lulwilk::channel::outcome good [log_text cosim_good.log]]
    list [dict get $found raw] [dict get $found result] [dict get $found ovf] [format %.5e [dict get $found sleep_current]]
} {1001 981 0 2.27915e-09}

test outcome-overflow {a high overflow flag reads as an overflow} {
    set found [::lulwilk::channel::outcome overflow [log_text cosim_overflow.log]]
    list [dict get $found raw] [dict get $found result] [dict get $found ovf]
} {1023 1003 1}

test outcome-missing {a log without raw_word fails} -body {
    ::lulwilk::channel::outcome missing [log_text cosim_missing.log]
} -returnCodes error -result {the log prints no raw_word}

test outcome-garbled {a log with nan for raw_word fails} -body {
    ::lulwilk::channel::outcome garbled [log_text cosim_garbled.log]
} -returnCodes error -match glob -result {*raw_word reads 'nan'*}

test outcome-between {a word between codes fails} -body {
    ::lulwilk::channel::outcome between [log_text cosim_between.log]
} -returnCodes error -result {between: raw_word reads 1.000500e+03, between codes}

test outcome-done-low {a low done flag fails} -body {
    ::lulwilk::channel::outcome done_low [log_text cosim_done_low.log]
} -returnCodes error -result {done_low: the controller never finished its conversion}

test outcome-unknown-flag {an overflow flag at half the swing fails} -body {
    ::lulwilk::channel::outcome unknown [log_text cosim_unknown_flag.log]
} -returnCodes error -result {unknown: ovf_flag reads 5.000000e-01, neither low nor high}

test outcome-repeat {a word printed with two values fails} -body {
    ::lulwilk::channel::outcome repeat [log_text cosim_repeat.log]
} -returnCodes error -match glob -result {*raw_word is printed twice with different values*}

test outcome-awake {a channel whose PD starts low fails} -body {
    ::lulwilk::channel::outcome awake [log_text cosim_awake.log]
} -returnCodes error -result {awake: PD starts at 0 of VDDA, so the channel starts awake}

test outcome-faulty {a log that stopped on its time step fails on its values too} -body {
    ::lulwilk::channel::outcome stopped [log_text cosim_timestep.log]
} -returnCodes error -match glob -result {the log prints no *}

# A delay record: the replica follower rises through the signal follower's level,
# and the comparator answers a known delay later
proc delay_wave {level slope delay {fires 1}} {
    set release [::lulwilk::channel::release_time]
    set times {}
    for {set step -20} {$step <= 400} {incr step} {
        lappend times [expr {$release + $step * 0.5e-9}]
    }
    set edge [expr {$release + 0.1 / $slope + $delay}]
    set columns [dict create time $times]
    dict set columns v(xch.vf_sig) [lmap t $times {expr {$level}}]
    dict set columns v(xch.vf_ramp) [lmap t $times {expr {$level - 0.1 + $slope * ($t - $release)}}]
    dict set columns v(cmp) [lmap t $times {expr {$fires ? 1.8 * min(1.0, max(0.0, ($t - $edge) / 1e-9 + 0.5)) : 0.0}}]
    return [dict create names {time v(xch.vf_sig) v(xch.vf_ramp) v(cmp)} column $columns]
}

test delay-point {the delay runs from the followers' crossing to the edge, at the signal level} -setup {
    supply_set 1.8
} -body {
    lassign [::lulwilk::channel::delay_point [delay_wave 1.2 2e6 5e-9] $release] common delay
    list [format %.3f $common] [format %.2f [expr {$delay * 1e9}]]
} -cleanup {
    supply_restore
} -result {1.200 5.00}

test delay-point-slow {a slower ramp moves the crossing, not the delay} -setup {
    supply_set 1.8
} -body {
    lassign [::lulwilk::channel::delay_point [delay_wave 1.0 1e6 15e-9] $release] common delay
    list [format %.3f $common] [format %.2f [expr {$delay * 1e9}]]
} -cleanup {
    supply_restore
} -result {1.000 15.00}

test delay-point-no-edge {a comparator that never fires fails} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::channel::delay_point [delay_wave 1.0 1e6 15e-9 0] $release
} -cleanup {
    supply_restore
} -returnCodes error -match glob -result "*never fired*"
