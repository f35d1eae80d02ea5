# Analog channel runs and characterisation

namespace eval ::lulwilk::channel {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable wakeCycles 375
    variable holdCycles 2
    variable resultCycles 3
    variable period $::lulwilk::count::period
    variable wake [expr {$wakeCycles * $period}]
    variable window [expr {($::lulwilk::count::pedestal + $::lulwilk::count::window + $resultCycles) * $period}]
    variable zeroLevel 0.25
    variable refLevel 0.70
    variable resetLevel 0.23
    variable step 5n
    variable probes {v(xch.ramp) v(xch.vhold) v(xch.vf_sig) v(xch.vf_ramp) v(cmp)}
    variable followerSources {xfsig xframp}
    variable delayCode 127
    variable delayLevels {0.25 0.42 0.58 0.74}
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
        "RZERO vzero_s vzero 1k" \
        "VREFS vref_s 0 $::lulwilk::channel::refLevel" \
        "RREF vref_s vref 1k" \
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

# One analog conversion: wake with a switch closed, hold, release the ramp
proc ::lulwilk::channel::conversion_deck {code select level dataPath} {
    variable wake
    variable window
    set release [release_time]
    set stop [expr {$release + $window}]
    set switches {}
    foreach name {s_sig s_zero s_ref} {
        set steps [expr {$name eq $select ? [list 1e-9 1 $wake 0] : {}}]
        lappend switches [control $name $steps]
    }
    return [join [list \
        [preamble "analog conversion at code $code on $select"] \
        "VSIGS vsig_s 0 $level" \
        "RSIG vsig_s vsig 5k" \
        [wake_source] \
        {*}$switches \
        [control ramp_rst [list 0.5e-9 1 $release 0]] \
        [trim_bits $code] \
        [instance] \
        "" \
        ".control" \
        "save [join $::lulwilk::channel::probes { }]" \
        "tran $::lulwilk::channel::step [format %.4fn [expr {$stop * 1e9}]]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dataPath [join $::lulwilk::channel::probes { }]" \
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
proc ::lulwilk::channel::convert {name code select level} {
    lassign [::lulwilk::spice::inputs] header netlist folder
    set data [file join $folder $name.dat]
    file delete $data
    ::lulwilk::spice::run $folder $name [conversion_deck $code $select $level $data]
    return [::lulwilk::wave::read $data]
}

# Count of one analog conversion, counted at 4 ns in Tcl
proc ::lulwilk::channel::count {name code select level} {
    set release [release_time]
    set wave [convert $name $code $select $level]
    return [::lulwilk::count::from_crossing [edge $wave $release] $release]
}

# Comparator delay from the followers' crossing to the returned edge, as a
# {common delay} pair, where common is the signal follower's level
proc ::lulwilk::channel::delay_point {wave release} {
    set times [::lulwilk::wave::column $wave time]
    set signal [::lulwilk::wave::column $wave v(xch.vf_sig)]
    set replica [::lulwilk::wave::column $wave v(xch.vf_ramp)]
    set difference [lmap a $replica b $signal {expr {$a - $b}}]
    set cross [::lulwilk::wave::crossing $times $difference 0 rise $release]
    set edge [edge $wave $release]
    if {$edge eq "none"} {
        error "the comparator never fired"
    }
    set common [::lulwilk::predict::interpolate [lmap t $times v $signal {list $t $v}] $cross]
    return [list $common [expr {$edge - $cross}]]
}

# Comparator delay against common mode, every point taken at one code.
# The offset part of the delay scales with 1/slope, and it cancels in ref - zero
# only if both are taken at one slope. The code is the top one, whose ramp passes
# the top level inside the window at every corner. Each point is a conversion of
# the same channel deck, so a mismatch sample keeps its draws.
proc ::lulwilk::channel::delays {code levels} {
    set release [release_time]
    set found {}
    foreach level $levels {
        set name delay[format %.0f [expr {$level * 1e3}]]
        set point [delay_point [convert $name $code s_sig $level] $release]
        puts [format "%s: comparator delay %.2f ns at %.3f V (code %d)" $name [expr {[lindex $point 1] * 1e9}] [lindex $point 0] $code]
        lappend found $point
    }
    return [lsort -real -index 0 $found]
}

# Follower transfer curves: the held level and the reset level ramped together.
# A slow transient after the wake stands in for a DC sweep, whose start-up latches
# make every point a gmin-stepping search.
proc ::lulwilk::channel::follower_deck {dataPath} {
    variable wake
    variable followerSources
    set vectors {v(xch.vhold) v(xch.vf_sig) v(xch.ramp) v(xch.vf_ramp)}
    foreach follower $followerSources {
        foreach parameter {vds vdsat} {
            lappend vectors "@m.xch.$follower.xmc.msky130_fd_pr__pfet_01v8\[$parameter\]"
        }
    }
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
        "tran 10n [format %.1fn [expr {($wake + 6e-6) * 1e9}]]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $dataPath [join $vectors { }]" \
        ".endc" \
        ".end"] \n]
}

# Curves {in out} of both followers from 0.23 to 0.80 V, and the least
# saturation margin (|Vds| less Vdsat) of their current sources over the sweep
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

    # Current sources' margin
    set margins [dict create]
    foreach follower $followerSources {
        set vds [::lulwilk::wave::column $wave "@m.xch.$follower.xmc.msky130_fd_pr__pfet_01v8\[vds\]"]
        set vdsat [::lulwilk::wave::column $wave "@m.xch.$follower.xmc.msky130_fd_pr__pfet_01v8\[vdsat\]"]
        set least Inf
        foreach time $times drain $vds saturation $vdsat {
            if {$time >= $wake + 50e-9} {
                set least [expr {min($least, abs($drain) - $saturation)}]
            }
        }
        dict set margins $follower $least
    }
    lappend curves [::lulwilk::wave::worst $margins min]
    return $curves
}

# Ramps at code 0 and each bit alone, each with a held level, then the comparator
# delay at one code
proc ::lulwilk::channel::characterise {} {
    variable delayCode
    variable delayLevels
    set release [release_time]
    set ramps [dict create]
    set held {}
    set levels {0 0.25 1 0.30 2 0.35 4 0.40 8 0.45 16 0.50 32 0.55 64 0.60}
    foreach {code level} $levels {
        set wave [convert ramp$code $code s_sig $level]
        set times [::lulwilk::wave::column $wave time]
        dict set ramps $code [list $times [::lulwilk::wave::column $wave v(xch.ramp)]]

        # Held level against the input, after the hold step
        set hold [::lulwilk::predict::interpolate [lmap t $times v [::lulwilk::wave::column $wave v(xch.vhold)] {list $t $v}] $release]
        lappend held [list $level $hold]
        puts [format "ramp%d: level %.3f V held %.5f V" $code $level $hold]
    }
    set delays [delays $delayCode $delayLevels]
    lassign [followers] fsig framp margin
    puts [format "follower current sources: least saturation margin %.1f mV (%s)" [expr {[lindex $margin 1] * 1e3}] [lindex $margin 0]]

    # Signal path from the input level through the hold step
    set path {}
    foreach point [lsort -real -index 0 $held] {
        lassign $point level hold
        if {$level >= [lindex $fsig 0 0] && $hold <= [lindex $fsig end 0]} {
            lappend path [list $level [::lulwilk::predict::interpolate $fsig $hold]]
        }
    }
    set path [extend $path $fsig]
    set model [::lulwilk::predict::model $ramps $release $path $framp $delays]
    dict set model margin [lindex $margin 1]
    return $model
}

# Extend the held-level curve beyond its points with the follower's own shape
proc ::lulwilk::channel::extend {path fsig} {
    lassign [lindex $path 0] lowLevel lowOut
    lassign [lindex $path end] highLevel highOut
    set lowShift [expr {$lowOut - [::lulwilk::predict::interpolate $fsig $lowLevel]}]
    set highShift [expr {$highOut - [::lulwilk::predict::interpolate $fsig $highLevel]}]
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
# The bench writes the trim code and ZERO through the register port, then triggers once.
# select is 0 for the signal, 1 for the zero level and 2 for the reference.
# The trigger rises at trigger (on a 4 ns boundary), so the controller takes it 2 ns later.
proc ::lulwilk::channel::cosim_deck {code zeroWord select level trigger} {
    variable wake
    variable holdCycles
    variable period
    variable window
    set taken [expr {$trigger + $period / 2}]
    set done [expr {$taken + $wake + $holdCycles * $period + $window}]
    set readResult [expr {$done + 70e-9}]
    set switchRead [expr {$done + 90e-9}]
    set readRaw [expr {$done + 180e-9}]
    set stop [expr {$done + 200e-9}]
    set asleep [expr {max(0.0, $trigger - 100e-9)}]
    set ns [lmap time [list $trigger [expr {$trigger + 40e-9}] $readResult $switchRead $readRaw $stop $asleep] {format %.1fn [expr {$time * 1e9}]}]
    lassign $ns trigRise trigFall resultAt readAt rawAt stopAt asleepAt
    set inputs [list d_rst_n d_trig d_sel1 d_sel0 d_low d_cmp d_write]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lappend inputs [expr {($code >> $bit) & 1 ? "d_one" : "d_low"}]
    }
    lappend inputs d_write
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend inputs [expr {($zeroWord >> $bit) & 1 ? "d_one" : "d_low"}]
    }
    lappend inputs d_low d_read
    set selLevels [list [expr {($select >> 1) & 1}] [expr {$select & 1}]]

