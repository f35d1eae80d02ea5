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

# Wake time from a ringing source current
# Current rising to 0.5 uA with 100 ns from PD's fall at 1 ns, alternating by
# 0.2 uA from one 5 ns step to the next, as the trapezoidal rule leaves it
proc ringing {tau} {
    set times {}
    set current {}
    for {set n 0} {$n <= 300} {incr n} {
        set time [expr {$n * 5e-9}]
        lappend times $time
        set settled [expr {$time < 1e-9 ? 0.0 : 0.5e-6 * (1 - exp(-($time - 1e-9) / $tau))}]
        lappend current [expr {-($settled + ($n % 2 ? 0.2e-6 : -0.2e-6))}]
    }
    list $times $current
}

test wake-ringing {a 100 ns settle to 1 % reads 4.6 time constants after PD despite the ringing} {
    lassign [ringing 100e-9] times current
    expr {abs([::lulwilk::channel::wake_time $times $current 1.49e-6] - 4.615e-7) < 5e-9}
} 1

test wake-slower {a 200 ns settle, 1 % of a final value still 0.06 % short, reads 912 ns} {
    lassign [ringing 200e-9] times current
    expr {abs([::lulwilk::channel::wake_time $times $current 1.49e-6] - 9.12e-7) < 5e-9}
} 1

test wake-unsettled {a current still moving at the end fails} -body {
    lassign [ringing 600e-9] times current
    ::lulwilk::channel::wake_time $times $current 1.49e-6
} -returnCodes error -match glob -result {*not settled*}

# Whole-channel outcome
test outcome-good {a good log reads raw 989, result 981, no overflow, 12.1 nA asleep} {
    set found [::lulwilk::channel::outcome good [log_text cosim_good.log]]
    list [dict get $found raw] [dict get $found result] [dict get $found ovf] [format %.3g [dict get $found sleep_current]]
} {989 981 0 1.21e-08}

test outcome-overflow {a high overflow flag with every bit high reads as an overflow at 1023} {
    set found [::lulwilk::channel::outcome overflow [log_text cosim_overflow.log]]
    list [dict get $found raw] [dict get $found ovf]
} {1023 1}

test outcome-missing {a log without one bit of raw fails} -body {
    ::lulwilk::channel::outcome missing [log_text cosim_missing.log]
} -returnCodes error -result {the log prints no raw_data3}

test outcome-garbled {a log with nan for a bit fails} -body {
    ::lulwilk::channel::outcome garbled [log_text cosim_garbled.log]
} -returnCodes error -match glob -result {*raw_data3 reads 'nan'*}

test outcome-unknown-bit {a data bit at half the swing, an unknown, fails} -body {
    ::lulwilk::channel::outcome unknown [log_text cosim_unknown_bit.log]
} -returnCodes error -result {unknown: data5 reads 5.000000e-01 at the raw read, neither 0 nor 1}

test outcome-done-low {a low done flag fails} -body {
    ::lulwilk::channel::outcome done_low [log_text cosim_done_low.log]
} -returnCodes error -result {done_low: done reads 0.000000e+00 at the result read, so the conversion never finished}

test outcome-done-weak {a done flag at 0.85 fails} -body {
    ::lulwilk::channel::outcome done_weak [log_text cosim_done_weak.log]
} -returnCodes error -result {done_weak: done reads 8.500000e-01 at the raw read, so the conversion never finished}

test outcome-unknown-flag {an overflow flag at half the swing fails} -body {
    ::lulwilk::channel::outcome unknown [log_text cosim_unknown_flag.log]
} -returnCodes error -result {unknown: ovf reads 5.000000e-01 at the raw read, neither 0 nor 1}

test outcome-ovf-moved {an overflow flag that moves between the reads fails} -body {
    ::lulwilk::channel::outcome moved [log_text cosim_ovf_moved.log]
} -returnCodes error -result {moved: ovf moved between the reads}

test outcome-repeat {a bit printed with two values fails} -body {
    ::lulwilk::channel::outcome repeat [log_text cosim_repeat.log]
} -returnCodes error -match glob -result {*raw_data3 is printed twice with different values*}

test outcome-awake {a channel whose PD starts low fails} -body {
    ::lulwilk::channel::outcome awake [log_text cosim_awake.log]
} -returnCodes error -result {awake: PD starts at 0 of VDDA, so the channel starts awake}

test outcome-faulty {a log that stopped on its time step fails on its values too} -body {
    ::lulwilk::channel::outcome stopped [log_text cosim_timestep.log]
} -returnCodes error -match glob -result {the log prints no *}

# A delay record: the replica follower rises through the signal follower's level,
# and the comparator answers a known delay later
# Ramp from 0.23 V at a slope; followed sample 0.6 V above the input, followed
# ramp 0.65 V above the ramp with a gain, so the ramp meets the sample at
# 0.23 + (level - 0.05) / gain less the reset level
proc delay_wave {trip slope delay {fires 1}} {
    set release [::lulwilk::channel::release_time]
    set times {}
    for {set step -20} {$step <= 8000} {incr step} {
        lappend times [expr {$release + $step * 0.5e-9}]
    }
    set edge [expr {$release + ($trip - 0.23) / $slope + $delay}]
    set columns [dict create time $times]
    dict set columns v(xch.ramp) [lmap t $times {expr {0.23 + max(0.0, $slope * ($t - $release))}}]
    dict set columns v(cmp) [lmap t $times {expr {$fires ? 1.8 * min(1.0, max(0.0, ($t - $edge) / 1e-9 + 0.5)) : 0.0}}]
    return [dict create names {time v(xch.ramp) v(cmp)} column $columns]
}
set signal {{0.0 0.6} {1.5 2.1}}
proc replica {gain} {
    list [list 0.0 0.65] [list 1.5 [expr {0.65 + 1.5 * $gain}]]
}

test delay-point {the delay runs from the static meeting to the edge, at the followed sample} -setup {
    supply_set 1.8
} -body {
    lassign [::lulwilk::channel::delay_point [delay_wave 0.35 0.125e6 5e-9] $release 0.40 $signal [replica 1.0]] common delay slope
    list [format %.3f $common] [format %.2f [expr {$delay * 1e9}]] [format %.4f [expr {$slope * 1e-6}]]
} -cleanup {
    supply_restore
} -result {1.000 5.00 0.1250}

test delay-point-gain {a replica gain of 0.9 moves the meeting and gives 0.9 of the slope} -setup {
    supply_set 1.8
} -body {
    set trip [expr {(1.0 - 0.65) / 0.9}]
    lassign [::lulwilk::channel::delay_point [delay_wave $trip 0.25e6 15e-9] $release 0.40 $signal [replica 0.9]] common delay slope
    list [format %.3f $common] [format %.2f [expr {$delay * 1e9}]] [format %.4f [expr {$slope * 1e-6}]]
} -cleanup {
    supply_restore
} -result {1.000 15.00 0.2250}

test delay-point-no-edge {a comparator that never fires fails} -setup {
    supply_set 1.8
} -body {
    ::lulwilk::channel::delay_point [delay_wave 0.35 0.125e6 15e-9 0] $release 0.40 $signal [replica 1.0]
} -cleanup {
    supply_restore
} -returnCodes error -match glob -result "*never fired*"
