# Analog channel runs and characterisation

namespace eval ::lulwilk::channel {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable wakeCycles 375
    variable holdCycles 2
    variable resultCycles 4
    variable period $::lulwilk::count::period
    variable wake [expr {$wakeCycles * $period}]
    variable window [expr {(127 + $::lulwilk::count::window + $resultCycles) * $period}]
    variable zeroLevel 0.25
    variable refLevel 0.70
    variable resetLevel 0.23
    variable step 5n
    variable probes {v(xch.ramp) v(xch.vhold) v(xch.vf_sig) v(xch.vf_ramp) v(cmp)}
    variable followerSources {signal v(xch.vf_sig) replica v(xch.vf_ramp)}
    variable delayCode 127
    variable delayLevels {0.25 0.32 0.39 0.46 0.53 0.60 0.67 0.74}
    variable approach 0.06
    variable edgeStep 0.5e-9
    variable edgeMargin 16
    variable rampStep 1e-9
    variable pdFall 1e-9
    variable wakeCode 64
}

# Release time of the ramp: wake, then the hold cycles
proc ::lulwilk::channel::release_time {} {
    variable wake
    variable holdCycles
    variable period
    return [expr {$wake + $holdCycles * $period}]
}

# Common part of every channel deck
proc ::lulwilk::channel::preamble {title {resetSource ""}} {
    if {$resetSource eq ""} {
        set resetSource $::lulwilk::channel::resetLevel
    }
    variable root
    lassign [::lulwilk::spice::inputs] header netlist
    return [join [list \
        "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/cells/lw_channel.spice\"" \
        "" \
        "* supplies" \
        "VDDA vdda 0 {vdd}" \
        "VDDD vddd 0 {vdd}" \
        "" \
        "* bench levels through their source resistance" \
        "VZEROS vzero_s 0 $::lulwilk::channel::zeroLevel" \
        "RZERO vzero_s vzero 5k" \
        "VREFS vref_s 0 $::lulwilk::channel::refLevel" \
        "RREF vref_s vref 5k" \
        "VRSTS vrst_s 0 $resetSource" \
        "RRST vrst_s vrst 200" \
        ""] \n]
}

# A control input as a PWL with 100 ps edges: a list of {time level} steps from low
proc ::lulwilk::channel::control {name steps} {
    set points [list 0 0]
    foreach {time level} $steps {
        set from [lindex $points end]
        set to [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.4fn [expr {$time * 1e9}]] $from [format %.4fn [expr {$time * 1e9 + 0.1}]] $to
    }
    return "V[string toupper $name] $name 0 PWL([join $points { }])"
}

# PD asserted at the operating point and released 1 ns later, as the controller wakes the
# channel. An operating point solved awake can leave lw_bias in its zero-current state with
# the start-up latch already cleared (seen at ff, 85 C, high resistors).
proc ::lulwilk::channel::wake_source {} {
    return "VPD pd 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)"
}

# Trim bits as static levels
proc ::lulwilk::channel::trim_bits {code} {
    set lines {}
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "VT$bit t$bit 0 $level"
    }
    return [join $lines \n]
}

# The channel instance and its comparator load
proc ::lulwilk::channel::instance {} {
    return [join [list \
        "XCH vdda vddd 0 vsig vzero vref vrst pd s_sig s_zero s_ref ramp_rst t0 t1 t2 t3 t4 t5 t6 cmp lw_channel" \
        "* estimated controller input load" \
        "CCMP cmp 0 5f"] \n]
}

# Fine time step for edge-timed stretches. LULWILK_EDGE_STEP sets another, for the
# run that shows a figure unchanged at a finer step.
proc ::lulwilk::channel::edge_step {} {
    variable edgeStep
    if {![info exists ::env(LULWILK_EDGE_STEP)]} {
        return $edgeStep
    }
    set step $::env(LULWILK_EDGE_STEP)
    if {![string is double -strict $step] || !($step > 0 && $step <= $edgeStep)} {
        error "LULWILK_EDGE_STEP is '$step', not a step above 0 and at most $edgeStep s"
    }
    return $step
}

