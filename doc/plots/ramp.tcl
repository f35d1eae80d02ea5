#!/usr/bin/env tclsh
# Ramp at three trim codes

source [file join [file dirname [file normalize [info script]]] plot.tcl]

set codes {0 64 127}
set span 4.5e-6

lassign [::plot::arguments "tclsh doc/plots/ramp.tcl RUN COMMIT (RUN holds channel.params)"] folder commit
set name [::plot::run_name $folder $commit]
set path [file join $folder channel.params]
puts "reading $path"
set lines [::plot::read_lines $path]

# Read the model's parameter file
proc garbled {path number text} {
    ::plot::fail "$path line $number: cannot read '[string range $text 0 60]'"
}

if {[lindex $lines 0] ne "lw_channel_model 2"} {
    garbled $path 1 [lindex $lines 0]
}
set number 1
foreach key {reset wake step} {
    set line [lindex $lines $number]
    incr number
    if {![regexp "^$key (\\S+)$" $line -> value] || ![string is double -strict $value]} {
        garbled $path $number $line
    }
    set parameter($key) $value
}
set line [lindex $lines $number]
incr number
if {![regexp {^ramp 8 (\d+)$} $line -> points] || $points < 2} {
    garbled $path $number $line
}
foreach code {0 1 2 4 8 16 32 64} {
    set line [lindex $lines $number]
    incr number
    set values [lassign [regexp -all -inline {\S+} $line] found]
    if {$found ne $code || [llength $values] != $points} {
        garbled $path $number $line
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            garbled $path $number $line
        }
    }
    set ramp($code) $values
}
foreach curve {signal replica delay} {
    set line [lindex $lines $number]
    incr number
    if {![regexp "^$curve (\\d+)$" $line -> count]} {
        garbled $path $number $line
    }
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $number]
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            garbled $path $number $line
        }
    }
}
if {[regexp {^offset (\S+)$} [lindex $lines $number] -> value] && [string is double -strict $value]} {
    incr number
}
if {[lindex $lines $number] ne "end" || $number != [llength $lines] - 1} {
    garbled $path [expr {$number + 1}] [lindex $lines $number]
}

# Build each code's ramp from code 0 and the bits it sets
set step $parameter(step)
set last [expr {min($points - 1, int(round($span / $step)))}]
set stride [expr {max(1, $last / 500)}]
set blocks {}
foreach code $codes {
    set rows {}
    for {set index 0} {$index <= $last} {incr index $stride} {
        set base [lindex $ramp(0) $index]
        set level $base
        foreach bit {1 2 4 8 16 32 64} {
            if {$code & $bit} {
                set level [expr {$level + [lindex $ramp($bit) $index] - $base}]
            }
        }
        lappend rows [list [format %.4f [expr {$index * $step * 1e6}]] [format %.5f $level]]
    }
    lappend blocks $rows
    puts [format "code %3d: %.4f V at %.2f us" $code [lindex $rows end 1] [lindex $rows end 0]]
}

# Plot them
set data [::plot::data $blocks]
set plots [join [lmap code $codes index {0 1 2} {
    format {'%s' index %d with lines linewidth 2 title 'code %d'} $data $index $code
}] ", "]
set right [expr {$span * 1e6}]
set listed [join $codes ", "]
set script [subst -nocommands {
set title "Ramp from its release at trim codes $listed\\nmodel parameters of the $name"
set xlabel "time from release (\u00b5s)"
set ylabel "ramp (V)"
set xrange [0:$right]
set grid
set key top left
plot $plots
}]
::plot::gnuplot $script [file join $::plot::here ramp.png]