    return [join [list \
        [preamble "whole-channel conversion at code $code, ZERO $zeroWord, select $select"] \
        "VSIGS vsig_s 0 $level" \
        "RSIG vsig_s vsig 5k" \
        "" \
        "* controller under Icarus, its clock inside" \
        ".model controller d_cosim simulation=\"ivlng\" sim_args=\[\"./lw_cosim.vvp\"\] delay=10p" \
        "actrl \[[join $inputs { }]\]" \
        "+ \[d_pd d_ramp_rst d_s_sig d_s_zero d_s_ref d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0" \
        "+ d_done d_busy d_ovf d_missed d_cal_done d_cal_fail" \
        "+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0\] controller" \
        "" \
        "* bench strobes with real edges" \
        "VLOW a_low 0 0" \
        "VONE a_one 0 PWL(0 0 40n 0 40.1n {vdd})" \
        "VRST_N a_rst_n 0 PWL(0 0 20n 0 20.1n {vdd})" \
        "VWRITE a_write 0 PWL(0 0 60n 0 60.1n {vdd} 68n {vdd} 68.1n 0)" \
        "VTRIG a_trig 0 PWL(0 0 $trigRise 0 [format %.1fn [expr {$trigger * 1e9 + 0.1}]] {vdd} $trigFall {vdd} [format %.1fn [expr {$trigger * 1e9 + 40.1}]] 0)" \
        "VSEL1 a_sel1 0 [expr {[lindex $selLevels 0] ? "{vdd}" : 0}]" \
        "VSEL0 a_sel0 0 [expr {[lindex $selLevels 1] ? "{vdd}" : 0}]" \
        "VREAD a_read 0 PWL(0 0 $readAt 0 [format %.1fn [expr {$switchRead * 1e9 + 0.1}]] {vdd})" \
        ".model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)" \
        "ain \[a_low a_one a_rst_n a_write a_trig a_sel1 a_sel0 a_read cmp\]" \
        "+ \[d_low d_one d_rst_n d_write d_trig d_sel1 d_sel0 d_read d_cmp\] in_bridge" \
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
        "+ \[pd ramp_rst s_sig s_zero s_ref t0 t1 t2 t3 t4 t5 t6\] out_bridge" \
        ".model word_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)" \
        "aword \[d_done d_ovf d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0\]" \
        "+ \[done ovf data9 data8 data7 data6 data5 data4 data3 data2 data1 data0\] word_bridge" \
        "" \
        [instance] \
        "" \
        ".control" \
        "save v(done) v(ovf) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(cmp) v(pd) v(vdda) i(VDDA)" \
        "tran $::lulwilk::channel::step $stopAt" \
        "let data = 512*v(data9) + 256*v(data8) + 128*v(data7) + 64*v(data6) + 32*v(data5) + 16*v(data4) + 8*v(data3) + 4*v(data2) + 2*v(data1) + v(data0)" \
        "meas tran result_word find data at=$resultAt" \
        "meas tran raw_word find data at=$rawAt" \
        "meas tran ovf_flag find v(ovf) at=$rawAt" \
        "meas tran done_flag find v(done) at=$rawAt" \
        "meas tran sleep_current avg i(VDDA) from=$asleepAt to=$trigRise" \
        "let pd_start = v(pd)\[0\] / v(vdda)\[0\]" \
        "echo \"result_word = \$&result_word\"" \
        "echo \"raw_word = \$&raw_word\"" \
        "echo \"ovf_flag = \$&ovf_flag\"" \
        "echo \"done_flag = \$&done_flag\"" \
        "echo \"sleep_current = \$&sleep_current\"" \
        "echo \"pd_start = \$&pd_start\"" \
        "rusage time" \
        ".endc" \
        ".end"] \n]
}

