# Extracted netlist reduction tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

set root [file dirname [file dirname [file normalize [info script]]]]

# Wrap element lines in one subcircuit
proc subckt {args} {
    return [join [list ".subckt cell a b g VSS" {*}$args ".ends cell"] \n]
}

# Instance lines of a merged netlist
proc instances {text} {
    lmap line [split $text \n] {expr {[string match X* $line] ? $line : [continue]}}
}

# Merging
test merge-parallel {two units on the same nets become one instance of two} {
    instances [::lulwilk::netlist::merge [subckt \
        "X0 a g b VSS nfet ad=1 pd=10 as=2 ps=20 w=0.42 l=10" \
        "X1 a g b VSS nfet ad=3 pd=30 as=6 ps=60 w=0.42 l=10"]]
} {{X0 a g b VSS nfet ad=2 pd=20 as=4 ps=40 l=10 w=0.42 m=2 mult=2}}

test merge-reversed {a unit drawn the other way round joins with its junctions swapped} {
    instances [::lulwilk::netlist::merge [subckt \
        "X0 a g b VSS nfet ad=1 pd=10 as=2 ps=20 w=1 l=1" \
        "X1 b g a VSS nfet ad=5 pd=50 as=3 ps=30 w=1 l=1"]]
} {{X0 a g b VSS nfet ad=2 pd=20 as=3.5 ps=35 l=1 w=1 m=2 mult=2}}

test merge-gates-apart {units with different gates stay apart} {
    instances [::lulwilk::netlist::merge [subckt \
        "X0 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=1" \
        "X1 a b b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=1" \
        "X2 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=1"]]
} {{X0 a g b VSS nfet ad=1 pd=1 as=1 ps=1 l=1 w=1 m=2 mult=2} {X1 a b b VSS nfet ad=1 pd=1 as=1 ps=1 l=1 w=1 m=1 mult=1}}

test merge-sizes-apart {units of different width or model stay apart} {
    llength [instances [::lulwilk::netlist::merge [subckt \
        "X0 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=1" \
        "X1 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=2 l=1" \
        "X2 a g b VSS pfet ad=1 pd=1 as=1 ps=1 w=1 l=1"]]]
} 3

test merge-keeps-others {capacitors and other devices pass through unchanged} {
    set text [::lulwilk::netlist::merge [subckt \
        "X0 a b cap_mim l=21.56 w=21.56" \
        "C0 a b 3.8e-15" \
        "X1 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=1"]]
    list [string match "*X0 a b cap_mim l=21.56 w=21.56*" $text] [string match "*C0 a b 3.8e-15*" $text] [llength [instances $text]]
} {1 1 2}

test merge-suffix {junctions written with a scale suffix are read as numbers} {
    instances [::lulwilk::netlist::merge [subckt \
        "X0 VSS VSS VSS VSS nfet ad=0 pd=0 as=95.2 ps=1.11k w=1 l=1" \
        "X1 VSS VSS VSS VSS nfet ad=0 pd=0 as=0 ps=0 w=1 l=1"]]
} {{X0 VSS VSS VSS VSS nfet ad=0 pd=0 as=47.6 ps=555 l=1 w=1 m=2 mult=2}}

test merge-continuation {a continuation line joins the line above} {
    instances [::lulwilk::netlist::merge [subckt \
        "X0 a g b VSS nfet ad=1 pd=1" "+ as=1 ps=1 w=1 l=1"]]
} {{X0 a g b VSS nfet ad=1 pd=1 as=1 ps=1 l=1 w=1 m=1 mult=1}}

# Faulty input
test merge-garbled {a garbled parameter fails} -body {
    ::lulwilk::netlist::merge [subckt "X0 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=one"]
} -returnCodes error -match glob -result "*not a number*"

test merge-no-junction {a unit without its junction areas fails} -body {
    ::lulwilk::netlist::merge [subckt "X0 a g b VSS nfet pd=1 as=1 ps=1 w=1 l=1"]
} -returnCodes error -match glob -result "no ad in*"

test merge-unknown {an unknown element fails} -body {
    ::lulwilk::netlist::merge [subckt "Q0 a g b npn"]
} -returnCodes error -match glob -result "unknown element*"

test merge-no-ends {a subcircuit without .ends fails} -body {
    ::lulwilk::netlist::merge ".subckt cell a b\nX0 a g b VSS nfet ad=1 pd=1 as=1 ps=1 w=1 l=1"
} -returnCodes error -match glob -result "*no .ends*"

test merge-missing-file {the script fails on a missing extraction} -body {
    exec tclsh [file join $root layout merge_units.tcl] [file join $root tests cases no_such.spice] [file join [temporaryDirectory] merged.spice]
} -returnCodes error -match glob -result "*no_such.spice*"
