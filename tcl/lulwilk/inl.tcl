# Integral nonlinearity from a level sweep

namespace eval ::lulwilk::inl {
    variable first 1
    variable last 979
}

# Transition level of each code from first to last: the midpoint between the
# highest level that reads below the code and the next level of the sweep.
# conversions: list of {level code}, in any order.
proc ::lulwilk::inl::transitions {conversions} {
    variable first
    variable last
    if {[llength $conversions] < 2} {
        error "the sweep holds fewer than two conversions"
    }
    foreach point $conversions {
        lassign $point level code
        if {![string is double -strict $level] || ![string is integer -strict $code]} {
            error "'$point' is not a level and a code"
        }
    }
    set sorted [lsort -real -index 0 $conversions]
    if {[lindex $sorted 0 1] >= $first} {
        error "the sweep starts at code [lindex $sorted 0 1], not below code $first"
    }
    if {[lindex $sorted end 1] < $last} {
        error "the sweep ends at code [lindex $sorted end 1], below code $last"
    }

    # Walk down from the top so that each code takes the last level below it
    set found [dict create]
    for {set index [expr {[llength $sorted] - 1}]} {$index > 0} {incr index -1} {
        lassign [lindex $sorted $index] upperLevel upperCode
        lassign [lindex $sorted $index-1] lowerLevel lowerCode
        for {set code [expr {$lowerCode + 1}]} {$code <= $upperCode} {incr code} {
            if {$code >= $first && $code <= $last && ![dict exists $found $code]} {
                dict set found $code [expr {0.5 * ($lowerLevel + $upperLevel)}]
            }
        }
    }
    set levels {}
    for {set code $first} {$code <= $last} {incr code} {
        if {![dict exists $found $code]} {
            error "code $code has no transition"
        }
        lappend levels [dict get $found $code]
    }
    return $levels
}

# INL of each code in LSB against the endpoint line through the first and last
# transition levels
proc ::lulwilk::inl::endpoint {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "the endpoint line needs three transitions or more"
    }
    set low [lindex $levels 0]
    set width [expr {([lindex $levels end] - $low) / ($count - 1)}]
    if {!($width > 0)} {
        error "the transitions do not rise from first to last"
    }
    set index 0
    return [lmap level $levels {
        set deviation [expr {($level - $low) / $width - $index}]
        incr index
        set deviation
    }]
}

# Largest INL in LSB and the code where it lies
proc ::lulwilk::inl::worst {conversions} {
    variable first
    set deviations [endpoint [transitions $conversions]]
    set worst 0.0
    set at $first
    set code $first
    foreach deviation $deviations {
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set at $code
        }
        incr code
    }
    return [list [expr {abs($worst)}] $at $worst]
}
