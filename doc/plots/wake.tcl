#!/usr/bin/env tclsh
# Wake-up of the bias and ramp currents

source [file join [file dirname [file normalize [info script]]] plot.tcl]

# PD falls at 1 us in benches/dev/wake_plot.sp
set fall 1e-6
set span 2.5e-6
set probes {
    i(vsense_follow) {follower pair supply}
    i(vsense_cmp)  {comparator supply}
    i(vsense_ref)  {slope reference bias}
    i(vrst)        {ramp current}
}

lassign [::plot::arguments "tclsh doc/plots/wake.tcl RUN COMMIT (RUN holds wake_currents.dat)"] folder commit
set name [::plot::run_name $folder $commit]
set path [file join $folder wake_currents.dat]
puts "reading $path"
set lines [::plot::read_lines $path]

# Read the currents against time
set header [regexp -all -inline {\S+} [lindex $lines 0]]
if {$header ne [list time {*}[dict keys $probes]]} {
    ::plot::fail "$path: the header is '[lindex $lines 0]', not time and [join [dict keys $probes] {, }]"
}
set rows {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set row [regexp -all -inline {\S+} $line]
    if {[llength $row] != [llength $header]} {
        ::plot::fail "$path line $number: cannot read '$line'"
    }
    foreach value $row {
        if {![string is double -strict $value]} {
            ::plot::fail "$path line $number: cannot read '$line'"
        }
    }
    lappend rows $row
}
if {[llength $rows] < 10 || [lindex $rows end 0] < $fall + $span} {
    ::plot::fail [format "%s ends before %.1f us" $path [expr {($fall + $span) * 1e6}]]
}

# Normalise each current to its final value and find where it last leaves 1 %
set blocks {}
set titles {}
set column 1
foreach {probe title} $probes {
    set final [expr {abs([lindex $rows end $column])}]
    if {$final < 0.2e-6} {
        ::plot::fail "$probe ends at [format %.3g $final] A: the chain did not wake"
    }
    set settled 0.0
    set peak 0.0
    set block {}
    foreach row $rows {
        set time [lindex $row 0]
        set ratio [expr {abs([lindex $row $column]) / $final}]
        set peak [expr {max($peak, $ratio)}]
        if {abs($ratio - 1.0) > 0.01} {
            set settled [expr {$time - $fall}]
        }
        if {$time >= $fall - 0.1e-6 && $time <= $fall + $span} {
            lappend block [list [format %.5f [expr {($time - $fall) * 1e6}]] [format %.5f $ratio]]
        }
    }
    puts [format "%-22s final %.3f uA, peak %.1f times, within 1 %% from %.3f us" \
        $title [expr {$final * 1e6}] $peak [expr {$settled * 1e6}]]
    lappend blocks $block
    lappend titles [format "%s, %.2f \u00b5s" $title [expr {$settled * 1e6}]]
    incr column
}

# Plot the whole rise above and the 1 % band below
set data [::plot::data $blocks]
set plots [join [lmap title $titles index {0 1 2 3} {
    format {'%s' index %d with lines linewidth 1.5 title '%s'} $data $index $title
}] ", "]
set right [expr {$span * 1e6}]
set script [subst -nocommands {
set multiplot layout 2,1 title "Currents after PD falls, normalised to their final values, $name"
set grid
set xrange [-0.1:$right]
set key top right
set ylabel "I / I(final)"
set yrange [0:3]
set object 1 rectangle from graph 0, first 0.99 to graph 1, first 1.01 behind fillcolor rgb "#dddddd" fillstyle solid 1.0 noborder
plot $plots
set key off
set xlabel "time from the fall of PD (\u00b5s)"
set yrange [0.95:1.05]
set ytics 0.01
plot $plots
unset multiplot
}]
::plot::gnuplot $script [file join $::plot::here wake.png]
