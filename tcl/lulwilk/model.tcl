# Channel model runs

namespace eval ::lulwilk::model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable codes {0 1 2 4 8 16 32 64}
    variable version 2
}

# Write the parameter file that model/lw_channel_model.sv reads.
# parameters: dict of reset (V), wake (s), step (s), ramps (one list of levels a
# code, codes 0 and each bit alone), signal, replica and delay (lists of {x y}),
# and the comparator's offset (V), whose delay scales with 1/slope.
proc ::lulwilk::model::write {path parameters} {
    variable codes
    variable version
    foreach key {reset wake step ramps signal replica delay offset} {
        if {![dict exists $parameters $key]} {
            error "the model parameters lack $key"
        }
    }
    set ramps [dict get $parameters ramps]
    if {[llength $ramps] != [llength $codes]} {
        error "the model needs [llength $codes] ramps, not [llength $ramps]"
    }
    set points [llength [lindex $ramps 0]]
    foreach ramp $ramps {
        if {[llength $ramp] != $points || $points < 2} {
            error "every ramp needs the same number of points, two or more"
        }
    }

    set lines [list "lw_channel_model $version"]
    foreach key {reset wake step} {
        lappend lines [format "%s %.6e" $key [dict get $parameters $key]]
    }
    lappend lines "ramp [llength $codes] $points"
    foreach code $codes ramp $ramps {
        lappend lines "$code [join [lmap value $ramp {format %.6f $value}] { }]"
    }
    foreach key {signal replica delay} {
        set curve [dict get $parameters $key]
        lappend lines "$key [llength $curve]"
        foreach point $curve {
            lassign $point x y
            lappend lines [format "%.6e %.6e" $x $y]
        }
    }
    lappend lines [format "offset %.6e" [dict get $parameters offset]]
    lappend lines end

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The compiled model bench, which make builds
proc ::lulwilk::model::image {} {
    variable root
    set image [file join $root build model lw_model_bench]
    if {![file readable $image]} {
        error "the compiled model bench $image is missing: run make"
    }
    return $image
}

# Run the model bench on a parameter file. options: trim, pedestal and zero to
# write instead of calibrating, and levels to convert. Returns a dict of the
# registers and a list of conversions {level raw result ovf}.
proc ::lulwilk::model::run {folder name parameters {options {}}} {
    set arguments [list +lw_parameters=$parameters]
    foreach key {trim pedestal zero} {
        if {[dict exists $options $key]} {
            lappend arguments +$key=[dict get $options $key]
        }
    }
    if {[dict exists $options levels]} {
        set list [file join $folder $name.levels]
        set channel [open $list w]
        puts $channel [join [lmap level [dict get $options levels] {format %.7f $level}] \n]
        close $channel
        lappend arguments +levels=$list
    }

    puts "running the model: $name"
    flush stdout
    set log [file join $folder $name.model.log]
    set failed [catch {exec [image] {*}$arguments > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        set reason [lsearch -inline -regexp [split $text \n] {Fatal|Error}]
        error "the model run $name failed: [expr {$reason eq {} ? $message : [string trim $reason]}] (see $log)"
    }
    return [outcome $name $text]
}

# Registers and conversions from a model log; anything missing or unread fails
proc ::lulwilk::model::outcome {name text} {
    set found [dict create conversions {}]
    set count ""
    foreach line [split $text \n] {
        if {[regexp {^(code|pedestal|zero|cal_done|cal_fail) = (\d+)$} $line -> key value]} {
            dict set found $key $value
        } elseif {[regexp {^conversion (\S+) (\d+) (\d+) ([01])$} $line -> level raw result ovf]} {
            dict lappend found conversions [list $level $raw $result $ovf]
        } elseif {[regexp {^conversions = (\d+)$} $line -> count]} {
        } elseif {[regexp {FATAL|ERROR|Error|error} $line]} {
            error "$name: the model run stopped: [string trim $line]"
        }
    }
    foreach key {code pedestal zero cal_done cal_fail} {
        if {![dict exists $found $key]} {
            error "$name: the model run printed no $key"
        }
    }
    if {$count eq "" || $count != [llength [dict get $found conversions]]} {
        error "$name: the model run did not finish its conversions"
    }
    return $found
}
