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

# Fine-step window
test edge-step-default {the fine step is 0.5 ns unless set} -setup {
    set saved [array get ::env LULWILK_EDGE_STEP]
    unset -nocomplain ::env(LULWILK_EDGE_STEP)
} -body {
    ::lulwilk::channel::edge_step
} -cleanup {
    array set ::env $saved
} -result 0.5e-9

test edge-step-finer {LULWILK_EDGE_STEP sets a finer step} -setup {
    set saved [array get ::env LULWILK_EDGE_STEP]
    set ::env(LULWILK_EDGE_STEP) 0.2e-9
} -body {
    ::lulwilk::channel::edge_step
} -cleanup {
    unset ::env(LULWILK_EDGE_STEP)
    array set ::env $saved
} -result 0.2e-9

test edge-step-coarser {a step above 0.5 ns fails} -setup {
    set saved [array get ::env LULWILK_EDGE_STEP]
    set ::env(LULWILK_EDGE_STEP) 1e-9
} -body {
    ::lulwilk::channel::edge_step
} -cleanup {
    unset ::env(LULWILK_EDGE_STEP)
    array set ::env $saved
} -returnCodes error -match glob -result "*at most*"

test edge-step-garbled {a step that is no number fails} -setup {
    set saved [array get ::env LULWILK_EDGE_STEP]
    set ::env(LULWILK_EDGE_STEP) 0.2n
} -body {
    ::lulwilk::channel::edge_step
} -cleanup {
    unset ::env(LULWILK_EDGE_STEP)
    array set ::env $saved
} -returnCodes error -match glob -result "*not a step*"

# Corners of a grid source, as times in seconds
proc grid_times {window} {
    set text [::lulwilk::channel::grid $window]
    set numbers [regexp -all -inline {[0-9.]+n} $text]
    lmap value $numbers {expr {[string trimright $value n] * 1e-9}}
}

test grid-corners {a 10 ns window from 1 us has 21 corners 0.5 ns apart} {
    set times [grid_times {1e-6 1.01e-6}]
    list [llength $times] [near [lindex $times 0] 1e-6 1e-15] [near [lindex $times end] 1.01e-6 1e-15] \
        [near [expr {[lindex $times 1] - [lindex $times 0]}] 0.5e-9 1e-15]
} {21 1 1 1}

test grid-alternates {the grid's corners alternate between 0 and 1} {
    set text [::lulwilk::channel::grid {1e-6 1.002e-6}]
    regexp -all -inline {n ([01])} $text
} {{n 0} 0 {n 1} 1 {n 0} 0 {n 1} 1 {n 0} 0}

test grid-backwards {a window that ends before it starts fails} -body {
    ::lulwilk::channel::grid {2e-6 1e-6}
} -returnCodes error -match glob -result "*not two rising times*"

test grid-at-zero {a window from time 0 fails, since the source starts there} -body {
    ::lulwilk::channel::grid {0 1e-6}
} -returnCodes error -match glob -result "*not two rising times*"

test count-window {count 40 after a pedestal of 8 is stepped finely 16 counts either side} {
    lassign [::lulwilk::channel::count_window 1.508e-6 8 40] from to
    list [near $from [expr {1.508e-6 + 32 * 4e-9}] 1e-15] [near $to [expr {1.508e-6 + 65 * 4e-9}] 1e-15]
} {1 1}

test count-window-release {a window never starts before the release} {
    lassign [::lulwilk::channel::count_window 1.508e-6 0 3] from to
    near $from 1.508e-6 1e-15
} 1

test check-window-inside {an edge inside its window passes} {
    ::lulwilk::channel::check_window run 1.6e-6 {1.5e-6 1.7e-6}
} {}

test check-window-late {an edge after its window fails} -body {
    ::lulwilk::channel::check_window run 1.8e-6 {1.5e-6 1.7e-6}
} -returnCodes error -match glob -result "*1800.0 ns lies outside*"

test check-window-early {an edge before its window fails} -body {
    ::lulwilk::channel::check_window run 1.4e-6 {1.5e-6 1.7e-6}
} -returnCodes error -match glob -result "*outside*"

test check-window-none {no edge fails} -body {
    ::lulwilk::channel::check_window run none {1.5e-6 1.7e-6}
} -returnCodes error -match glob -result "*edge at none*"

# Superposed ramps: code 0 rises 1 mV a step, and bit b adds 2^b uV a step
set bitRamps [list [lmap n {0 1 2 3} {expr {$n * 1e-3}}]]
foreach bit {0 1 2 3 4 5 6} {
    lappend bitRamps [lmap n {0 1 2 3} {expr {$n * (1e-3 + (1 << $bit) * 1e-6)}}]
}

test superpose-zero {code 0 is the code-0 ramp} {
    ::lulwilk::channel::superpose $bitRamps 0
} {0.0 0.001 0.002 0.003}

test superpose-code {code 5 adds bits 0 and 2 alone} {
    lmap value [::lulwilk::channel::superpose $bitRamps 5] {format %.6f $value}
} {0.000000 0.001005 0.002010 0.003015}

test superpose-top {code 127 adds every bit} {
    format %.6f [lindex [::lulwilk::channel::superpose $bitRamps 127] end]
} 0.003381

test delay-run-no-meeting {a followed ramp that starts above the followed level gives no delay run} -setup {
    set output [::tcltest::outputChannel]
} -body {
    ::lulwilk::channel::delay_run delay250 127 0.25 {} {{0.2 0.6} {0.9 1.3}} {{0.2 0.9} {0.9 1.6}}
} -result {} -output "delay250: the followed ramp starts at 0.900 V, above the followed level 0.650 V, so there is no delay point\n"
