# lw_follower_pair layout

source layout/devices.tcl

# Work in the block's own folder, relative to the project root
set work build/lw_follower_pair/magic
set out ../../layout
file mkdir $work build/layout
cd $work
puts "lw_follower_pair: drawing in $work"

proc via1_at {x y} { rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}] }

# Metal and via sizes
set landing 320
set riser 320
set riser_pitch 600
set track 320
set track_pitch 620
set bus_pitch 640

# Generate each device once from the kit's generators
cellname rename (UNNAMED) lw_follower_pair_scratch
load lw_follower_pair_scratch
set devices [dict create]

# Four real fingers of a follower and a dummy finger at each end
generate follow sky130_fd_pr__pfet_01v8 w 12.5 l 0.2 nf 6
generate source sky130_fd_pr__pfet_01v8 w 12 l 3
generate p_min sky130_fd_pr__pfet_01v8 w 1 l 0.15
generate n_min sky130_fd_pr__nfet_01v8 w 0.42 l 0.15
writeall force

# Read the pads and outline of each generated device
read_devices

# Clear the scratch cell
clear_scratch

# Build the top cell
cellname rename lw_follower_pair_scratch lw_follower_pair
load lw_follower_pair

proc place {key x y} {
    global devices
    box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $devices $key cell] child 0 0
}

proc center {r} {
    lassign $r a b c d
    return [expr {($a + $c) / 2 / 5 * 5}]
}

# Bus field on the left, one metal2 line a net
# IN_SIG's bus is nearest the block, so no other net's track passes under it, with VSS
# beside it. OUT_RAMP and OUT_SIG lie between PD and PDB, so both outputs see alike
# neighbours.
set bus_list {IN_RAMP VDDA IB_SIG IB_RAMP PD OUT_RAMP OUT_SIG PDB VSS IN_SIG}
bus_field $bus_list $bus_pitch

# Run a metal1 track from its bus to x2
proc track_to_bus {net y x2} {
    global bus_x bus_reach track
    set xb [dict get $bus_x $net]
    rect metal1 [expr {$xb - 160}] $y $x2 [expr {$y + $track}]
    via1_at $xb [expr {$y + $track / 2}]
    dict lappend bus_reach $net $y [expr {$y + $track}]
}

# Draw a tap strip with its contact row, its metal1 run to the tap net's bus
proc tap {kind x1 x2 y net} {
    global bus_x bus_reach
    if {$kind eq "n"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y + 600}]
    rect $contact [expr {$x1 + 200}] [expr {$y + 215}] [expr {$x2 - 200}] [expr {$y + 385}]
    rect locali [expr {$x1 + 100}] [expr {$y + 135}] [expr {$x2 - 100}] [expr {$y + 465}]
    rect mcon [expr {$x1 + 200}] [expr {$y + 215}] [expr {$x2 - 200}] [expr {$y + 385}]
    set xb [dict get $bus_x $net]
    rect metal1 [expr {$xb - 160}] [expr {$y + 120}] $x2 [expr {$y + 480}]
    via1_at $xb [expr {$y + 300}]
    dict lappend bus_reach $net [expr {$y + 120}] [expr {$y + 480}]
}

# Draw a row of single-finger devices on a tap strip, every other terminal carried up
# on metal2 to its metal1 track (items are {key source drain gate dummy}, tracks listed
# from the bottom)
proc row {kind y items gap tapnet tracks} {
    global devices row_start riser_pitch landing riser track track_pitch
    set x $row_start
    set placed {}
    set top 0
    foreach item $items {
        lassign $item key source drain gate dummy
        lassign [dict get $devices $key outline] ox1 oy1 ox2 oy2
        set dx [expr {$x - $ox1}]
        set dy [expr {$y + 900 - $oy1}]
        place $key $dx $dy
        lappend placed [list $key $dx $dy $source $drain $gate $dummy]
        set top [expr {max($top, $dy + $oy2)}]
        set x [expr {$dx + $ox2 + $gap}]
    }
    set row_end [expr {$x - $gap}]

    # Collect terminals, dropping the tap net's pads into the tap strip
    set terminals {}
    foreach device $placed {
        lassign $device key dx dy source drain gate dummy
        set pads [lmap p [dict get $devices $key pads] {shift $p $dx $dy}]
        set gate_pad [shift [lindex [dict get $devices $key gates] 0] $dx $dy]
        foreach pad $pads net [list $source $drain] {
            lassign $pad a b c d
            if {$net eq $tapnet} {
                rect metal1 $a [expr {$y + 300}] $c $d
            } else {
                lappend terminals [list [center $pad] pad $pad $net]
            }
        }
        if {$dummy} {
            # tie a dummy's gate to its own source
            lassign [lindex $pads 0] a b c d
            lassign $gate_pad ga gb gc gd
            rect metal1 $a $b [expr {$ga + 200}] $gd
            continue
        }
        lappend terminals [list [center $gate_pad] gate $gate_pad $gate]
    }

    # Place risers left to right
    set terminals [lsort -integer -index 0 $terminals]
    set last -1000000
    set assigned {}
    foreach terminal $terminals {
        set rx [expr {max([lindex $terminal 0], $last + $riser_pitch)}]
        set last $rx
        lappend assigned [linsert $terminal 0 $rx]
    }

    # Stack the tracks above the tallest device
    set ty [expr {$top + 600}]
    set track_y [dict create]
    foreach net $tracks {
        dict set track_y $net $ty
        incr ty $track_pitch
    }

    # Draw landings, vias and risers
    set reach [dict create]
    foreach terminal $assigned {
        lassign $terminal rx desired what pad net
        terminal_riser $rx $what $pad [dict get $track_y $net]
        dict set reach $net $rx
    }

    # Draw the tap and the tracks
    tap $kind [expr {$row_start - 400}] [expr {$row_end + 400}] $y $tapnet
    dict for {net tyn} $track_y {
        track_to_bus $net $tyn [expr {[dict get $reach $net] + 160}]
    }
    return [list $ty $row_end]
}

