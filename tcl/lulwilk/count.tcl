# Counts and the trim search

namespace eval ::lulwilk::count {
    variable period 4e-9
    variable pedestal 23
    variable window 1024
    variable target 900
    variable codes 128
}

# Count that the Gray counter latches for a comparator edge at crossTime
proc ::lulwilk::count::from_crossing {crossTime releaseTime} {
    variable period
    variable pedestal
    variable window

    if {$crossTime eq "none"} {
        return [dict create count [expr {$window - 1}] ovf 1]
    }
    foreach value [list $crossTime $releaseTime] {
        if {![string is double -strict $value]} {
            error "'$value' is not a time"
        }
    }

    # Cycles since counting started; an edge before that reads zero without overflow
    set cycles [expr {int(floor(($crossTime - $releaseTime) / $period + 1e-9)) - $pedestal}]
    if {$cycles < 0} {
        return [dict create count 0 ovf 0]
    }
    if {$cycles >= $window} {
        return [dict create count [expr {$window - 1}] ovf 1]
    }
    return [dict create count $cycles ovf 0]
}

# Reference minus zero count against its target, in percent
proc ::lulwilk::count::gain_error {zero reference} {
    variable target
    return [expr {100.0 * (($reference - $zero) - $target) / $target}]
}

# Whether a pair of conversions reads slower than the target
proc ::lulwilk::count::too_slow {pair} {
    variable target
    if {[dict get $pair ref_ovf] || [dict get $pair zero_ovf]} {
        return 1
    }
    return [expr {[dict get $pair ref] - [dict get $pair zero] > $target}]
}

# Distance of a pair from the target; an overflow is farthest
proc ::lulwilk::count::miss {pair} {
    variable target
    if {[dict get $pair ref_ovf] || [dict get $pair zero_ovf]} {
        return Inf
    }
    return [expr {abs([dict get $pair ref] - [dict get $pair zero] - $target)}]
}

# Binary search of the trim code on pairs of conversions.
# convert is a command prefix called with a code; it returns a dict of
# zero, zero_ovf, ref and ref_ovf, the counts of both levels at that code.
proc ::lulwilk::count::search {convert} {
    variable codes
    set tried [dict create]
    set code 0

    # Each step keeps its bit when the pair reads too slow
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code | $bit}]
        set pair [{*}$convert $trial]
        dict set tried $trial $pair
        if {[too_slow $pair]} {
            set code $trial
        }
    }

    # One more pair at the neighbour that was not tried; keep the nearer
    set kept $code
    foreach neighbour [list $code [expr {$code + 1}]] {
        if {$neighbour >= $codes || [dict exists $tried $neighbour]} {
            continue
        }
        dict set tried $neighbour [{*}$convert $neighbour]
    }
    foreach neighbour [list $code [expr {$code + 1}]] {
        if {[dict exists $tried $neighbour] && [miss [dict get $tried $neighbour]] < [miss [dict get $tried $kept]]} {
            set kept $neighbour
        }
    }

    set pair [dict get $tried $kept]
    return [dict create code $kept zero [dict get $pair zero] ref [dict get $pair ref] \
        cal_fail [expr {$kept == 0 || $kept == $codes - 1}] tried [dict keys $tried]]
}
