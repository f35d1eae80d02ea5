# Device cells from the kit's generators

# Paint in integer nanometres on the 5 nm grid
proc um {nm} { return [format "%.3fum" [expr {$nm / 1000.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc shift {r dx dy} {
    lassign $r a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw a tap strip with its contact row under a row of devices of kind n or p, its
# metal1 running from xm to its right end
proc tap {kind x1 x2 xm y} {
    if {$kind eq "n"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y + 600}]
    rect $contact [expr {$x1 + 200}] [expr {$y + 215}] [expr {$x2 - 200}] [expr {$y + 385}]
    rect locali [expr {$x1 + 100}] [expr {$y + 135}] [expr {$x2 - 100}] [expr {$y + 465}]
    rect mcon [expr {$x1 + 200}] [expr {$y + 215}] [expr {$x2 - 200}] [expr {$y + 385}]
    rect metal1 $xm [expr {$y + 120}] $x2 [expr {$y + 480}]
}

# Bus field on the left, one metal2 line a net bus_pitch apart, with the rows to its right
proc bus_field {nets pitch} {
    global bus_x bus_reach row_start
    set bus_x [dict create]
    set x 1000
    foreach net $nets {
        dict set bus_x $net $x
        incr x $pitch
    }
    set row_start [expr {$x + 2000}]
    set bus_reach [dict create]
}

# Carry a terminal up to its track: a metal1 landing on the pad's top end (a source or
# drain) or on the gate contact with a stub, a via, a metal2 riser at rx and a via on
# the track at ty. Returns the landing's bottom edge.
proc terminal_riser {rx what pad ty} {
    global landing riser track
    set half [expr {$landing / 2}]
    lassign $pad a b c d
    if {$what eq "pad"} {
        set ly [expr {$d - $landing}]
        rect metal1 [expr {min($a, $rx - $half)}] $ly [expr {max($c, $rx + $half)}] $d
    } else {
        set ly $b
        rect metal1 [expr {min($a, $rx - $half)}] $b [expr {max($c, $rx + $half)}] $d
        rect metal1 [expr {$rx - $half}] $b [expr {$rx + $half}] [expr {$b + $landing}]
    }
    rect via1 [expr {$rx - 130}] [expr {$ly + 30}] [expr {$rx + 130}] [expr {$ly + 290}]
    rect metal2 [expr {$rx - $riser / 2}] $ly [expr {$rx + $riser / 2}] [expr {$ty + $track}]
    rect via1 [expr {$rx - 130}] [expr {$ty + 30}] [expr {$rx + 130}] [expr {$ty + 290}]
    return $ly
}

# Generate a device once into the scratch cell, with no guard ring and, for a
# transistor, its gate contacts on top unless the arguments say otherwise
proc generate {key type args} {
    global devices
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    if {[string match *fet* $type]} {
        dict set parameters topc 1
        dict set parameters botc 0
    }
    foreach {name value} $args { dict set parameters $name $value }
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $key {*}$parameters
    dict set devices $key cell [instance list celldef $key]
}

# Layers of a written cell, each a list of rectangles in nanometres
proc read_mag {file} {
    set layers [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 5}] [expr {$y1 * 5}] [expr {$x2 * 5}] [expr {$y2 * 5}]]
        }
    }
    close $handle
    return $layers
}

# Layers, outline, gate contacts and terminal pads of every generated device, each
# contact grown to the metal1 landing around it
proc read_devices {} {
    global devices
    dict for {key info} $devices {
        set layers [read_mag [dict get $info cell].mag]
        dict set devices $key layers $layers
        set drawn {}
        dict for {layer rects} $layers {
            if {$layer ni {checkpaint properties end}} { lappend drawn {*}$rects }
        }
        dict set devices $key outline [bounds $drawn]
        set gates {}
        set pads {}
        set polycont [expr {[dict exists $layers polycont] ? [dict get $layers polycont] : {}}]
        if {[dict exists $layers viali]} {
            foreach r [dict get $layers viali] {
                lassign $r a b c d
                if {[lsearch -exact [lmap p $polycont {overlaps $p $r}] 1] >= 0} {
                    lappend gates [list [expr {$a - 60}] [expr {$b - 30}] [expr {$c + 60}] [expr {$d + 30}]]
                } else {
                    lappend pads [list [expr {$a - 30}] [expr {$b - 60}] [expr {$c + 30}] [expr {$d + 60}]]
                }
            }
        }
        dict set devices $key gates [lsort -real -index 0 $gates]
        dict set devices $key pads [lsort -real -index 0 $pads]
    }
}

# Take the generated cells out of the scratch cell once read
proc clear_scratch {} {
    global devices
    foreach key [dict keys $devices] {
        select cell $key
        delete
    }
}
