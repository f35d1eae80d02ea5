# Extracted netlist reduction

namespace eval ::lulwilk::netlist {
    variable areaKeys {ad pd as ps}
}

# A SPICE number with its scale suffix
proc ::lulwilk::netlist::number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\$" $lower -> mantissa] && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {![string is double -strict $lower]} {
        error "'$text' is not a number"
    }
    return [expr {double($lower)}]
}

# Join continuation lines
proc ::lulwilk::netlist::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {![llength $result]} {
                error "the netlist begins with a continuation line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Merge MOS units that share all four nets, model and size into one instance with
# m = mult = N. The kit draws one mismatch value with the sigma of N units for such
# an instance, which is what N separate parallel units give, and a transient runs
# several times faster than with every unit apart. A unit drawn the other way round
# joins the group with its junctions swapped to match.
proc ::lulwilk::netlist::merge {text} {
    variable areaKeys
    set output {}
    set inside 0
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [string index [lindex $fields 0] 0]]

        # Pass comments, blank lines and controls through
        if {![llength $fields] || $first in {* .}} {
            if {[string match -nocase ".subckt*" [lindex $fields 0]]} {
                if {$inside} {
                    error "nested .subckt at '$line'"
                }
                set inside 1
                set groups [dict create]
                set order {}
                set others {}
                lappend output $line
            } elseif {[string match -nocase ".ends*" [lindex $fields 0]]} {
                if {!$inside} {
                    error ".ends without .subckt"
                }
                lappend output {*}[write_groups $groups $order] {*}$others $line
                set inside 0
            } elseif {$inside} {
                lappend others $line
            } else {
                lappend output $line
            }
            continue
        }
        if {!$inside} {
            error "an element outside a subcircuit: '$line'"
        }

        # Keep capacitors, resistors and every other device as they are
        if {$first ne "x" || ![string match "*=*" [lindex $fields 6]]} {
            if {$first ni {c r x}} {
                error "unknown element '$line'"
            }
            lappend others $line
            continue
        }

        # Group a MOS unit
        lassign $fields name drain gate source body model
        set parameters [dict create]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $pair -> key value]} {
                error "garbled parameter '$pair' in '$line'"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key [list w l {*}$areaKeys] {
            if {![dict exists $parameters $key]} {
                error "no $key in '$line'"
            }
        }
        foreach key {w l} {
            number [dict get $parameters $key]
        }
        set areas [lmap key $areaKeys {number [dict get $parameters $key]}]
        set rest [lsort -stride 2 -index 0 [dict remove $parameters {*}$areaKeys]]
        set key [list $drain $gate $source $body $model $rest]
        set swapped [list $source $gate $drain $body $model $rest]
        if {![dict exists $groups $key] && [dict exists $groups $swapped]} {
            set key $swapped
            set areas [list {*}[lrange $areas 2 3] {*}[lrange $areas 0 1]]
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name count 0 sums {0 0 0 0}]
        }
        set group [dict get $groups $key]
        dict incr group count
        dict set group sums [lmap sum [dict get $group sums] area $areas {expr {$sum + $area}}]
        dict set groups $key $group
    }
    if {$inside} {
        error "the last subcircuit has no .ends"
    }
    return [join $output \n]
}

# One instance a group, its junctions those of an average unit
proc ::lulwilk::netlist::write_groups {groups order} {
    variable areaKeys
    set lines {}
    foreach key $order {
        lassign $key drain gate source body model rest
        set group [dict get $groups $key]
        set count [dict get $group count]
        set line "[dict get $group name] $drain $gate $source $body $model"
        foreach name $areaKeys sum [dict get $group sums] {
            append line " $name=[format %.6g [expr {$sum / $count}]]"
        }
        dict for {name value} $rest {
            append line " $name=$value"
        }
        append line " m=$count mult=$count"
        lappend lines $line
    }
    return $lines
}