# Breakpoints one edge step apart from one time to another, on a source that feeds
# nothing. ngspice takes a time point at each, so it steps finely only there, where
# the comparator's edge can fall, and not over the whole record.
proc ::lulwilk::channel::grid {window} {
    lassign $window from to
    if {!($from > 0 && $to > $from)} {
        error "the fine-step window '$window' is not two rising times after 0"
    }
    set step [edge_step]
    set count [expr {int(ceil(($to - $from) / $step - 1e-6))}]
    set lines [list "* fine time step where the edge can fall" "VGRID grid 0 PWL(0 0"]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %.4fn [expr {($from + $index * $step) * 1e9}]] [expr {$index % 2}]
        if {[llength $points] >= 24} {
            lappend lines "+ [join $points { }]"
            set points {}
        }
    }
    if {[llength $points] > 0} {
        lappend lines "+ [join $points { }]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Window around a predicted count, edgeMargin counts to each side, from a release time
proc ::lulwilk::channel::count_window {release pedestal count} {
    variable period
    variable edgeMargin
    set edge [expr {$release + ($pedestal + $count) * $period}]
    return [list [expr {max($release, $edge - $edgeMargin * $period)}] [expr {$edge + ($edgeMargin + 1) * $period}]]
}

# Fail an edge that fell outside its fine-step window, where its time is coarse
proc ::lulwilk::channel::check_window {name edge window} {
    lassign $window from to
    if {$edge eq "none" || $edge < $from || $edge > $to} {
        set at [expr {$edge eq "none" ? "none" : [format "%.1f ns" [expr {$edge * 1e9}]]}]
        error [format "%s: the comparator edge at %s lies outside the fine-step window from %.1f to %.1f ns" \
            $name $at [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
}

# One analog conversion: wake with a switch closed, hold, release the ramp.
# options: probes (more vectors), reset (the ramp's reset level), stop (time after
# release) and window (the fine-step stretch, absolute times).
proc ::lulwilk::channel::conversion_deck {code select level dataPath {options {}}} {
    variable wake
    variable window
    set probes $::lulwilk::channel::probes
    if {[dict exists $options probes]} {
        lappend probes {*}[dict get $options probes]
    }
    set reset [expr {[dict exists $options reset] ? [dict get $options reset] : $::lulwilk::channel::resetLevel}]
    set release [release_time]
    set stop [expr {$release + ([dict exists $options stop] ? [dict get $options stop] : $window)}]
    set fine [expr {[dict exists $options window] ? [grid [dict get $options window]] : ""}]
    set switches {}
    foreach name {s_sig s_zero s_ref} {
        set steps [expr {$name eq $select ? [list 1e-9 1 $wake 0] : {}}]
        lappend switches [control $name $steps]
    }
    return [join [list \
        [preamble "analog conversion at code $code on $select" $reset] \
        "VSIGS vsig_s 0 $level" \
        "RSIG vsig_s vsig 5k" \
        [wake_source] \
        {*}$switches \
        [control ramp_rst [list 0.5e-9 1 $release 0]] \
        [trim_bits $code] \
        [instance] \
        $fine \
        "" \
        ".control" \
        "save [join $probes { }]" \
        "* at most 5 ns a step, and the edge step inside the grid's window" \
        "tran $::lulwilk::channel::step [format %.4fn [expr {$stop * 1e9}]] 0 $::lulwilk::channel::step" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dataPath [join $probes { }]" \
        ".endc" \
        ".end"] \n]
}

# The comparator edge after release; an edge already there reads as the release time
proc ::lulwilk::channel::edge {wave release} {
    set times [::lulwilk::wave::column $wave time]
    set cmp [::lulwilk::wave::column $wave v(cmp)]
    set half [expr {0.5 * [supply]}]
    set index 0
    foreach time $times {
        if {$time >= $release} {
            break
        }
        incr index
    }
    if {$index >= [llength $times]} {
        error "the wave ends at [lindex $times end] s, before the release at $release s"
    }
    if {[lindex $cmp $index] > $half} {
        return $release
    }
    if {[catch {::lulwilk::wave::crossing $times $cmp $half rise $release} found]} {
        return none
    }
    return $found
}

# The corner's supply, which signoff sets
proc ::lulwilk::channel::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set: run this bench through signoff"
    }
    set level $::env(SIGNOFF_VDD)
    if {![string is double -strict $level] || !($level > 0)} {
        error "SIGNOFF_VDD is '$level', not a supply level"
    }
    return $level
}

# Run one analog conversion and return its wave
proc ::lulwilk::channel::convert {name code select level {options {}}} {
    lassign [::lulwilk::spice::inputs] header netlist folder
    set data [file join $folder $name.dat]
    file delete $data
    ::lulwilk::spice::run $folder $name [conversion_deck $code $select $level $data $options]
    return [::lulwilk::wave::read $data]
}

# Count of one analog conversion, counted at 4 ns in Tcl. predicted is the model's
# raw count, around which the transient steps finely; an empty one, where the
# model overflows, steps coarsely and must find no edge.
proc ::lulwilk::channel::count {name code pedestal select level predicted} {
    set release [release_time]
    if {$predicted eq ""} {
        set wave [convert $name $code $select $level]
        set edge [edge $wave $release]
        if {$edge ne "none"} {
            error "$name: the comparator fired where the model predicts an overflow, so its edge was not stepped finely"
        }
    } else {
        set window [count_window $release $pedestal $predicted]
        set wave [convert $name $code $select $level [dict create window $window]]
        set edge [edge $wave $release]
        check_window $name $edge $window
    }
    return [::lulwilk::count::from_crossing $edge $release $pedestal]
}

# Comparator delay of one conversion as {common delay slope}: from the time at
# which the static follower curves say that the followed ramp meets the followed
# sample, to the returned edge. common is the followed sample's level and slope the
# followed ramp's slope there, in V/s. Measured against the static curves, the
# delay also takes up whatever the curves miss in the running channel, as the
# model uses them.
proc ::lulwilk::channel::delay_point {wave release level signal replica} {
    set times [::lulwilk::wave::column $wave time]
    set ramp [::lulwilk::wave::column $wave v(xch.ramp)]
    set edge [edge $wave $release]
    if {$edge eq "none"} {
        error "the comparator never fired"
    }
    set common [::lulwilk::curve::interpolate $signal $level]
    set trip [::lulwilk::curve::invert $replica $common]
    set reach [::lulwilk::wave::crossing $times $ramp $trip rise $release]

    # Followed ramp's slope over 40 ns around the meeting
    set before [::lulwilk::curve::interpolate [lmap t $times v $ramp {list $t $v}] [expr {$reach - 20e-9}]]
    set after [::lulwilk::curve::interpolate [lmap t $times v $ramp {list $t $v}] [expr {$reach + 20e-9}]]
    set gain [expr {([::lulwilk::curve::interpolate $replica [expr {$trip + 5e-3}]] - \
        [::lulwilk::curve::interpolate $replica [expr {$trip - 5e-3}]]) / 10e-3}]
    set slope [expr {$gain * ($after - $before) / 40e-9}]
    if {!($slope > 0)} {
        error "the followed ramp does not rise where it meets the sample"
    }
    return [list $common [expr {$edge - $reach}] $slope]
}

# Comparator delay against common mode at one code, and the part of it that
# scales with 1/slope. The offset part cancels in ref - zero only if both take it
# at one slope, so the model takes the delay curve at the top code and adds
# offset/slope at the slope in use. The offset comes from the code-0 ramp's edge
# at the zero level against the top code's at the same level. Every wave is a
# conversion of the same channel deck, so a mismatch sample keeps its draws.
proc ::lulwilk::channel::comparator {waves release signal replica} {
    variable delayCode
    set points {}
    dict for {name entry} $waves {
        lassign $entry code level wave
        if {[catch {delay_point $wave $release $level $signal $replica} point]} {
            error "$name: no delay point ($point)"
        }
        puts [format "%s: comparator delay %.2f ns at %.3f V, %.4f V/us (code %d)" $name \
            [expr {[lindex $point 1] * 1e9}] [lindex $point 0] [expr {[lindex $point 2] * 1e-6}] $code]
        dict set points $name [list $code $level {*}$point]
    }

    # Offset from the two slopes at the zero level
    # A channel whose followed ramp starts above the followed zero level has no
    # meeting there, so its offset is taken as zero and said so.
    if {[dict exists $points low250] && [dict exists $points delay250]} {
        lassign [dict get $points low250] lowCode lowLevel lowCommon lowDelay lowSlope
        lassign [dict get $points delay250] highCode highLevel highCommon highDelay highSlope
        set offset [expr {($lowDelay - $highDelay) / (1.0 / $lowSlope - 1.0 / $highSlope)}]
    } else {
        puts "no offset: the zero level has no meeting at code 0 or at code $delayCode, so the offset is taken as 0"
        set offset 0.0
    }

    # Delay at the top code less its offset part
    set curve {}
    dict for {name point} $points {
        lassign $point code level common delay slope
        if {$code == $delayCode} {
            lappend curve [list $common [expr {$delay - $offset / $slope}]]
        }
    }
    if {[llength $curve] < 2} {
        error "[llength $curve] delay points at code $delayCode, fewer than the model's curve needs"
    }
    return [list [lsort -real -index 0 $curve] $offset]
}

# Follower transfer curves: the held level and the reset level ramped together.
# A slow transient after the wake stands in for a DC sweep, whose start-up latches
# make every point a gmin-stepping search.
proc ::lulwilk::channel::follower_deck {dataPath} {
    variable wake
    set vectors {v(xch.vhold) v(xch.vf_sig) v(xch.ramp) v(xch.vf_ramp) v(vdda)}
    set sweep "PWL(0 0.22 [format %.1fn [expr {$wake * 1e9}]] 0.22 [format %.1fn [expr {($wake + 6e-6) * 1e9}]] 0.81)"
    return [join [list \
        [preamble "follower transfer curves" $sweep] \
        "VSIGS vsig_s 0 $sweep" \
        "RSIG vsig_s vsig 5k" \
        [wake_source] \
        "VS_SIG s_sig 0 {vdd}" \
        "VS_ZERO s_zero 0 0" \
        "VS_REF s_ref 0 0" \
        "VRAMP_RST ramp_rst 0 {vdd}" \
        [trim_bits 64] \
        [instance] \
        "" \
        ".control" \
        "save [join $vectors { }]" \
        "tran 10n [format %.1fn [expr {($wake + 6e-6) * 1e9}]] 0 10n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dataPath [join $vectors { }]" \
        ".endc" \
        ".end"] \n]
}

# Curves {in out} of both followers from 0.23 to 0.80 V, and the least headroom
# (VDDA less the output) of their current sources over the sweep. The sources
# are drawn, so their Vdsat cannot be probed; they need about 64 mV at ss_cold.
proc ::lulwilk::channel::followers {} {
    variable wake
    variable followerSources
    lassign [::lulwilk::spice::inputs] header netlist folder
    set data [file join $folder followers.dat]
    file delete $data
    ::lulwilk::spice::run $folder followers [follower_deck $data]
    set wave [::lulwilk::wave::read $data]
    set times [::lulwilk::wave::column $wave time]
    set curves {}
    foreach {in out} {v(xch.vhold) v(xch.vf_sig) v(xch.ramp) v(xch.vf_ramp)} {
        set curve {}
        set last -Inf
        foreach time $times x [::lulwilk::wave::column $wave $in] y [::lulwilk::wave::column $wave $out] {
            if {$time >= $wake + 50e-9 && $x > $last} {
                lappend curve [list $x $y]
                set last $x
            }
        }
        if {[lindex $curve 0 0] > 0.23 || [lindex $curve end 0] < 0.80} {
            error "the $in sweep covers [lindex $curve 0 0] to [lindex $curve end 0] V, not 0.23 to 0.80 V"
        }
        lappend curves $curve
    }

    # Current sources' headroom
    set margins [dict create]
    set supply [::lulwilk::wave::column $wave v(vdda)]
    foreach {follower output} $followerSources {
        set least Inf
        foreach time $times top $supply level [::lulwilk::wave::column $wave $output] {
            if {$time >= $wake + 50e-9} {
                set least [expr {min($least, $top - $level)}]
            }
        }
        dict set margins $follower $least
    }
    lappend curves [::lulwilk::wave::worst $margins min]
    return $curves
}

# Ramp at any code on the model's grid, by superposing code 0 and each bit alone
proc ::lulwilk::channel::superpose {ramps code} {
    set base [lindex $ramps 0]
    set result $base
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set result [lmap sum $result value [lindex $ramps $bit+1] low $base {expr {$sum + $value - $low}}]
        }
    }
    return $result
}

# Delay run at one code and held level: the ramp is released approach below the
# level at which the static curves put the meeting, so the replica has settled
# when it gets there, and the transient steps finely around the predicted meeting.
# Returns the wave, or nothing where the followed ramp starts above the followed
# level at the bottom of its sweep, so that the two never meet.
proc ::lulwilk::channel::delay_run {name code level ramps signal replica} {
    variable approach
    variable resetLevel
    variable rampStep
    set release [release_time]
    set common [::lulwilk::curve::interpolate $signal $level]
    if {$common < [lindex $replica 0 1]} {
        puts [format "%s: the followed ramp starts at %.3f V, above the followed level %.3f V, so there is no delay point" \
            $name [lindex $replica 0 1] $common]
        return {}
    }
    set trip [::lulwilk::curve::invert $replica $common]
    set reset [expr {$trip - $approach}]
    set ramp [superpose $ramps $code]
    set index [lsearch -bisect -real [lmap value $ramp {expr {$value - $resetLevel}}] $approach]
    if {$index < 1 || $index >= [llength $ramp] - 41} {
        error "$name: the code $code ramp does not rise $approach V inside its record"
    }
    set reach [expr {$release + $index * $rampStep}]
    set slope [expr {([lindex $ramp $index+40] - [lindex $ramp $index-1]) / (41 * $rampStep)}]

    # Allow 15 mV of offset and hold step either side, and the comparator's delay after
    set spread [expr {15e-3 / $slope}]
    set window [list [expr {$reach - $spread}] [expr {$reach + $spread + 60e-9}]]
    set wave [convert $name $code s_sig $level [dict create reset $reset window $window \
        stop [expr {[lindex $window 1] + 20e-9 - $release}]]]
    check_window $name [edge $wave $release] $window
    return $wave
}

# Ramps at code 0 and each bit alone, the follower curves, then the comparator's
# delay and the held level over the span, as the model's parameters
proc ::lulwilk::channel::characterise {} {
    variable delayCode
    variable delayLevels
    variable resetLevel
    variable rampStep
    variable wakeCode
    variable zeroLevel
    set release [release_time]

    # Ramps at code 0 and each bit alone
    set ramps {}
    foreach code $::lulwilk::model::codes {
        set options [expr {$code == $wakeCode ? [dict create probes i(vrsts)] : {}}]
        set wave [convert ramp$code $code s_sig $zeroLevel $options]
        set times [::lulwilk::wave::column $wave time]
        lappend ramps [ramp_samples $times [::lulwilk::wave::column $wave v(xch.ramp)] $release]

        # Wake from the ramp current that the reset switch returns to VRST
        if {$code == $wakeCode} {
            set wake [wake_time $times [::lulwilk::wave::column $wave i(vrsts)] [expr {$::lulwilk::channel::wake - 10e-9}]]
            puts [format "ramp%d: ramp current settled to 1 %% %.3f us after PD" $code [expr {$wake * 1e6}]]
            set settling $wave
        }
    }
    lassign [followers] fsig framp margin
    puts [format "follower current sources: least headroom %.1f mV (%s)" [expr {[lindex $margin 1] * 1e3}] [lindex $margin 0]]
    replica_settling $settling $framp $release

    # Delay over the span at one code, and at code 0 at the zero level for the offset
    set runs [list low250 0 $zeroLevel]
    foreach level $delayLevels {
        lappend runs delay[format %.0f [expr {$level * 1e3}]] $delayCode $level
    }
    set waves [dict create]
    set held {}
    foreach {name code level} $runs {
        set wave [delay_run $name $code $level $ramps [follower_path $fsig {}] $framp]
        if {$wave eq ""} {
            continue
        }
        dict set waves $name [list $code $level $wave]
        if {$code == $delayCode} {
            set times [::lulwilk::wave::column $wave time]
            set hold [::lulwilk::curve::interpolate [lmap t $times v [::lulwilk::wave::column $wave v(xch.vhold)] {list $t $v}] $release]
            lappend held [list $level $hold]
            puts [format "%s: level %.3f V held %.5f V" $name $level $hold]
        }
    }

    # Signal path from the input level through the hold step
    set path [follower_path $fsig $held]
    lassign [comparator $waves $release $path $framp] delays offset
    puts [format "comparator offset %.3f mV" [expr {$offset * 1e3}]]
    return [dict create reset $resetLevel wake $wake step $rampStep ramps $ramps \
        signal $path replica $framp delay $delays offset $offset margin [lindex $margin 1]]
}

# Signal path from the input level to the followed sample, through the held levels
# {level hold} where there are any, else the follower's curve alone
proc ::lulwilk::channel::follower_path {fsig held} {
    if {[llength $held] == 0} {
        return $fsig
    }
    set path {}
    foreach point [lsort -real -index 0 $held] {
        lassign $point level hold
        if {$level >= [lindex $fsig 0 0] && $hold <= [lindex $fsig end 0]} {
            lappend path [list $level [::lulwilk::curve::interpolate $fsig $hold]]
        }
    }
    if {[llength $path] < 2} {
        error "fewer than two held levels lie on the follower's curve"
    }
    return [extend $path $fsig]
}

# How far the followed ramp lags its static curve after release, which the model
# leaves out: printed at 40 counts, where the zero level is met, and the most from
# there to 100 counts
proc ::lulwilk::channel::replica_settling {wave replica release} {
    variable period
    set times [::lulwilk::wave::column $wave time]
    set ramp [lmap t $times v [::lulwilk::wave::column $wave v(xch.ramp)] {list $t $v}]
    set followed [lmap t $times v [::lulwilk::wave::column $wave v(xch.vf_ramp)] {list $t $v}]
    set worst 0.0
    foreach count {40 50 60 70 80 90 100} {
        set time [expr {$release + $count * $period}]
        set lag [expr {[::lulwilk::curve::interpolate $replica [::lulwilk::curve::interpolate $ramp $time]] - \
            [::lulwilk::curve::interpolate $followed $time]}]
        if {$count == 40} {
            set first $lag
        }
        set worst [expr {max($worst, abs($lag))}]
    }
    puts [format "replica settling: followed ramp %.3f mV below its static curve at 40 counts, at most %.3f mV from 40 to 100" \
        [expr {$first * 1e3}] [expr {$worst * 1e3}]]
}

# A ramp on the model's grid, from its release to the end of the record
proc ::lulwilk::channel::ramp_samples {times values release} {
    variable rampStep
    set count [expr {int(floor(([lindex $times end] - $release) / $rampStep)) + 1}]
    if {$count < 2} {
        error "the ramp record ends before its release"
    }
    return [::lulwilk::curve::resample $times $values $release $rampStep $count]
}

# Wake time: the ramp current from PD's fall until it stays within 1 % of its
# value at the end, 10 ns before the sample switch opens. The trapezoidal rule
# makes a source's current alternate from one time step to the next, so each
# sample is averaged with the next.
proc ::lulwilk::channel::wake_time {times current end} {
    variable pdFall
    set before {}
    set values {}
    foreach time [lrange $times 0 end-1] value [lrange $current 0 end-1] next [lrange $current 1 end] {
        if {$time > $end} {
            break
        }
        lappend before $time
        lappend values [expr {abs(0.5 * ($value + $next))}]
    }
    return [::lulwilk::wave::settle $before $values $pdFall]
}

# Extend the held-level curve beyond its points with the follower's own shape
proc ::lulwilk::channel::extend {path fsig} {
    lassign [lindex $path 0] lowLevel lowOut
    lassign [lindex $path end] highLevel highOut
    set lowShift [expr {$lowOut - [::lulwilk::curve::interpolate $fsig $lowLevel]}]
    set highShift [expr {$highOut - [::lulwilk::curve::interpolate $fsig $highLevel]}]
    set result {}
    foreach point $fsig {
        lassign $point x y
        if {$x < $lowLevel} {
            lappend result [list $x [expr {$y + $lowShift}]]
        }
    }
    lappend result {*}$path
    foreach point $fsig {
        lassign $point x y
        if {$x > $highLevel} {
            lappend result [list $x [expr {$y + $highShift}]]
        }
    }
    return $result
}

# Whole-channel conversion with the controller in d_cosim.
# The bench writes the trim code with ZERO, then the pedestal, through the register
# port, then triggers once. select is 0 for the signal, 1 for the zero level and 2
# for the reference. The trigger rises at trigger (on a 4 ns boundary), so the
# controller takes it 2 ns later.
proc ::lulwilk::channel::cosim_deck {code zeroWord pedestal select level trigger {window {}} {image ./lw_cosim.vvp}} {
    variable wake
    variable holdCycles
    variable resultCycles
    variable period
    set taken [expr {$trigger + $period / 2}]
    set cycles [expr {$pedestal + $::lulwilk::count::window + $resultCycles}]
    set done [expr {$taken + $wake + $holdCycles * $period + $cycles * $period}]
    set asleep [asleep_from $trigger]
    set trigRise [ns $trigger]
    set trigFall [ns [expr {$trigger + 40e-9}]]
    set inputs [list d_rst_n d_trig d_sel1 d_sel0 d_low d_cmp d_write_trim]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend inputs [expr {($code >> $bit) & 1 ? "d_one" : "d_low"}]
    }
    lappend inputs d_write_trim d_write_pedestal
    set wordSources {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend inputs d_word$bit
        set first [expr {($zeroWord >> $bit) & 1 ? "{vdd}" : 0}]
        set second [expr {($pedestal >> $bit) & 1 ? "{vdd}" : 0}]
        lappend wordSources "VWORD$bit a_word$bit 0 PWL(0 $first 72n $first 72.1n $second)"
    }
    lappend inputs d_read1 d_read0
    set selLevels [list [expr {($select >> 1) & 1}] [expr {$select & 1}]]
    set analog [list a_one a_write_trim a_write_pedestal a_trig a_sel1 a_sel0 cmp]
    set digital [list d_one d_write_trim d_write_pedestal d_trig d_sel1 d_sel0 d_cmp]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend analog a_word$bit
        lappend digital d_word$bit
    }

    return [join [list \
        [preamble "whole-channel conversion at code $code, ZERO $zeroWord, pedestal $pedestal, select $select"] \
        "VSIGS vsig_s 0 $level" \
        "RSIG vsig_s vsig 5k" \
        "" \
        [controller $inputs $image] \
        "" \
        "* bench strobes with real edges" \
        "VONE a_one 0 PWL(0 0 40n 0 40.1n {vdd})" \
        "VWRITE_TRIM a_write_trim 0 PWL(0 0 60n 0 60.1n {vdd} 68n {vdd} 68.1n 0)" \
        "VWRITE_PEDESTAL a_write_pedestal 0 PWL(0 0 80n 0 80.1n {vdd} 88n {vdd} 88.1n 0)" \
        {*}$wordSources \
        "VTRIG a_trig 0 PWL(0 0 $trigRise 0 [ns [expr {$trigger + 0.1e-9}]] {vdd} $trigFall {vdd} [ns [expr {$trigger + 40.1e-9}]] 0)" \
        "VSEL1 a_sel1 0 [expr {[lindex $selLevels 0] ? "{vdd}" : 0}]" \
        "VSEL0 a_sel0 0 [expr {[lindex $selLevels 1] ? "{vdd}" : 0}]" \
        "ain \[[join $analog { }]\]" \
        "+ \[[join $digital { }]\] in_bridge" \
        "" \
        [instance] \
        [expr {$window eq "" ? "" : [grid $window]}] \
        "" \
        [word_reader $done $asleep $trigger] \
        ".end"] \n]
}

