#!/usr/bin/env tclsh
# Synthetic channels for the logic bench

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] tcl]
package require lulwilk

set folder [file join $here model]
set generator tests/cases/make_model_cases.tcl

# Linear channel
# The slope at a code is 0.125 V/us * (0.7 + 0.6 code / 127) / (0.7 + 0.6 ideal / 127), so
# zero (0.25 V) and reference (0.70 V) are 900 counts apart at the ideal code. The ramp starts
# at the 0.23 V reset level, both followers sit 0.6 V above their inputs, and the signal path
# adds its offset. The comparator delay is the same at every common mode.
set reset 0.23
set wake 0.8e-6
set follower 0.6

# The ramps stop at 4.3 us, past the 4.096 us window and before the next release of a
# calibration (4.376 us), so a level beyond the window has no edge at all. The channel slow_long
# keeps a 6 us ramp, so that an edge planned after an overflowed conversion must be cancelled
# by the next plan.
set ramp_end 4.3e-6

proc slope {code ideal} {
    expr {0.125e6 * (0.7 + 0.6 * $code / 127.0) / (0.7 + 0.6 * $ideal / 127.0)}
}

proc channel {ideal offset delay step} {
    global reset wake follower
    set ramps [lmap code {0 1 2 4 8 16 32 64} {
        list $reset [expr {$reset + [slope $code $ideal] * $step}]
    }]
    set signal [list [list 0.0 [expr {$follower + $offset}]] \
                    [list 1.5 [expr {1.5 + $follower + $offset}]]]
    set replica [list [list 0.0 $follower] [list 1.5 [expr {1.5 + $follower}]]]
    dict create reset $reset wake $wake step $step ramps $ramps signal $signal replica $replica \
        delay [list [list 0.5 $delay] [list 1.5 $delay]] offset 0.0
}

# Curved channel
# Each follower gives x + 0.6 V + shift + (gain - 1) (x - 0.5 V) + curve (x - 0.5 V)^2, where the
# shift is the signal path's offset for the signal follower and 0 for the replica. The comparator
# delay is delay + slope (cm - 1.1 V) at the signal follower's output cm, and the comparator's
# offset adds offset / (replica gain x ramp slope) at the trip level. The followers are written
# every 10 mV, which keeps the model's straight segments within a few microvolts of the equations.
set centre 0.5

proc follower_at {x shift gain curve} {
    global follower centre
    set u [expr {$x - $centre}]
    expr {$x + $follower + $shift + ($gain - 1.0) * $u + $curve * $u * $u}
}

proc curved_channel {ideal offset delay step shape} {
    global follower centre
    lassign $shape signal_gain signal_curve replica_gain replica_curve delay_slope comparator
    set parameters [channel $ideal $offset $delay $step]
    set signal {}
    set replica {}
    for {set i 0} {$i <= 150} {incr i} {
        set x [expr {0.01 * $i}]
        lappend signal [list $x [follower_at $x $offset $signal_gain $signal_curve]]
        lappend replica [list $x [follower_at $x 0.0 $replica_gain $replica_curve]]
    }
    set delays {}
    for {set i 0} {$i <= 10} {incr i} {
        set common [expr {0.5 + 0.1 * $i}]
        lappend delays [list $common \
                            [expr {$delay + $delay_slope * ($common - $centre - $follower)}]]
    }
    dict set parameters signal $signal
    dict set parameters replica $replica
    dict set parameters delay $delays
    dict set parameters offset $comparator
    return $parameters
}

# Channels: name, ideal code, signal-path offset (V), comparator delay (s), ramp end (s)
# The offsets of 12.5 mV are 5 sigma of the signal path's. A few delays sit a little off 10 ns,
# which keeps every edge of their calibrations at least 0.15 ns from a clock edge, so that the
# literal counts in the testbench hold.
set channels [subst {
    nominal        64      0.0      10e-9    $ramp_end
    slow           100.3   0.0      10e-9    $ramp_end
    slow_long      100.3   0.0      10e-9    6e-6
    top            140     0.0      10e-9    $ramp_end
    bottom         -12     0.0      10.1e-9  $ramp_end
    longest        -12     0.060    10.2e-9  $ramp_end
    plus_5_sigma   64      0.0125   10e-9    $ramp_end
    minus_5_sigma  64      -0.0125  10.1e-9  $ramp_end
    clamp_low      64      -0.018   10e-9    $ramp_end
    clamp_high     64      0.060    10.5e-9  $ramp_end
    zero_135       70      0.0475   10e-9    $ramp_end
    zero_136       70      0.04775  10e-9    $ramp_end
    zero_high      64      -0.025   10.3e-9  $ramp_end
    tie_odd        3.475   0.0      10e-9    $ramp_end
    tie_even       4.475   0.0      10e-9    $ramp_end
    extra_up       0.75    0.0      10e-9    $ramp_end
    extra_down     0.35    0.0      10e-9    $ramp_end
    extra_tie      0.5     0.0      10e-9    $ramp_end
}]

# Add the sweep across the trim range
for {set k 0} {$k < 14} {incr k} {
    lappend channels [format sweep_%02d $k] [format %.2f [expr {2.6 + 9.37 * $k}]] \
        [expr {3e-3 * ($k % 5 - 2)}] [expr {(4 + 3 * ($k % 4)) * 1e-9}] $ramp_end
}

# Add the curved channels
# Shapes: signal gain and curvature (1/V), replica gain and curvature (1/V), delay slope (s/V) and
# comparator offset (V). A channel without a shape is linear. The followers' unequal gains shorten
# the span between zero and reference by about 4 %, so curved settles near code 62, and
# curved_top needs more than code 127 and keeps it with CAL_FAIL.
set linear {1.0 0.0 1.0 0.0 0.0 0.0}
set shapes {
    curved      {0.975 0.04 1.01 -0.03 10e-9 3e-3}
    curved_top  {0.975 0.04 1.01 -0.03 10e-9 3e-3}
}
lappend channels curved 70 0.004 9e-9 $ramp_end curved_top 145 0.004 9e-9 $ramp_end

# Write each parameter file and the index the testbench reads
file mkdir $folder
set columns "name ideal_code offset_V delay_s ramp_end_s signal_gain signal_curve_per_V"
append columns " replica_gain replica_curve_per_V delay_slope_s_per_V comparator_offset_V"
set index [list "# generated by $generator" "# $columns"]
foreach {name ideal offset delay step} $channels {
    set path [file join $folder $name.params]
    if {[dict exists $shapes $name]} {
        set shape [dict get $shapes $name]
        ::lulwilk::model::write $path [curved_channel $ideal $offset $delay $step $shape]
    } else {
        set shape $linear
        ::lulwilk::model::write $path [channel $ideal $offset $delay $step]
    }

    # Mark the file after its end word, which the model reads last
    set file [open $path a]
    puts $file "# generated by $generator"
    close $file

    lappend index [format "%-14s %8.3f %13.6e %13.6e %13.6e %7.4f %8.4f %7.4f %8.4f %13.6e %13.6e" \
                       $name $ideal $offset $delay $step {*}$shape]
    puts "wrote [file join tests cases model $name.params]"
}
set file [open [file join $folder channels.txt] w]
puts $file [join $index \n]
close $file
puts "wrote tests/cases/model/channels.txt ([expr {[llength $channels] / 5}] channels)"