# Raw, result, overflow and the VDDA current drawn before the trigger, read from
# a whole-channel log. A value that is missing, unknown or between codes fails,
# and so does a channel that starts awake or never finishes.
proc ::lulwilk::channel::outcome {name text} {
    set values [::lulwilk::spice::values $text {result_word raw_word ovf_flag done_flag sleep_current pd_start}]

    # Check the start and the flags
    if {[dict get $values pd_start] < 0.9} {
        error "$name: PD starts at [dict get $values pd_start] of VDDA, so the channel starts awake"
    }
    foreach key {done_flag ovf_flag} {
        set value [dict get $values $key]
        if {min(abs($value), abs($value - 1)) > 0.01} {
            error "$name: $key reads $value, neither low nor high"
        }
    }
    if {[dict get $values done_flag] < 0.5} {
        error "$name: the controller never finished its conversion"
    }

    # Read the words
    set words {}
    foreach key {raw_word result_word} {
        set value [dict get $values $key]
        if {abs($value - round($value)) > 0.01} {
            error "$name: $key reads $value, between codes"
        }
        lappend words [expr {int(round($value))}]
    }
    lassign $words raw result
    return [dict create raw $raw result $result ovf [expr {[dict get $values ovf_flag] > 0.5}] \
        sleep_current [expr {-[dict get $values sleep_current]}]]
}

