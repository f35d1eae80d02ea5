# INL tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

# Synthetic converter: code = floor(x + bend(x)), x in LSB above 0.25 V, 0.5 mV an LSB
set conversionCount 0
proc converter {bend levels} {
    incr ::conversionCount [llength $levels]
    lmap level $levels {
        set x [expr {($level - 0.25) / 0.5e-3}]
        expr {max(0, int(floor($x + [apply $bend $x])))}
    }
}

# Levels in whole LSB from 2 LSB below zero to 990 LSB above, converted by bend
proc sweep {bend} {
    set levels {}
    for {set index -2} {$index <= 990} {incr index} {
        lappend levels [expr {0.25 + ($index + 0.5) * 0.5e-3}]
    }
    lmap level $levels code [converter $bend $levels] {list $level $code}
}

# A bump of height at code centre, 100 codes wide
proc bump {height centre} {
    return [list x [format {expr {%g * exp(-pow(($x - %g) / 50.0, 2))}} $height $centre]]
}
proc two {first second} {
    return [list x "expr {\[apply [list $first] \$x\] + \[apply [list $second] \$x\]}"]
}

# Whether the signed worst INL lies within 0.02 LSB of expected and within 20
# codes of centre
proc report {bend expected centre} {
    lassign [::lulwilk::inl::worst_of [::lulwilk::inl::bisect [list converter $bend] [sweep $bend] 5e-6]] inl code signed
    list [expr {abs($signed - $expected) <= 0.02}] [expr {abs($code - $centre) <= 20}]
}

test inl-ideal {an exactly linear converter reads below 0.02 LSB} {
    expr {[lindex [::lulwilk::inl::worst_of [::lulwilk::inl::bisect [list converter {x {expr 0}}] [sweep {x {expr 0}}] 5e-6]] 0] < 0.02}
} 1

test inl-gain {a 2 % gain error leaves no INL against the endpoint line} {
    expr {[lindex [::lulwilk::inl::worst_of [::lulwilk::inl::bisect [list converter {x {expr {0.02 * $x}}}] [sweep {x {expr {0.02 * $x}}}] 5e-6]] 0] < 0.02}
} 1

test inl-bump {a bump of 1.0 LSB at code 200 reads -1.0 at code 200} {
    report [bump 1.0 200] -1.0 200
} {1 1}

test inl-dip {a dip of 0.5 LSB at code 600 reads +0.5 at code 600} {
    report [bump -0.5 600] 0.5 600
} {1 1}

test inl-worst-second {of 1.0 at code 200 and 1.5 at code 700 the second is worst} {
    report [two [bump 1.0 200] [bump -1.5 700]] 1.5 700
} {1 1}

test inl-worst-first {of 1.5 at code 200 and 1.0 at code 700 the first is worst} {
    report [two [bump 1.5 200] [bump -1.0 700]] -1.5 200
} {1 1}

test inl-transition-level {code 1 of an ideal converter starts 1 LSB above zero, to 5 uV} {
    set level [lindex [::lulwilk::inl::bisect [list converter {x {expr 0}}] [sweep {x {expr 0}}] 5e-6] 0]
    expr {abs($level - 0.2505) <= 5e-6}
} 1

test inl-rounds {bisection from 0.5 mV to 5 uV takes 7 rounds of 979 conversions} {
    set ideal [sweep {x {expr 0}}]
    set ::conversionCount 0
    ::lulwilk::inl::bisect [list converter {x {expr 0}}] $ideal 5e-6
    set ::conversionCount
} [expr {7 * 979}]

test inl-order {a sweep in falling order gives the same transitions} {
    set ideal [sweep {x {expr 0}}]
    expr {[::lulwilk::inl::bisect [list converter {x {expr 0}}] [lreverse $ideal] 5e-6] eq \
        [::lulwilk::inl::bisect [list converter {x {expr 0}}] $ideal 5e-6]}
} 1

test inl-short {a sweep that stops below code 979 fails} -body {
    ::lulwilk::inl::bisect [list converter {x {expr 0}}] [lrange [sweep {x {expr 0}}] 0 500] 5e-6
} -returnCodes error -match glob -result {*code * no transition*}

test inl-start {a sweep that starts above code 0 fails} -body {
    ::lulwilk::inl::bisect [list converter {x {expr 0}}] [lrange [sweep {x {expr 0}}] 10 end] 5e-6
} -returnCodes error -match glob -result {*code 1 no transition*}

test inl-garbled {a converter that gives no code fails} -body {
    ::lulwilk::inl::bisect [list apply {{levels} {lmap level $levels {expr {"x"}}}}] [sweep {x {expr 0}}] 5e-6
} -returnCodes error -match glob -result {*not a code*}

test inl-missing {a converter that gives fewer codes than levels fails} -body {
    ::lulwilk::inl::bisect [list apply {{levels} {lrange [converter {x {expr 0}} $levels] 1 end}}] [sweep {x {expr 0}}] 5e-6
} -returnCodes error -match glob -result {*codes for*}

test inl-resolution {a resolution of 0 fails} -body {
    ::lulwilk::inl::bisect [list converter {x {expr 0}}] [sweep {x {expr 0}}] 0
} -returnCodes error -match glob -result {*not above 0*}

test inl-sweep-garbled {a sweep point that is no level and code fails} -body {
    ::lulwilk::inl::bisect [list converter {x {expr 0}}] [linsert [sweep {x {expr 0}}] 10 {0.2505 x12}] 5e-6
} -returnCodes error -match glob -result {*not a level and a code*}

test inl-endpoint-few {the endpoint line needs three transitions} -body {
    ::lulwilk::inl::endpoint {0.1 0.2}
} -returnCodes error -match glob -result {*three transitions*}

test inl-endpoint-falling {transitions that fall fail} -body {
    ::lulwilk::inl::endpoint {0.3 0.2 0.1}
} -returnCodes error -match glob -result {*do not rise*}