# Start of the 100 ns before the trigger over which the VDDA current is averaged
proc ::lulwilk::channel::asleep_from {trigger} {
    return [expr {max(0.0, $trigger - 100e-9)}]
}

# Release of the ramp in a whole-channel conversion triggered at trigger
proc ::lulwilk::channel::cosim_release {trigger} {
    variable period
    return [expr {$trigger + $period / 2 + [release_time]}]
}

# The controller in d_cosim with its reset, and its bridges into the channel's buffers.
# inputs: the 28 digital nets of its input vector, from rst_n down to read_sel[0].
proc ::lulwilk::channel::controller {inputs image} {
    if {[llength $inputs] != 28} {
        error "the controller takes 28 inputs, not [llength $inputs]"
    }
    return [join [list \
        "* controller under Icarus, its clock inside" \
        ".model controller d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=10p" \
        "actrl \[[join $inputs { }]\]" \
        "+ \[d_pd d_ramp_rst d_s_sig d_s_zero d_s_ref d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0" \
        "+ d_done d_busy d_ovf d_missed d_cal_done d_cal_fail" \
        "+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0\] controller" \
        "" \
        "* reset released at 20 ns, and the inputs' bridge" \
        "VLOW a_low 0 0" \
        "VRST_N a_rst_n 0 PWL(0 0 20n 0 20.1n {vdd})" \
        ".model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)" \
        "areset \[a_low a_rst_n\] \[d_low d_rst_n\] in_bridge" \
        "" \
        "* PD held high while reset is low" \
        "* ngspice solves the operating point before the controller has run, with its outputs low," \
        "* so without this the channel would start awake." \
        ".model hold_gate d_or(rise_delay=10p fall_delay=10p)" \
        "ahold \[d_pd ~d_rst_n\] d_pd_held hold_gate" \
        "" \
        "* controller outputs into the channel's buffers" \
        ".model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)" \
        "aout \[d_pd_held d_ramp_rst d_s_sig d_s_zero d_s_ref d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6\]" \
        "+ \[pd ramp_rst s_sig s_zero s_ref t0 t1 t2 t3 t4 t5 t6\] out_bridge"] \n]
}

