# Curves and records

namespace eval ::lulwilk::curve {}

# Linear interpolation of a curve given as a list of {x y} pairs, x rising
proc ::lulwilk::curve::interpolate {curve x} {
    if {[llength $curve] < 2} {
        error "a curve needs two points or more"
    }
    set last {}
    foreach point $curve {
        lassign $point pointX pointY
        if {$last ne {}} {
            lassign $last lastX lastY
            if {$pointX <= $lastX} {
                error "the curve's x does not rise at $pointX"
            }
            if {$x <= $pointX} {
                if {$x < $lastX} {
                    error "$x lies below the curve, which starts at $lastX"
                }
                return [expr {$lastY + ($pointY - $lastY) * ($x - $lastX) / ($pointX - $lastX)}]
            }
        }
        set last $point
    }
    error "$x lies above the curve, which ends at [lindex $last 0]"
}

# The x at which a rising curve reaches y
proc ::lulwilk::curve::invert {curve y} {
    set swapped {}
    foreach point $curve {
        lappend swapped [list [lindex $point 1] [lindex $point 0]]
    }
    return [interpolate $swapped $y]
}

# Samples of a waveform on a uniform grid from start, step apart
proc ::lulwilk::curve::resample {times values start step count} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$start + $n * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $time} {
            incr index
        }
        set time0 [lindex $times $index]
        set time1 [lindex $times $index+1]
        if {$time < $time0 || $time > $time1} {
            error "time $time lies outside the waveform"
        }
        set share [expr {$time1 > $time0 ? ($time - $time0) / ($time1 - $time0) : 0.0}]
        lappend result [expr {[lindex $values $index] + $share * ([lindex $values $index+1] - [lindex $values $index])}]
    }
    return $result
}