# Power-down switches and inverter, NMOS, at the bottom
set items {
    {n_min VSS OUT_SIG PD 0}
    {n_min VSS PDB PD 0}
    {n_min VSS OUT_RAMP PD 0}
}
lassign [row n 0 $items 1200 VSS {PD OUT_SIG OUT_RAMP PDB}] y

# Follower groups
# Each follower's body is its own source, so each needs a well of its own, and the two
# cannot share one row of fingers. They are interleaved a well group at a time instead,
# A | B | B | A with the groups of each follower joined on metal, which keeps the signal
# and replica fingers on one centroid. The replica's two groups get wells of their own
# too, so both outputs carry the same well and tap, mirrored about the centre.
set groups {{SIG left} {RAMP left} {RAMP right} {SIG right}}
set tap_width 600
set tap_gap 250
set well_gap 1800
set straps {OUT_SIG 2500 VSS 0 OUT_RAMP -2500}

# Levels from the device centre, mirrored above and below
# IN_SIG floats on the hold capacitor while the ramp runs, so nothing that moves with the
# ramp may run beside it. The replica's gates join across the middle and leave below,
# the signal's join beside the block and on the track above, and grounded shields and
# walls lie between the two.
set key follow
lassign [dict get $devices $key outline] ox1 oy1 ox2 oy2
set run_offset [expr {[lindex [dict get $devices $key gates] 1 3] + 230}]
set shield_offset [expr {$run_offset + $track_pitch}]
set input_offset [expr {$shield_offset + $track_pitch}]
set ramp_offset [expr {$input_offset + $track_pitch}]
set output_offset [expr {$ramp_offset + $track_pitch}]
set yc [expr {$y + 400 + $output_offset + $track}]
set high_sig [expr {$yc + $input_offset}]
set low_ramp [expr {$yc - $ramp_offset - $track}]
set low_out [expr {$yc - $output_offset - $track}]