# Time in nanoseconds for a PWL
proc ::lulwilk::channel::ns {time} {
    return [format %.1fn [expr {$time * 1e9}]]
}

# Bridges, reads and control block that take the result, raw word and flags from
# the controller after done. Every bit is measured alone, so that an unknown bit
# (0.5 from the bridge) cannot sum into a whole code.
proc ::lulwilk::channel::word_reader {done asleep trigger} {
    set readResult [expr {$done + 70e-9}]
    set switchRead [expr {$done + 90e-9}]
    set readRaw [expr {$done + 180e-9}]
    set stop [expr {$done + 200e-9}]
    set bits {}
    set measures {}
    set echoes {}
    foreach {read at} [list result $readResult raw $readRaw] {
        foreach name [list done ovf data9 data8 data7 data6 data5 data4 data3 data2 data1 data0] {
            lappend measures "meas tran ${read}_$name find v($name) at=[ns $at]"
            lappend echoes "echo \"${read}_$name = \$&${read}_$name\""
        }
    }
    return [join [list \
        "* result, then raw, on the data field" \
        "VREAD1 a_read1 0 0" \
        "VREAD0 a_read0 0 PWL(0 0 [ns $switchRead] 0 [ns [expr {$switchRead + 0.1e-9}]] {vdd})" \
        "aread \[a_read1 a_read0\] \[d_read1 d_read0\] in_bridge" \
        ".model word_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)" \
        "aword \[d_done d_ovf d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0\]" \
        "+ \[done ovf data9 data8 data7 data6 data5 data4 data3 data2 data1 data0\] word_bridge" \
        "" \
        ".control" \
        "save v(done) v(ovf) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cmp) v(pd) v(vdda) i(VDDA)" \
        "* at most 5 ns a step, and the edge step inside the grid's window" \
        "tran $::lulwilk::channel::step [ns $stop] 0 $::lulwilk::channel::step" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata comparator.dat v(cmp)" \
        {*}$measures \
        "meas tran sleep_current avg i(VDDA) from=[ns $asleep] to=[ns $trigger]" \
        "let pd_start = v(pd)\[0\] / v(vdda)\[0\]" \
        {*}$echoes \
        "echo \"sleep_current = \$&sleep_current\"" \
        "echo \"pd_start = \$&pd_start\"" \
        "rusage time" \
        ".endc"] \n]
}

