# Running ngspice from command benches

namespace eval ::lulwilk::spice {
    variable allowed {}
}

# The header and cell netlist that signoff hands a command bench
proc ::lulwilk::spice::inputs {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through signoff"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            error "$name names $::env($name), which is missing"
        }
    }
    return [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_DIR)]
}

# Lines of an ngspice log that void its results
proc ::lulwilk::spice::faults {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|Too (few|many) parameters|failed!|Transient op finished|doAnalyses: .*|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Write a deck, run it in folder, and return its log; any fault is an error
# allowed: a pattern of fault lines that the caller counts itself, as
# ::lulwilk::spice::allowed then gives them
proc ::lulwilk::spice::run {folder name deck {allowed ""}} {
    set path [file join $folder $name.sp]

    # Hold ngspice to one thread, as every run on a shared machine must
    set deck [regsub -line {^\.control$} $deck ".control\nset num_threads=1"]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    puts "running $name"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$failed} {
        if {![file exists $log]} {
            error "ngspice did not run $path: $message"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set faults [faults $text]
    set ::lulwilk::spice::allowed {}
    if {$allowed ne ""} {
        set ::lulwilk::spice::allowed [lsearch -all -inline -regexp $faults $allowed]
        set faults [lsearch -all -inline -not -regexp $faults $allowed]
    }
    if {[llength $faults] > 0} {
        error "ngspice run $name failed: [join [lrange $faults 0 2] {; }] (see $log)"
    }
    if {![string match "*Doing analysis at TEMP*" $text]} {
        error "ngspice run $name ran no analysis (see $log)"
    }
    return $text
}

# Values printed as 'name = number' in a log, for the names asked for.
# ngspice's meas and an echo of the same name both print it, so a name may come
# twice. Two different values under one name are an error, never the last one.
proc ::lulwilk::spice::values {text names} {
    set names [string tolower $names]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {![regexp $number $value]} {
            error "$name reads '$value', which is not a number"
        }

        # Take a repeat only as the same value printed to fewer digits
        if {[dict exists $found $name]} {
            set earlier [dict get $found $name]
            if {abs($value - $earlier) > 1e-6 * max(abs($value), abs($earlier))} {
                error "$name is printed twice with different values, $earlier and $value"
            }
            continue
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "the log prints no $name"
        }
    }
    return $found
}