set x $row_start
set bars {}
set spans {}
foreach group $groups {
    lassign $group side taps

    # Place the device between its taps
    set tap_x {}
    if {"left" in $taps} {
        lappend tap_x $x
        set dx [expr {$x + $tap_width + $tap_gap - $ox1}]
    } else {
        set dx [expr {$x + $tap_gap - $ox1}]
    }
    place $key $dx $yc
    set x_end [expr {$dx + $ox2 + $tap_gap}]
    if {"right" in $taps} {
        lappend tap_x $x_end
        incr x_end $tap_width
    }
    lappend spans [list $x $x_end]
    set pads [lmap p [dict get $devices $key pads] {shift $p $dx $yc}]
    set gates [lmap g [dict get $devices $key gates] {shift $g $dx $yc}]
    lassign [lindex $pads 0] a diff_bottom c diff_top

    # Draw the well and its taps, each tap tied to the source strap
    set out_y [expr {$yc + [dict get $straps OUT_$side]}]
    foreach tx $tap_x {
        set tx2 [expr {$tx + $tap_width}]
        rect nsd $tx $diff_bottom $tx2 $diff_top
        rect nsc [expr {$tx + 215}] [expr {$diff_bottom + 200}] [expr {$tx + 385}] [expr {$diff_top - 200}]
        rect locali [expr {$tx + 135}] [expr {$diff_bottom + 100}] [expr {$tx + 465}] [expr {$diff_top - 100}]
        rect mcon [expr {$tx + 215}] [expr {$diff_bottom + 200}] [expr {$tx + 385}] [expr {$diff_top - 200}]
        rect metal1 [expr {$tx + 120}] [expr {$diff_bottom + 100}] [expr {$tx + 480}] [expr {$diff_top - 100}]
        via1_at [expr {$tx + 300}] $out_y
    }
    rect nwell [expr {$x - 200}] [expr {$yc + $oy1}] [expr {$x_end + 200}] [expr {$yc + $oy2}]

    # Strips alternate source and drain, and both strips of each end finger are sources.
    # A strip is narrower than a via, so each via gets a metal1 patch reaching past it.
    set last [expr {[llength $pads] - 1}]
    set index 0
    foreach pad $pads {
        set vy [expr {$index == 0 || $index == $last || $index % 2 == 1 ? $out_y : $yc}]
        set vx [center $pad]
        rect metal1 [expr {$vx - 130}] [expr {$vy - 160}] [expr {$vx + 130}] [expr {$vy + 160}]
        via1_at $vx $vy
        incr index
    }

    # Tie each dummy finger's gate to the two source strips beside it
    foreach finger [list 0 [expr {$last - 1}]] {
        lassign [lindex $gates $finger] ga gb gc gd
        lassign [lindex $pads $finger] a b c d
        lassign [lindex $pads [expr {$finger + 1}]] a2 b2 c2 d2
        if {$gd < $yc} {
            rect metal1 $a $gb $c2 [expr {$b + 200}]
        } else {
            rect metal1 $a [expr {$d - 200}] $c2 $gd
        }
    }

    # Join the real fingers' gates in a bar above and a bar below, each reaching out to
    # the run level, clear of the dummies' ties
    set above {}
    set below {}
    foreach g [lrange $gates 1 end-1] {
        if {[lindex $g 1] > $yc} { lappend above $g } else { lappend below $g }
    }
    foreach bar [list $above $below] {
        set x1 [lindex $bar 0 0]
        set x2 [lindex $bar end 2]
        if {[lindex $bar 0 1] > $yc} {
            rect metal1 $x1 [lindex $bar 0 1] $x2 [expr {$yc + $run_offset + $track}]
            lappend bars [list $side above $x1 $x2]
        } else {
            rect metal1 $x1 [expr {$yc - $run_offset - $track}] $x2 [lindex $bar 0 3]
            lappend bars [list $side below $x1 $x2]
        }
    }
    set x [expr {$x_end + $well_gap}]
}
set block_end [expr {$x - $well_gap}]

# Carry the straps on metal2, the replica's over its own groups only, the others over
# every group and on metal1 to the bus field
set strap_start [expr {$row_start - 600}]
dict for {net offset} $straps {
    set sy [expr {$yc + $offset}]
    if {$net eq "OUT_RAMP"} {
        rect metal2 [lindex $spans 1 0] [expr {$sy - 160}] [lindex $spans 2 1] [expr {$sy + 160}]
        continue
    }
    rect metal2 [expr {$strap_start - 160}] [expr {$sy - 160}] $block_end [expr {$sy + 160}]
    via1_at $strap_start $sy
    track_to_bus $net [expr {$sy - 160}] [expr {$strap_start + 160}]
}

# Join the gate bars on their runs
set link_x [expr {$block_end + 400}]
foreach level {above below} {
    set ry [expr {$level eq "above" ? $yc + $run_offset : $yc - $run_offset - $track}]
    lassign [lsearch -all -inline -index 1 $bars $level] sig_left ramp_left ramp_right sig_right
    track_to_bus IN_SIG $ry [lindex $sig_left 3]
    rect metal1 [lindex $ramp_left 2] $ry [lindex $ramp_right 3] [expr {$ry + $track}]
    rect metal1 [lindex $sig_right 2] $ry [expr {$link_x + 160}] [expr {$ry + $track}]
}

# Take the signal's right group up beside the block to its track
rect metal1 [expr {$link_x - 160}] [expr {$yc - $run_offset - $track}] [expr {$link_x + 160}] [expr {$high_sig + $track}]
track_to_bus IN_SIG $high_sig [expr {$link_x + 160}]

# Shield the signal's runs and track from the replica's, the lower shield two tracks wide,
# and wall off the groups from each other
set xv [dict get $bus_x VSS]
track_to_bus VSS [expr {$yc + $shield_offset}] $block_end
track_to_bus VSS [expr {$yc - $input_offset - $track}] $block_end
rect metal1 [expr {$xv - 160}] [expr {$yc - $input_offset - $track}] $block_end [expr {$yc - $shield_offset}]
foreach {left right} {0 1 2 3} {
    set wx [expr {([lindex $spans $left 1] + [lindex $spans $right 0]) / 2 / 5 * 5}]
    rect metal1 [expr {$wx - 160}] [expr {$yc - $shield_offset}] [expr {$wx + 160}] [expr {$yc + $shield_offset}]
}

