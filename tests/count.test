# Count and trim search tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

# Counting
test count-edge {an edge 2.00005 us after release reads 477} {
    ::lulwilk::count::from_crossing 2.10005e-6 100e-9
} {count 477 ovf 0}

test count-cycle {an edge 1 ps into cycle 5 of counting reads 5} {
    ::lulwilk::count::from_crossing [expr {100e-9 + 28 * 4e-9 + 1e-12}] 100e-9
} {count 5 ovf 0}

test count-cycle-end {an edge 1 ps before cycle 6 still reads 5} {
    ::lulwilk::count::from_crossing [expr {100e-9 + 29 * 4e-9 - 1e-12}] 100e-9
} {count 5 ovf 0}

test count-early {an edge in the pedestal reads 0 without overflow} {
    ::lulwilk::count::from_crossing [expr {100e-9 + 10 * 4e-9}] 100e-9
} {count 0 ovf 0}

test count-before-release {an edge before release reads 0 without overflow} {
    ::lulwilk::count::from_crossing 50e-9 100e-9
} {count 0 ovf 0}

test count-late {an edge after the window overflows} {
    ::lulwilk::count::from_crossing [expr {100e-9 + (23 + 1024) * 4e-9 + 1e-12}] 100e-9
} {count 1023 ovf 1}

test count-last {an edge in the last cycle reads 1023} {
    ::lulwilk::count::from_crossing [expr {100e-9 + (23 + 1023) * 4e-9 + 1e-12}] 100e-9
} {count 1023 ovf 0}

test count-none {no edge overflows} {
    ::lulwilk::count::from_crossing none 100e-9
} {count 1023 ovf 1}

test count-garbled {a time that is no number fails} -body {
    ::lulwilk::count::from_crossing 2.1e-6x 100e-9
} -returnCodes error -match glob -result {*not a time*}

test gain-high {909 counts between zero and reference is 1 % high} {
    format %.6f [::lulwilk::count::gain_error 20 929]
} 1.000000

test gain-low {891 counts between zero and reference is 1 % low} {
    format %.6f [::lulwilk::count::gain_error 20 911]
} -1.000000

# A channel whose counts follow the trim code: ideal is the code that gives 900
proc channel {ideal code} {
    set relative [expr {(0.7 + 0.6 * $code / 127.0) / (0.7 + 0.6 * $ideal / 127.0)}]
    set zero [expr {int(floor(40.0 / $relative)) - 20}]
    set ref [expr {$zero + int(floor(900.0 / $relative))}]
    set zeroOvf 0
    set refOvf [expr {$ref > 1023}]
    if {$zero < 0} {
        set zero 0
    }
    if {$refOvf} {
        set ref 1023
    }
    lappend ::conversions $code
    return [dict create zero $zero zero_ovf $zeroOvf ref $ref ref_ovf $refOvf]
}

proc nearest {ideal} {
    set best {}
    for {set code 0} {$code < 128} {incr code} {
        set pair [channel $ideal $code]
        set miss [expr {[dict get $pair ref_ovf] ? Inf : abs([dict get $pair ref] - [dict get $pair zero] - 900)}]
        if {$best eq {} || $miss < $bestMiss} {
            set best $code
            set bestMiss $miss
        }
    }
    return $best
}

foreach {label ideal} {below 37.2 above 37.8 high 100.5 low 5.3 odd 63.5} {
    test search-nearest-$label "the search keeps the nearest code when the ideal is $ideal" {
        set ::conversions {}
        set found [::lulwilk::count::search [list channel $ideal]]
        list [dict get $found code] [dict get $found cal_fail]
    } [list [nearest $ideal] 0]
}

test search-nearer-order {the kept code moves with the ideal across a code} {
    set first [dict get [::lulwilk::count::search [list channel 37.2]] code]
    set second [dict get [::lulwilk::count::search [list channel 37.8]] code]
    list $first $second
} {37 38}

test search-pairs {the search converts at most nine pairs} {
    set ::conversions {}
    ::lulwilk::count::search [list channel 37.2]
    expr {[llength $::conversions] <= 9}
} 1

test search-zero {ZERO is the zero conversion of the kept code} {
    set found [::lulwilk::count::search [list channel 100.5]]
    expr {[dict get $found zero] == [dict get [channel 100.5 [dict get $found code]] zero]}
} 1

test search-overflow {overflowing codes read as too slow} {
    set found [::lulwilk::count::search [list channel 120.2]]
    list [dict get $found code] [dict get [channel 120.2 0] ref_ovf]
} [list [nearest 120.2] 1]

test search-top {an ideal beyond the trim keeps 127 and fails} {
    set found [::lulwilk::count::search [list channel 140]]
    list [dict get $found code] [dict get $found cal_fail]
} {127 1}

test search-bottom {an ideal below the trim keeps 0 and fails} {
    set found [::lulwilk::count::search [list channel -12]]
    list [dict get $found code] [dict get $found cal_fail]
} {0 1}

# Pairs in which one conversion alone overflows
test too-slow-zero-overflow {a pair whose zero alone overflows reads too slow} {
    ::lulwilk::count::too_slow {zero 1023 zero_ovf 1 ref 600 ref_ovf 0}
} 1

test too-slow-ref-overflow {a pair whose reference alone overflows reads too slow} {
    ::lulwilk::count::too_slow {zero 20 zero_ovf 0 ref 1023 ref_ovf 1}
} 1

test too-slow-above {901 counts between zero and reference read too slow} {
    ::lulwilk::count::too_slow {zero 20 zero_ovf 0 ref 921 ref_ovf 0}
} 1

test too-slow-target {exactly 900 counts do not read too slow} {
    ::lulwilk::count::too_slow {zero 20 zero_ovf 0 ref 920 ref_ovf 0}
} 0

test miss-zero-overflow {a pair whose zero alone overflows is farthest from the target} {
    ::lulwilk::count::miss {zero 1023 zero_ovf 1 ref 600 ref_ovf 0}
} Inf

test miss-ref-overflow {a pair whose reference alone overflows is farthest from the target} {
    ::lulwilk::count::miss {zero 20 zero_ovf 0 ref 1023 ref_ovf 1}
} Inf

test miss-signs {pairs 3 counts short and 3 counts over miss by 3} {
    list [::lulwilk::count::miss {zero 20 zero_ovf 0 ref 917 ref_ovf 0}] \
        [::lulwilk::count::miss {zero 20 zero_ovf 0 ref 923 ref_ovf 0}]
} {3 3}

# A channel whose zero conversion overflows below code 80, where its
# reference alone would read far too fast
proc zero_overflows {ideal code} {
    if {$code < 80} {
        return {zero 1023 zero_ovf 1 ref 300 ref_ovf 0}
    }
    return [channel $ideal $code]
}

test search-zero-overflow {codes whose zero alone overflows read too slow in the search} {
    set found [::lulwilk::count::search [list zero_overflows 100.5]]
    list [dict get $found code] [dict get $found cal_fail]
} [list [nearest 100.5] 0]

test search-zero-overflow-kept {a neighbour without overflow is kept over one whose zero overflows} {
    set found [::lulwilk::count::search [list zero_overflows 79.6]]
    list [dict get $found code] [dict get $found zero]
} [list 80 [dict get [channel 79.6 80] zero]]