# Raw, result, overflow and the VDDA current drawn before the trigger, read from
# a whole-channel log. Every bit and flag must read 0 or 1 and done must be high,
# or the run fails; so does a channel that starts awake.
proc ::lulwilk::channel::outcome {name text} {
    set keys {sleep_current pd_start}
    set names {done ovf data9 data8 data7 data6 data5 data4 data3 data2 data1 data0}
    foreach read {result raw} {
        foreach bit $names {
            lappend keys ${read}_$bit
        }
    }
    set values [::lulwilk::spice::values $text $keys]

    # Check the start
    if {[dict get $values pd_start] < 0.9} {
        error "$name: PD starts at [dict get $values pd_start] of VDDA, so the channel starts awake"
    }

    # Read each word bit by bit
    set words [dict create]
    foreach read {result raw} {
        set word 0
        foreach bit $names {
            set value [dict get $values ${read}_$bit]
            if {$bit eq "done"} {
                if {$value <= 0.9} {
                    error "$name: done reads $value at the $read read, so the conversion never finished"
                }
                continue
            }
            if {min(abs($value), abs($value - 1)) > 0.01} {
                error "$name: $bit reads $value at the $read read, neither 0 nor 1"
            }
            set level [expr {$value > 0.5}]
            if {$bit eq "ovf"} {
                dict set words ${read}_ovf $level
            } else {
                set word [expr {2 * $word + $level}]
            }
        }
        dict set words $read $word
    }
    if {[dict get $words result_ovf] != [dict get $words raw_ovf]} {
        error "$name: ovf moved between the reads"
    }
    return [dict create raw [dict get $words raw] result [dict get $words result] ovf [dict get $words raw_ovf] \
        sleep_current [expr {-[dict get $values sleep_current]}]]
}

