# Integral nonlinearity from a level sweep

namespace eval ::lulwilk::inl {
    variable first 1
    variable last 979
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

# Transition level of each code from first to last, each placed by bisection to
# resolution. convert takes a list of levels and returns their codes in order, an
# overflow as a code above last. sweep is a list of converted levels {level code},
# close enough that each code's transition lies between two of them.
proc ::lulwilk::inl::bisect {convert sweep resolution} {
    variable first
    variable last
    if {!($resolution > 0)} {
        error "the resolution '$resolution' is not above 0"
    }
    foreach point $sweep {
        lassign $point level code
        if {[llength $point] != 2 || ![string is double -strict $level] || ![string is integer -strict $code]} {
            error "'$point' is not a level and a code"
        }
    }
    set sorted [lsort -real -index 0 $sweep]
    set codes [lmap point $sorted {lindex $point 1}]
    set sweep [lmap point $sorted {lindex $point 0}]

    # Bracket each code between the last level below it and the next
    set low [dict create]
    set high [dict create]
    for {set index [expr {[llength $sweep] - 1}]} {$index > 0} {incr index -1} {
        set upperCode [lindex $codes $index]
        set lowerCode [lindex $codes $index-1]
        for {set code [expr {$lowerCode + 1}]} {$code <= $upperCode} {incr code} {
            if {$code >= $first && $code <= $last && ![dict exists $low $code]} {
                dict set low $code [lindex $sweep $index-1]
                dict set high $code [lindex $sweep $index]
            }
        }
    }
    for {set code $first} {$code <= $last} {incr code} {
        if {![dict exists $low $code]} {
            error "the sweep from [lindex $sweep 0] to [lindex $sweep end] gives code $code no transition"
        }
    }

    # Halve every bracket at once, one conversion a code a round
    set round 0
    while {1} {
        set wide {}
        dict for {code level} $low {
            if {[dict get $high $code] - $level > $resolution} {
                lappend wide $code
            }
        }
        if {[llength $wide] == 0} {
            break
        }
        incr round
        set middles [lmap code $wide {expr {0.5 * ([dict get $low $code] + [dict get $high $code])}}]
        foreach code $wide middle $middles found [codes $convert $middles] {
            dict set [expr {$found >= $code ? "high" : "low"}] $code $middle
        }
    }
    puts "bisection: $round rounds to [expr {$resolution * 1e6}] uV"
    set levels {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend levels [expr {0.5 * ([dict get $low $code] + [dict get $high $code])}]
    }
    return $levels
}

# Codes of a list of levels from a converter, checked for count and form
proc ::lulwilk::inl::codes {convert levels} {
    set codes [{*}$convert $levels]
    if {[llength $codes] != [llength $levels]} {
        error "the converter gave [llength $codes] codes for [llength $levels] levels"
    }
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "the converter gave '$code', which is not a code"
        }
    }
    return $codes
}

# Largest INL in LSB and the code where it lies, from transition levels
proc ::lulwilk::inl::worst_of {levels} {
    variable first
    set worst 0.0
    set at $first
    set code $first
    foreach deviation [endpoint $levels] {
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set at $code
        }
        incr code
    }
    return [list [expr {abs($worst)}] $at $worst]
}