# Join the replica's runs in the gap between its groups and take IN_RAMP and OUT_RAMP down
# from there to their tracks below
set mid_x [expr {([lindex $spans 1 1] + [lindex $spans 2 0]) / 2 / 5 * 5}]
set ramp_x [expr {$mid_x - 400}]
set out_x [expr {$mid_x + 400}]
rect metal1 [expr {$ramp_x - 160}] [expr {$yc - $run_offset - $track}] [expr {$ramp_x + 160}] [expr {$yc + $run_offset + $track}]
via1_at $ramp_x [expr {$yc - $run_offset - $track / 2}]
rect metal2 [expr {$ramp_x - 160}] $low_ramp [expr {$ramp_x + 160}] [expr {$yc - $run_offset}]
via1_at $ramp_x [expr {$low_ramp + $track / 2}]
track_to_bus IN_RAMP $low_ramp [expr {$ramp_x + 160}]
rect metal2 [expr {$out_x - 160}] $low_out [expr {$out_x + 160}] [expr {$yc + [dict get $straps OUT_RAMP] + 160}]
via1_at $out_x [expr {$low_out + $track / 2}]
track_to_bus OUT_RAMP $low_out [expr {$out_x + 160}]
set y [expr {$high_sig + $track}]

# Current-source units
# Rows 2 and 3 are rows 1 and 0 turned about the array's centre, so every group of
# units shares the centre, and each row holds both sides' diodes and sources. Their
# tracks are stacked in the reverse order, so both outputs see the same neighbours.
set kinds {
    BS {source VDDA IB_SIG IB_SIG 0}
    CS {source VDDA OUT_SIG IB_SIG 0}
    BR {source VDDA IB_RAMP IB_RAMP 0}
    CR {source VDDA OUT_RAMP IB_RAMP 0}
}
set unit_rows {
    {BS BR CS BS CR BR BS CS}
    {CR BR BS CS BR CR BS BR}
}
lappend unit_rows [lreverse [lindex $unit_rows 1]] [lreverse [lindex $unit_rows 0]]

# Check the deal against the schematic
set tally [dict create]
foreach units $unit_rows { foreach unit $units { dict incr tally $unit } }
foreach {unit count} {BS 10 CS 6 BR 10 CR 6} {
    if {[dict get $tally $unit] != $count} {
        puts stderr "lw_follower_pair: $unit has [dict get $tally $unit] units, expected $count"
        exit 1
    }
}
puts "lw_follower_pair: current-source units dealt"

set dummy {source VDDA VDDA VDDA 1}
set well_bottom [expr {$y + 2000}]
set y [expr {$y + 2000}]
set well_right 0
set tracks {IB_SIG OUT_SIG OUT_RAMP IB_RAMP}
foreach units $unit_rows flip {0 0 1 1} {
    set items [list $dummy]
    foreach unit $units { lappend items [dict get $kinds $unit] }
    lappend items $dummy
    set order [expr {$flip ? [lreverse $tracks] : $tracks}]
    lassign [row p [expr {$y + 400}] $items 400 VDDA $order] y row_end
    set well_right [expr {max($well_right, $row_end)}]
}

# Power-down switches and inverter, PMOS, in the same well
set items {
    {p_min VDDA IB_SIG PDB 0}
    {p_min VDDA PDB PD 0}
    {p_min VDDA IB_RAMP PDB 0}
}
lassign [row p [expr {$y + 400}] $items 1200 VDDA {IB_SIG PD PDB IB_RAMP}] y row_end
set well_right [expr {max($well_right, $row_end)}]
rect nwell [expr {$row_start - 1000}] $well_bottom [expr {$well_right + 1000}] [expr {$y + 200}]

# Run each bus from its lowest to its highest tap-off, with the port label at its top
set ports {VDDA VSS PD IB_SIG IB_RAMP IN_SIG IN_RAMP OUT_SIG OUT_RAMP}
foreach net $bus_list {
    set ys [lsort -integer [dict get $bus_reach $net]]
    set xb [dict get $bus_x $net]
    set y2 [expr {max([lindex $ys end], [lindex $ys 0] + 1000)}]
    rect metal2 [expr {$xb - 160}] [lindex $ys 0] [expr {$xb + 160}] $y2
    if {$net in $ports} {
        box [um [expr {$xb - 160}]] [um [expr {$y2 - 320}]] [um [expr {$xb + 160}]] [um $y2]
        label $net c metal2
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# Write the layout and its abstract
select top cell
puts "lw_follower_pair: outline [box values] in internal units of 5 nm"
save lw_follower_pair
gds write $out/lw_follower_pair.gds
lef write $out/lw_follower_pair.lef
foreach view {gds lef} {
    if {![file exists $out/lw_follower_pair.$view]} {
        puts stderr "lw_follower_pair: no $view was written"
        exit 1
    }
}
puts "lw_follower_pair: wrote build/layout/lw_follower_pair.gds and .lef"
quit -noprompt