# Run one whole-channel conversion and return its outcome. predicted is the
# model's raw count, around which the transient steps finely; an empty one, for a
# conversion that the model overflows, steps at the coarse step throughout.
proc ::lulwilk::channel::cosim {name code zeroWord pedestal select level predicted {trigger 100e-9}} {
    variable root
    lassign [::lulwilk::spice::inputs] header netlist folder
    set compiled [file join $root build rtl lw_cosim.vvp]
    if {![file readable $compiled]} {
        error "the compiled controller $compiled is missing: run make"
    }
    file delete [file join $folder lw_cosim.vvp] [file join $folder comparator.dat]
    file link -symbolic [file join $folder lw_cosim.vvp] $compiled
    set release [cosim_release $trigger]
    set window [expr {$predicted eq "" ? "" : [count_window $release $pedestal $predicted]}]
    set text [::lulwilk::spice::run $folder $name [cosim_deck $code $zeroWord $pedestal $select $level $trigger $window]]
    set found [outcome $name $text]
    set edge [edge [::lulwilk::wave::read [file join $folder comparator.dat]] $release]
    if {$window ne ""} {
        check_window $name $edge $window
    } elseif {$edge ne "none"} {
        error "$name: the comparator fired where the model predicts an overflow, so its edge was not stepped finely"
    }
    dict set found edge $edge
    set cpu [regexp -inline {Total analysis time \(seconds\) = ([0-9.]+)} $text]

    # Name the window of the VDDA current before the trigger, which holds the register
    # writes (60 to 88 ns) when the trigger comes early
    set asleep [asleep_from $trigger]
    set writes [expr {$asleep < 88e-9 ? ", register writes included" : ""}]
    puts [format "%s: raw %d result %d ovf %d, VDDA %.3f uA from %.0f to %.0f ns%s (%s s of analysis)" $name \
        [dict get $found raw] [dict get $found result] [dict get $found ovf] [expr {[dict get $found sleep_current] * 1e6}] \
        [expr {$asleep * 1e9}] [expr {$trigger * 1e9}] $writes [lindex $cpu 1]]
    return $found
}

