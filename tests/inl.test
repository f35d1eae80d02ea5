# INL tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

# Sweep of a converter in tenths of an LSB: code = floor(x + bend(x)), x in LSB
proc sweep {bend} {
    set conversions {}
    for {set index -20} {$index <= 9850} {incr index} {
        set x [expr {$index / 10.0 + 0.05}]
        set code [expr {max(0, int(floor($x + [apply $bend $x])))}]
        lappend conversions [list [expr {0.25 + $x * 0.5e-3}] $code]
    }
    return $conversions
}

# A bump of height at code centre, 100 codes wide
proc bump {height centre} {
    return [list x [format {expr {%g * exp(-pow(($x - %g) / 50.0, 2))}} $height $centre]]
}
proc two {first second} {
    return [list x "expr {\[apply [list $first] \$x\] + \[apply [list $second] \$x\]}"]
}

# Signed worst INL to 0.1 LSB, and whether it lies within 20 codes of centre
proc report {conversions centre} {
    lassign [::lulwilk::inl::worst $conversions] inl code signed
    list [format %.1f $signed] [expr {abs($code - $centre) <= 20}]
}

test inl-ideal {an ideal staircase has no INL} {
    format %.3f [lindex [::lulwilk::inl::worst [sweep {x {expr 0}}]] 0]
} 0.000

test inl-gain {a 2 % gain error leaves no INL against the endpoint line} {
    expr {[lindex [::lulwilk::inl::worst [sweep {x {expr {0.02 * $x}}}]] 0] < 0.12}
} 1

test inl-bump {a bump of 1.0 LSB at code 200 reads -1.0 at code 200} {
    report [sweep [bump 1.0 200]] 200
} {-1.0 1}

test inl-dip {a dip of 1.0 LSB at code 600 reads +1.0 at code 600} {
    report [sweep [bump -1.0 600]] 600
} {1.0 1}

test inl-worst-second {of 1.0 at code 200 and 1.5 at code 700 the second is worst} {
    report [sweep [two [bump 1.0 200] [bump -1.5 700]]] 700
} {1.5 1}

test inl-worst-first {of 1.5 at code 200 and 1.0 at code 700 the first is worst} {
    report [sweep [two [bump 1.5 200] [bump -1.0 700]]] 200
} {-1.5 1}

test inl-transition-level {code 1 of an ideal converter starts at 1 LSB above zero} {
    format %.5f [lindex [::lulwilk::inl::transitions [sweep {x {expr 0}}]] 0]
} 0.25050

test inl-order {a sweep in falling order gives the same transitions} {
    expr {[::lulwilk::inl::transitions [lreverse [sweep {x {expr 0}}]]] eq [::lulwilk::inl::transitions [sweep {x {expr 0}}]]}
} 1

test inl-short {a sweep that stops below code 979 fails} -body {
    ::lulwilk::inl::worst [lrange [sweep {x {expr 0}}] 0 5000]
} -returnCodes error -match glob -result {*below code 979*}

test inl-start {a sweep that starts above code 0 fails} -body {
    ::lulwilk::inl::worst [lrange [sweep {x {expr 0}}] 100 end]
} -returnCodes error -match glob -result {*not below code 1*}

test inl-garbled {a conversion that is no level and code fails} -body {
    ::lulwilk::inl::worst [linsert [sweep {x {expr 0}}] 10 {0.2505 x12}]
} -returnCodes error -match glob -result {*not a level and a code*}

test inl-empty {an empty sweep fails} -body {
    ::lulwilk::inl::worst {}
} -returnCodes error -match glob -result {*fewer than two*}


