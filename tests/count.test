# Count tests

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

test count-pedestal-zero {with no pedestal an edge 10 cycles after release reads 10} {
    ::lulwilk::count::from_crossing [expr {100e-9 + 10 * 4e-9 + 1e-12}] 100e-9 0
} {count 10 ovf 0}