# Whole-channel calibration with the controller in d_cosim: CAL_REQ high
# through reset, so the controller trims itself at release. At the end the
# data field shows ZERO, then the pedestal.
proc ::lulwilk::channel::calibration_deck {stop dataPath {image ./lw_cosim.vvp}} {
    set inputs [list d_rst_n d_low d_low d_low d_one d_cmp d_low]
    lappend inputs {*}[lrepeat 7 d_low] d_low d_low {*}[lrepeat 10 d_low] d_one d_read0
    set switchRead [expr {$stop - 100e-9}]
    set vectors {v(ramp_rst) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(cal_done) v(cal_fail) v(busy)
        v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)}
    return [join [list \
        [preamble "whole-channel calibration"] \
        "VSIGS vsig_s 0 $::lulwilk::channel::zeroLevel" \
        "RSIG vsig_s vsig 5k" \
        "" \
        [controller $inputs $image] \
        "" \
        "* bench strobes with real edges" \
        "VONE a_one 0 {vdd}" \
        "VREAD0 a_read0 0 PWL(0 0 [ns $switchRead] 0 [ns [expr {$switchRead + 0.1e-9}]] {vdd})" \
        "ain \[a_one a_read0 cmp\] \[d_one d_read0 d_cmp\] in_bridge" \
        ".model word_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)" \
        "aword \[d_cal_done d_cal_fail d_busy d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0\]" \
        "+ \[cal_done cal_fail busy data9 data8 data7 data6 data5 data4 data3 data2 data1 data0\] word_bridge" \
        "" \
        [instance] \
        "" \
        ".control" \
        "save [join $vectors { }]" \
        "* Every conversion of the search is edge-timed, so the whole record steps finely" \
        "tran $::lulwilk::channel::step [ns $stop] 0 [format %.2fn [expr {[edge_step] * 1e9}]]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dataPath [join $vectors { }]" \
        "rusage time" \
        ".endc" \
        ".end"] \n]
}

