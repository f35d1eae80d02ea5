# Waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

set cases [file join [file dirname [file normalize [info script]]] cases]
set ramp [::lulwilk::wave::read [file join $cases ramp.dat]]
set times [::lulwilk::wave::column $ramp time]
set settleCase [::lulwilk::wave::read [file join $cases settle.dat]]
set settleTimes [::lulwilk::wave::column $settleCase time]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Reading
test read-names {the header names every column} {
    dict get $ramp names
} {time v(ramp) v(cmp)}

test read-length {every column holds every sample} {
    list [llength $times] [llength [::lulwilk::wave::column $ramp v(cmp)]]
} {443 443}

test read-missing {a missing file fails} -body {
    ::lulwilk::wave::read [file join $cases absent.dat]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a field that is no number fails} -body {
    ::lulwilk::wave::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*0.2x*not a number*}

test read-short {a row short of a field fails} -body {
    ::lulwilk::wave::read [file join $cases short.dat]
} -returnCodes error -match glob -result {*2 fields where the header has 3*}

test read-backwards {time running backwards fails} -body {
    ::lulwilk::wave::read [file join $cases backwards.dat]
} -returnCodes error -match glob -result {*backwards*}

test read-empty {a header alone fails} -body {
    ::lulwilk::wave::read [file join $cases empty.dat]
} -returnCodes error -match glob -result {*fewer than two*}

test column-unknown {an unknown vector fails} -body {
    ::lulwilk::wave::column $ramp v(none)
} -returnCodes error -match glob -result {*no vector v(none)*}

# Crossings
test crossing-ramp {the ramp reaches 0.5 V 2.16 us after its release} {
    near [::lulwilk::wave::crossing $times [::lulwilk::wave::column $ramp v(ramp)] 0.5 rise] 2.26e-6 1e-13
} 1

test crossing-edge {the comparator passes mid-supply 50 ps into its edge} {
    near [::lulwilk::wave::crossing $times [::lulwilk::wave::column $ramp v(cmp)] 0.9 rise] 2.10005e-6 1e-14
} 1

test crossing-wrong-edge {a rising signal has no falling crossing} -body {
    ::lulwilk::wave::crossing $times [::lulwilk::wave::column $ramp v(ramp)] 0.5 fall
} -returnCodes error -match glob -result {*no fall crossing*}

test crossing-fall {a falling signal crosses on its falling edge} {
    near [::lulwilk::wave::crossing $settleTimes [::lulwilk::wave::column $settleCase v(bias)] 1.25 fall] [expr {50e-9 * log(2)}] 5e-12
} 1

test crossing-after {a crossing before the start time is skipped} -body {
    ::lulwilk::wave::crossing $times [::lulwilk::wave::column $ramp v(ramp)] 0.5 rise 3e-6
} -returnCodes error -match glob -result {*no rise crossing*}

test crossing-bad-edge {an edge other than rise or fall fails} -body {
    ::lulwilk::wave::crossing $times [::lulwilk::wave::column $ramp v(ramp)] 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# Settling
test settle-rising {a 100 ns lag settles to 1 % in 460.5 ns} {
    set final [expr {1 - exp(-10)}]
    set expected [expr {-100e-9 * log(0.01 * $final + exp(-10))}]
    near [::lulwilk::wave::settle $settleTimes [::lulwilk::wave::column $settleCase i(vload)] 0] $expected 0.05e-9
} 1

test settle-falling {a 50 ns decay from above settles to 1 % in 178.9 ns} {
    set final [expr {1 + 0.5 * exp(-20)}]
    set expected [expr {-50e-9 * log((0.01 * $final + 0.5 * exp(-20)) / 0.5)}]
    near [::lulwilk::wave::settle $settleTimes [::lulwilk::wave::column $settleCase v(bias)] 0] $expected 0.05e-9
} 1

test settle-start {the settling time counts from the start given} {
    set whole [::lulwilk::wave::settle $settleTimes [::lulwilk::wave::column $settleCase i(vload)] 0]
    near [::lulwilk::wave::settle $settleTimes [::lulwilk::wave::column $settleCase i(vload)] 100e-9] [expr {$whole - 100e-9}] 1e-15
} 1

test settle-zero {a final value of zero fails} -body {
    ::lulwilk::wave::settle {0 1 2} {1 0.5 0} 0
} -returnCodes error -match glob -result {*zero*}

test settle-flat {a record flat at its final value fails rather than reading settled} -body {
    ::lulwilk::wave::settle {0 1 2 3} {1.0 1.0 1.0 1.0} 0
} -returnCodes error -match glob -result {*never leaves the band*}

test settle-flat-noise {a record that wanders only inside the band fails too} -body {
    ::lulwilk::wave::settle {0 1 2 3} {1.005 0.995 1.004 1.0} 0
} -returnCodes error -match glob -result {*never leaves the band*}

test settle-never {a waveform still moving at its end fails} -body {
    ::lulwilk::wave::settle {0 1 2 3} {1 2 3 4} 0 0.01
} -returnCodes error -match glob -result {*not settled*}

# Slope
test slope-ramp {the ramp rises at 0.125 V/us} {
    near [::lulwilk::wave::slope $times [::lulwilk::wave::column $ramp v(ramp)] 0.3 0.7] 1.25e5 1e-3
} 1

test slope-sign {a falling waveform has a negative slope} {
    expr {[::lulwilk::wave::slope $settleTimes [::lulwilk::wave::column $settleCase v(bias)] 1.2 1.4] < 0}
} 1

test slope-few {a band with under three samples fails} -body {
    ::lulwilk::wave::slope $times [::lulwilk::wave::column $ramp v(ramp)] 0.3 0.3005
} -returnCodes error -match glob -result {*samples lie between*}

# Worst of a set
test worst-min-first {the lowest is picked when it comes first} {
    ::lulwilk::wave::worst {a 0.1 b 0.3} min
} {a 0.1}

test worst-min-last {the lowest is picked when it comes last} {
    ::lulwilk::wave::worst {a 0.3 b 0.1} min
} {b 0.1}

test worst-max-first {the highest is picked when it comes first} {
    ::lulwilk::wave::worst {a 0.3 b 0.1} max
} {a 0.3}

test worst-max-last {the highest is picked when it comes last} {
    ::lulwilk::wave::worst {a 0.1 b 0.3} max
} {b 0.3}

test worst-garbled {a figure that is no number fails} -body {
    ::lulwilk::wave::worst {a 0.1 b nan?} max
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {an empty set fails} -body {
    ::lulwilk::wave::worst {} max
} -returnCodes error -match glob -result {*no figures*}

test read-sweep {a DC sweep reads with its sweep as the scale} {
    ::lulwilk::wave::column [::lulwilk::wave::read [file join $cases sweep.dat] v-sweep] v(out)
} {0.9 1.0}

test read-wrong-scale {a sweep read as time fails} -body {
    ::lulwilk::wave::read [file join $cases sweep.dat]
} -returnCodes error -match glob -result {*must start with time*}
