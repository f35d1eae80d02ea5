# Waveform measurements

namespace eval ::lulwilk::wave {
    namespace export read column crossing settle slope worst
}

# Read ngspice wrdata output written with wr_singlescale and wr_vecnames.
# The first column is the scale: time, or the swept source of a DC sweep.
proc ::lulwilk::wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set names {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$names eq {}} {
            set names $line
            if {[lindex $names 0] ne $scale} {
                error "$path:$number: the header must start with $scale, not '[lindex $names 0]'"
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path:$number: [llength $line] fields where the header has [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two samples"
    }

    # Split into columns
    set wave [dict create names $names]
    set index 0
    foreach name $names {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        dict set wave column $name $values
        incr index
    }

    # Reject a scale running backwards
    set previous -Inf
    foreach time [dict get $wave column $scale] {
        if {$time < $previous} {
            error "$path: $scale runs backwards at $time"
        }
        set previous $time
    }
    return $wave
}

proc ::lulwilk::wave::column {wave name} {
    if {![dict exists $wave column $name]} {
        error "no vector $name among [dict get $wave names]"
    }
    return [dict get $wave column $name]
}

# Time at which values first cross level on the given edge, after a start time
proc ::lulwilk::wave::crossing {times values level edge {after -Inf}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set lastTime {}
    foreach time $times value $values {
        set distance [expr {$sign * ($value - $level)}]
        if {$lastTime ne {} && $time >= $after && $lastDistance < 0 && $distance >= 0} {
            set share [expr {-$lastDistance / ($distance - $lastDistance)}]
            set found [expr {$lastTime + $share * ($time - $lastTime)}]
            if {$found >= $after} {
                return $found
            }
        }
        set lastTime $time
        set lastDistance $distance
    }
    error "no $edge crossing of $level after $after"
}

# Time from start until values stay within a share of their final value.
# The last tenth of the record must already lie inside the band, and a record
# that never leaves the band fails, since a step that never came looks settled.
proc ::lulwilk::wave::settle {times values start {share 0.01}} {
    set final [lindex $values end]
    set band [expr {abs($share * $final)}]
    if {$band == 0} {
        error "the final value is zero, so a relative band has no width"
    }

    # Walk back to the last sample outside the band
    set index [expr {[llength $values] - 1}]
    while {$index >= 0 && abs([lindex $values $index] - $final) <= $band} {
        incr index -1
    }
    if {$index < 0} {
        error "the record never leaves the band around its final value, so it shows no settling"
    }

    # Interpolate where the band edge is crossed
    set outTime [lindex $times $index]
    set inTime [lindex $times $index+1]
    set outError [expr {abs([lindex $values $index] - $final)}]
    set inError [expr {abs([lindex $values $index+1] - $final)}]
    set share [expr {($outError - $band) / ($outError - $inError)}]
    set settled [expr {$outTime + $share * ($inTime - $outTime)}]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$settled > $last - 0.1 * ($last - $first)} {
        error "the waveform is not settled before the last tenth of its record"
    }
    return [expr {max(0.0, $settled - $start)}]
}

# Least-squares slope of values between two levels, in units per second
proc ::lulwilk::wave::slope {times values low high} {
    if {$low >= $high} {
        error "the low level $low must lie below the high level $high"
    }
    set count 0
    set sumTime 0.0
    set sumValue 0.0
    set sumTimeTime 0.0
    set sumTimeValue 0.0
    foreach time $times value $values {
        if {$value < $low || $value > $high} {
            continue
        }
        incr count
        set sumTime [expr {$sumTime + $time}]
        set sumValue [expr {$sumValue + $value}]
        set sumTimeTime [expr {$sumTimeTime + $time * $time}]
        set sumTimeValue [expr {$sumTimeValue + $time * $value}]
    }
    if {$count < 3} {
        error "only $count samples lie between $low and $high"
    }
    set spread [expr {$count * $sumTimeTime - $sumTime * $sumTime}]
    if {$spread == 0} {
        error "the samples between $low and $high share one time"
    }
    return [expr {($count * $sumTimeValue - $sumTime * $sumValue) / $spread}]
}

# Worst of a set of named figures: the lowest for min, the highest for max
proc ::lulwilk::wave::worst {figures sense} {
    if {$sense ni {min max}} {
        error "sense must be min or max, not $sense"
    }
    if {[dict size $figures] == 0} {
        error "no figures to pick from"
    }
    set worstName {}
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        if {$worstName eq {} || ($sense eq "min" && $value < $worstValue) || ($sense eq "max" && $value > $worstValue)} {
            set worstName $name
            set worstValue $value
        }
    }
    return [list $worstName $worstValue]
}
