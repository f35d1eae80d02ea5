# Counts

namespace eval ::lulwilk::count {
    variable period 4e-9
    variable pedestal 23
    variable window 1024
    variable target 900
    variable codes 128
}

# Count that the Gray counter latches for a comparator edge at crossTime
proc ::lulwilk::count::from_crossing {crossTime releaseTime {pedestal ""}} {
    variable period
    variable window
    if {$pedestal eq ""} {
        set pedestal $::lulwilk::count::pedestal
    }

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