# Run the whole-channel calibration and read what the controller kept: the
# code, pedestal, ZERO and cal_fail, the code of each ramp release, and the time
# from reset to cal_done. Every bit read must be 0 or 1.
proc ::lulwilk::channel::cosim_calibration {name {stop 95e-6}} {
    variable root
    lassign [::lulwilk::spice::inputs] header netlist folder
    set compiled [file join $root build rtl lw_cosim.vvp]
    if {![file readable $compiled]} {
        error "the compiled controller $compiled is missing: run make"
    }
    file delete [file join $folder lw_cosim.vvp]
    file link -symbolic [file join $folder lw_cosim.vvp] $compiled
    set data [file join $folder $name.dat]
    file delete $data
    # The Icarus shim cannot step back when ngspice rejects a time step at a ramp
    # reset, and reports it as a time reversal of about a nanosecond. They are
    # counted and reported rather than failing the record.
    ::lulwilk::spice::run $folder $name [calibration_deck $stop $data] {time reversal .* in Icarus Shim VPI}
    set reversals [llength $::lulwilk::spice::allowed]
    set wave [::lulwilk::wave::read $data]
    set supply [supply]
    set times [::lulwilk::wave::column $wave time]

    # Codes at each ramp release
    set trials {}
    set previous {}
    set index 0
    foreach level [::lulwilk::wave::column $wave v(ramp_rst)] {
        set high [expr {$level > 0.5 * $supply}]
        if {$previous eq "1" && !$high} {
            lappend trials [trim_at $wave $index $supply]
        }
        set previous $high
        incr index
    }

    # Registers at the two reads
    set last [expr {[llength $times] - 1}]
    set zeroIndex [lsearch -sorted -real -bisect $times [expr {$stop - 150e-9}]]
    set result [dict create code [trim_at $wave $last $supply] trials $trials \
        zero [word_at $wave $zeroIndex] pedestal [word_at $wave $last]]
    foreach flag {cal_done cal_fail busy} {
        set value [lindex [::lulwilk::wave::column $wave v($flag)] $last]
        if {min(abs($value), abs($value - 1)) > 0.01} {
            error "$name: $flag reads $value, neither 0 nor 1"
        }
        dict set result $flag [expr {$value > 0.5}]
    }
    if {![dict get $result cal_done] || [dict get $result busy]} {
        error "$name: the calibration did not finish within [expr {$stop * 1e6}] us"
    }
    set done [::lulwilk::wave::crossing $times [::lulwilk::wave::column $wave v(cal_done)] 0.5 rise]
    dict set result length [expr {$done - 20e-9}]
    dict set result reversals $reversals
    puts "$name: code [dict get $result code], pedestal [dict get $result pedestal], ZERO [dict get $result zero], cal_fail [dict get $result cal_fail], trials [join $trials ,]"
    return $result
}

# Trim code from the bit levels at one sample of a wave
proc ::lulwilk::channel::trim_at {wave index supply} {
    set code 0
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set level [expr {[lindex [::lulwilk::wave::column $wave v(t$bit)] $index] / $supply}]
        if {min(abs($level), abs($level - 1)) > 0.05} {
            error "trim bit $bit reads [format %.3f $level] of the supply, neither 0 nor 1"
        }
        set code [expr {2 * $code + ($level > 0.5)}]
    }
    return $code
}

# Data word at one sample of a wave, every bit 0 or 1
proc ::lulwilk::channel::word_at {wave index} {
    set word 0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level [lindex [::lulwilk::wave::column $wave v(data$bit)] $index]
        if {min(abs($level), abs($level - 1)) > 0.01} {
            error "data bit $bit reads $level, neither 0 nor 1"
        }
        set word [expr {2 * $word + ($level > 0.5)}]
    }
    return $word
}

# Characterise the blocks, write the model's parameters, and run the controller's
# calibration on the model; the model then converts the listed levels
proc ::lulwilk::channel::calibrate {{levels {}}} {
    lassign [::lulwilk::spice::inputs] header netlist folder
    set parameters [characterise]
    set path [::lulwilk::model::write [file join $folder channel.params] $parameters]

    set found [::lulwilk::model::run $folder calibration $path [dict create levels $levels]]
    puts "model calibration kept code [dict get $found code], pedestal [dict get $found pedestal], ZERO [dict get $found zero]"
    return [dict merge $found [dict create parameters $parameters path $path]]
}

# Figures every command bench prints about its characterisation and calibration
proc ::lulwilk::channel::report {calibration} {
    set parameters [dict get $calibration parameters]
    set delays [join [dict get $parameters delay]]
    foreach key {code pedestal zero cal_fail} {
        puts "$key = [dict get $calibration $key]"
    }
    puts [format "wake_model_us = %.3f" [expr {[dict get $parameters wake] * 1e6}]]
    puts [format "comp_offset_mv = %.3f" [expr {[dict get $parameters offset] * 1e3}]]
    puts [format "follower_headroom_mv = %.1f" [expr {[dict get $parameters margin] * 1e3}]]
    puts [format "comp_delay_ns = %.2f" [expr {[lindex [::lulwilk::wave::worst $delays max] 1] * 1e9}]]
    puts [format "comp_delay_change_ns = %.2f" [expr {([lindex [::lulwilk::wave::worst $delays max] 1] - \
        [lindex [::lulwilk::wave::worst $delays min] 1]) * 1e9}]]
}
