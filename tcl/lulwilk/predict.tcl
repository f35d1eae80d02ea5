# Predicted counts from block characterisation

namespace eval ::lulwilk::predict {
    variable bits 7
}

# Linear interpolation of a curve given as a list of {x y} pairs, x rising
proc ::lulwilk::predict::interpolate {curve x} {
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
proc ::lulwilk::predict::invert {curve y} {
    set swapped {}
    foreach point $curve {
        lappend swapped [list [lindex $point 1] [lindex $point 0]]
    }
    return [interpolate $swapped $y]
}

# Samples of a waveform on a uniform grid from start, step apart
proc ::lulwilk::predict::resample {times values start step count} {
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

# Build a model from ramps at code 0 and each bit alone.
# ramps: dict of code -> {times values}; release: the ramp's release time;
# fsig, framp: follower curves {in out}; delay: comparator delay {common mode, seconds}
proc ::lulwilk::predict::model {ramps release fsig framp delay {step 0.5e-9}} {
    variable bits
    set codes [list 0 {*}[lmap bit [lrange {0 1 2 3 4 5 6} 0 $bits-1] {expr {1 << $bit}}]]
    foreach code $codes {
        if {![dict exists $ramps $code]} {
            error "the ramp at code $code is missing"
        }
    }

    # Resample every ramp up to the end of the shortest
    set end [tcl::mathfunc::min {*}[lmap code $codes {lindex [dict get $ramps $code] 0 end}]]
    set count [expr {int(floor(($end - $release) / $step)) + 1}]
    if {$count < 2} {
        error "the ramps end before their release"
    }
    set samples {}
    foreach code $codes {
        lassign [dict get $ramps $code] times values
        dict set samples $code [resample $times $values $release $step $count]
    }

    # Superposition terms
    set base [dict get $samples 0]
    set terms {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend terms [lmap alone [dict get $samples [expr {1 << $bit}]] zero $base {expr {$alone - $zero}}]
    }
    return [dict create release $release step $step base $base terms $terms fsig $fsig framp $framp delay $delay]
}

# Ramp of one code by superposition
proc ::lulwilk::predict::ramp {model code} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "trim code $code is out of range"
    }
    set ramp [dict get $model base]
    set bit 0
    foreach term [dict get $model terms] {
        if {$code & (1 << $bit)} {
            set ramp [lmap value $ramp add $term {expr {$value + $add}}]
        }
        incr bit
    }
    return $ramp
}

# Comparator edge time for a held level at a given code, or none.
# A ramp that starts at or above the trip point gives an edge at release,
# which counts as 0 without overflow, as in the controller.
proc ::lulwilk::predict::edge_time {model code level} {
    set follower [interpolate [dict get $model fsig] $level]
    set ramp [ramp $model $code]
    set trip [invert [dict get $model framp] $follower]
    set step [dict get $model step]
    if {[lindex $ramp 0] >= $trip} {
        return [dict get $model release]
    }
    set previous {}
    set index 0
    foreach value $ramp {
        if {$previous ne {} && $previous < $trip && $value >= $trip} {
            set time [expr {($index - 1 + ($trip - $previous) / ($value - $previous)) * $step}]
            set delay [interpolate_clamped [dict get $model delay] $follower]
            return [expr {[dict get $model release] + $time + $delay}]
        }
        set previous $value
        incr index
    }
    return none
}

proc ::lulwilk::predict::interpolate_clamped {curve x} {
    if {[llength $curve] == 1} {
        return [lindex $curve 0 1]
    }
    set low [lindex $curve 0 0]
    set high [lindex $curve end 0]
    return [interpolate $curve [expr {min(max($x, $low), $high)}]]
}

# Predicted pair of conversions at a code, in the form that the search takes
proc ::lulwilk::predict::pair {model zeroLevel refLevel code} {
    set release [dict get $model release]
    set zero [::lulwilk::count::from_crossing [edge_time $model $code $zeroLevel] $release]
    set ref [::lulwilk::count::from_crossing [edge_time $model $code $refLevel] $release]
    return [dict create zero [dict get $zero count] zero_ovf [dict get $zero ovf] \
        ref [dict get $ref count] ref_ovf [dict get $ref ovf]]
}

# Predicted count of one held level at a code
proc ::lulwilk::predict::count {model code level} {
    return [::lulwilk::count::from_crossing [edge_time $model $code $level] [dict get $model release]]
}