# Run one whole-channel conversion and return its outcome
proc ::lulwilk::channel::cosim {name code zeroWord select level {trigger 100e-9}} {
    variable root
    lassign [::lulwilk::spice::inputs] header netlist folder
    set compiled [file join $root build rtl lw_cosim.vvp]
    if {![file readable $compiled]} {
        error "the compiled controller $compiled is missing: run make"
    }
    file delete [file join $folder lw_cosim.vvp]
    file link -symbolic [file join $folder lw_cosim.vvp] $compiled
    set text [::lulwilk::spice::run $folder $name [cosim_deck $code $zeroWord $select $level $trigger]]
    set found [outcome $name $text]
    set cpu [regexp -inline {Total analysis time \(seconds\) = ([0-9.]+)} $text]
    puts [format "%s: raw %d result %d ovf %d, %.3f uA asleep (%s s of analysis)" $name [dict get $found raw] \
        [dict get $found result] [dict get $found ovf] [expr {[dict get $found sleep_current] * 1e6}] [lindex $cpu 1]]
    return $found
}

# Characterise the blocks, then search the trim code on the prediction
proc ::lulwilk::channel::calibrate {} {
    variable zeroLevel
    variable refLevel
    set model [characterise]
    set found [::lulwilk::count::search [list ::lulwilk::predict::pair $model $zeroLevel $refLevel]]
    puts "search kept code [dict get $found code] (tried [dict get $found tried])"
    return [dict merge $found [dict create model $model]]
}

# ZERO: the raw count of a whole-channel zero conversion at a code
proc ::lulwilk::channel::zero_word {code} {
    variable zeroLevel
    set zero [cosim zero $code 0 1 $zeroLevel]
    if {[dict get $zero ovf]} {
        error "the zero conversion at code $code overflowed"
    }
    return [dict get $zero raw]
}

# Figures every command bench prints about its characterisation
proc ::lulwilk::channel::report {calibration} {
    set model [dict get $calibration model]
    set delays [join [dict get $model delay]]
    puts "code = [dict get $calibration code]"
    puts "cal_fail = [dict get $calibration cal_fail]"
    puts [format "follower_margin_mv = %.1f" [expr {[dict get $model margin] * 1e3}]]
    puts [format "comp_delay_ns = %.2f" [expr {[lindex [::lulwilk::wave::worst $delays max] 1] * 1e9}]]
}
