# lw_ramp layout

source layout/devices.tcl

# Write into the build tree, relative to the project root
set out build/layout
file mkdir $out
cd $out
puts "lw_ramp: drawing into $out"

# Metal and via sizes
set via1 260
set via2 280
set via3 320
set landing 320
set riser 320
set riser_pitch 600
set track 320
set track_pitch 620
set bus_pitch 640

# Generate each device once from the kit's generators
cellname rename (UNNAMED) lw_ramp_scratch
load lw_ramp_scratch
set devices [dict create]

generate unit_n sky130_fd_pr__nfet_01v8 w 0.42 l 10
generate unit_p sky130_fd_pr__pfet_01v8 w 1 l 20
generate n_min sky130_fd_pr__nfet_01v8 w 0.42 l 0.15
generate p_min sky130_fd_pr__pfet_01v8 w 0.42 l 0.15
generate n_half sky130_fd_pr__nfet_01v8 w 0.42 l 0.5
generate p_half sky130_fd_pr__pfet_01v8 w 0.42 l 0.5
generate n_long sky130_fd_pr__nfet_01v8 w 0.42 l 1
generate p_weak sky130_fd_pr__pfet_01v8 w 0.42 l 16
generate n_reset sky130_fd_pr__nfet_01v8 w 1 l 0.5
generate p_boost sky130_fd_pr__pfet_01v8 w 4 l 0.5
generate p_cascode sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 2
generate n_base sky130_fd_pr__nfet_01v8 w 4.625 l 0.5 nf 16
generate n_s0 sky130_fd_pr__nfet_01v8 w 0.5 l 0.5
generate n_s2 sky130_fd_pr__nfet_01v8 w 2 l 0.5
generate n_s3 sky130_fd_pr__nfet_01v8 w 4 l 0.5
generate n_s4 sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 2
generate n_s5 sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 4
generate n_s6 sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 8
generate cap sky130_fd_pr__cap_mim_m3_1 w 21.59 l 21.59
writeall force

# Read the pads and outline of each generated device
read_devices

# Clear the scratch cell
clear_scratch

# Build the top cell
cellname rename lw_ramp_scratch lw_ramp
load lw_ramp

set row_start 0

proc place {key x y} {
    global devices
    box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $devices $key cell] child 0 0
}

# Draw a row of devices on a tap strip, every terminal carried up on metal2 to its metal1
# track (items are {key source drain gate dummy})
proc row {kind y devices_in_row gap tapnet {strip 0}} {
    global devices row_start riser_pitch landing via1 riser track track_pitch row_tracks
    set x $row_start
    set placed {}
    set top 0
    foreach item $devices_in_row {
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
    set terminals {}
    set stubs {}
    set run {}
    foreach device $placed {
        lassign $device key dx dy source drain gate dummy
        set pads [lmap p [dict get $devices $key pads] {shift $p $dx $dy}]
        set gates [lmap g [dict get $devices $key gates] {shift $g $dx $dy}]
        set index 0
        foreach pad $pads {
            set net [expr {$index % 2 ? $drain : $source}]
            incr index
            lassign $pad a b c d
            if {$net eq $tapnet} {
                lappend stubs $pad
            } else {
                lappend terminals [list [expr {($a + $c) / 2 / 5 * 5}] pad $pad $net]
            }
        }
        if {$dummy} {
            # tie a dummy's gate to its own source
            lassign [lindex $pads 0] a b c d
            lassign [lindex $gates 0] ga gb gc gd
            rect metal1 $a $b [expr {$ga + 200}] $gd
            set run {}
            continue
        }
        if {$strip && [llength $gates] == 1} {
            # join the gate bars of neighbouring units, so only the first of a run is carried up
            lassign [lindex $gates 0] a b c d
            if {$run ne "" && [lindex $run 0] eq "$key $gate"} {
                rect metal1 [lindex $run 1] $b $a $d
                set run [list "$key $gate" $c]
                continue
            }
            set run [list "$key $gate" $c]
        }
        if {[llength $gates] > 1} {
            # join the fingers' gates and take them out past the last finger
            lassign [lindex $gates 0] a b c d
            set end [expr {[lindex $pads end 2] + 500}]
            rect metal1 $a $b $end $d
            lappend terminals [list $end gate [list $a $b $end $d] $gate]
        } else {
            lassign [lindex $gates 0] a b c d
            lappend terminals [list [expr {($a + $c) / 2 / 5 * 5}] gate [lindex $gates 0] $gate]
        }
    }

    # Drop the tap net's pads into the tap strip
    foreach pad $stubs {
        lassign $pad a b c d
        rect metal1 $a [expr {$y + 300}] $c $d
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
    set nets [lsort -unique [lmap t $assigned {lindex $t 4}]]
    set ty [expr {$top + 600}]
    set track_y [dict create]
    foreach net $nets {
        dict set track_y $net $ty
        incr ty $track_pitch
    }

    # Draw landings, vias and risers
    set reach [dict create]
    foreach terminal $assigned {
        lassign $terminal rx desired what pad net
        terminal_riser $rx $what $pad [dict get $track_y $net]
        dict lappend reach $net $rx
    }
    lappend row_tracks [list $kind $y $row_end $tapnet $track_y $reach]
    return $ty
}

# Unit array of the trim mirror
# Groups are dealt out in pairs placed point-symmetrically about the array's centre, so every
# even group shares the centre. The small bits take the pairs nearest the centre, and the
# large groups share the rest in proportion. Bit 0, the one odd group, sits next to the centre
# with a dummy opposite, and the spare pairs at the corners hold dummies.
set columns 24
set unit_rows 21
set pairs {}
for {set r 0} {$r < $unit_rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set partner [expr {($unit_rows - 1 - $r) * $columns + $columns - 1 - $c}]
        if {$r * $columns + $c >= $partner} { continue }
        set distance [expr {pow($r - ($unit_rows - 1) / 2.0, 2) + pow(($c - ($columns - 1) / 2.0) * 1.6, 2)}]
        lappend pairs [list $distance $r $c]
    }
}
set pairs [lsort -real -index 0 $pairs]
set group_nets {ref IREF base dbase u0 d0 u1 d1 u2 d2 u3 d3 u4 d4 u5 d5 u6 d6 bias vb stop kick}
set center_order {u0 u1 u2 u3 u4}
set counts {ref 210 base 148 u0 1 u1 2 u2 4 u3 8 u4 16 u5 32 u6 64 bias 8 stop 32}
set grid [dict create]
set side_tally [dict create]
set next 0
foreach group $center_order {
    set count [dict get $counts $group]
    set pair_count [expr {($count + 1) / 2}]
    for {set k 0} {$k < $pair_count} {incr k} {
        lassign [lindex $pairs $next] distance r c
        incr next
        dict set grid $r,$c $group
        if {$group eq "u0"} {
            dict set grid [expr {$unit_rows - 1 - $r}],[expr {$columns - 1 - $c}] dummy
        } else {
            dict set grid [expr {$unit_rows - 1 - $r}],[expr {$columns - 1 - $c}] $group
        }
    }
}
set spread {ref base u5 u6}
set dealt [dict create]
foreach group $spread { dict set dealt $group 0 }
set left_pairs [expr {[llength $pairs] - $next}]
set wanted 0
foreach group $spread { incr wanted [expr {[dict get $counts $group] / 2}] }
for {set k 0} {$k < $left_pairs} {incr k} {
    lassign [lindex $pairs [expr {$next + $k}]] distance r c
    set best dummy
    set best_lag -1e9
    if {$k < $wanted} {
        foreach group $spread {
            set share [expr {[dict get $counts $group] / 2.0}]
            if {[dict get $dealt $group] >= $share} { continue }
            set lag [expr {($k + 1) * $share / $wanted - [dict get $dealt $group]}]
            if {$lag > $best_lag} { set best $group; set best_lag $lag }
        }
    }
    if {$best ne "dummy"} { dict incr dealt $best }
    dict set grid $r,$c $best
    dict set grid [expr {$unit_rows - 1 - $r}],[expr {$columns - 1 - $c}] $best
}

# Boost stop and cascode bias units
# They set no slope, so they sit together in two rows of their own above the array. Spread
# through the array, the stop line picked up about 0.6 pF of wiring, which held the boost on
# and made wake-up at ss_cold 1.67 us on the extracted ramp.
set side_rows {}
for {set k 0} {$k < 2} {incr k} {
    set groups [concat [lrepeat 16 stop] [lrepeat 4 bias] [lrepeat [expr {$columns - 20}] dummy]]
    lappend side_rows $groups
    foreach group $groups { dict incr side_tally $group }
}

# Check the deal against the schematic
set tally [dict create]
dict for {place group} $grid { dict incr tally $group }
dict for {group count} $side_tally { dict incr tally $group $count }
foreach {group count} $counts {
    if {[dict get $tally $group] != $count} {
        puts stderr "lw_ramp: group $group has [dict get $tally $group] units, expected $count"
        exit 1
    }
}
puts "lw_ramp: trim array dealt, [dict get $tally dummy] spare places hold dummies"

# Bus field on the left, one metal2 line a net
set bus_list {VSS VDDA IREF PD RST VRST RAMP T0 T1 T2 T3 T4 T5 T6 pdb sum co vb kick kickb bst dbase d0 d1 d2 d3 d4 d5 d6}
bus_field $bus_list $bus_pitch
set row_tracks {}

# Rows of the trim array, with a dummy row below and above and a dummy at each end
set y 0
set dummy_n {unit_n VSS VSS VSS 1}
set dummy_p {unit_p VDDA VDDA VDDA 1}
set unit_gap [expr {11300 - 10580}]
set dummy_row [lrepeat [expr {$columns + 2}] $dummy_n]

# Turn a row of group names into units, with a dummy at each end
proc unit_items {groups} {
    global dummy_n group_nets
    set items [list $dummy_n]
    foreach group $groups {
        if {$group eq "dummy"} {
            lappend items $dummy_n
        } else {
            lappend items [list unit_n VSS [dict get $group_nets $group] IREF 0]
        }
    }
    lappend items $dummy_n
    return $items
}

set y [row n $y $dummy_row $unit_gap VSS]
for {set r 0} {$r < $unit_rows} {incr r} {
    set groups {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend groups [dict get $grid $r,$c]
    }
    set y [row n [expr {$y + 400}] [unit_items $groups] $unit_gap VSS 1]
}
foreach groups $side_rows {
    set y [row n [expr {$y + 400}] [unit_items $groups] $unit_gap VSS 1]
}
set y [row n [expr {$y + 400}] $dummy_row $unit_gap VSS]

# Switches, base, reset, boost and power-down devices
set items {
    {n_min VSS pdb PD 0}
    {n_min VSS IREF PD 0}
    {n_min VSS vb PD 0}
    {n_min VSS kickb PD 0}
    {n_min VSS kick kickb 0}
    {n_min VSS kickb kick 0}
    {n_half VSS sbst pdb 0}
    {n_long sbst sum kick 0}
    {n_long IREF bst kick 0}
    {n_reset VRST RAMP RST 0}
    {n_half VRST RAMP PD 0}
    {n_s0 d0 sum T0 0}
    {n_reset d1 sum T1 0}
    {n_s2 d2 sum T2 0}
    {n_s3 d3 sum T3 0}
    {n_s4 d4 sum T4 0}
    {n_s5 d5 sum T5 0}
    {n_s6 d6 sum T6 0}
    {n_base dbase sum VDDA 0}
}
set y [row n [expr {$y + 400}] $items 1200 VSS]

# PMOS devices in one well
set well_bottom [expr {$y + 2000}]
set items {
    {p_min VDDA pdb PD 0}
    {p_min VDDA kickb kick 0}
    {p_min VDDA sum pdb 0}
    {p_half VDDA bp PD 0}
    {p_boost VDDA bst PD 0}
    {p_weak VDDA kick kickb 0}
    {p_weak bp vb vb 0}
    {p_cascode co RAMP vb 0}
}
set y [row p [expr {$y + 2400}] $items 1200 VDDA]

# Sum mirror, 38 diode units and 2 output units placed point-symmetrically
set mirror_columns 10
set mirror_rows 4
for {set r 0} {$r < $mirror_rows} {incr r} {
    set items [list $dummy_p]
    for {set c 0} {$c < $mirror_columns} {incr c} {
        if {($r == 1 && $c == 4) || ($r == 2 && $c == 5)} {
            lappend items {unit_p VDDA co sum 0}
        } else {
            lappend items {unit_p VDDA sum sum 0}
        }
    }
    lappend items $dummy_p
    set y [row p [expr {$y + 400}] $items [expr {21300 - 20940}] VDDA 1]
}
set well_top [expr {$y + 200}]

# Draw the taps and tracks of every row
set well_right 0
foreach entry $row_tracks {
    lassign $entry kind ry row_end tapnet track_y reach
    if {$kind eq "p"} { set well_right [expr {max($well_right, $row_end)}] }
    tap $kind [expr {$row_start - 400}] [expr {$row_end + 400}] [expr {[dict get $bus_x $tapnet] - 160}] $ry
    dict lappend bus_reach $tapnet [expr {$ry + 120}] [expr {$ry + 480}]
    set xb [dict get $bus_x $tapnet]
    rect via1 [expr {$xb - 130}] [expr {$ry + 170}] [expr {$xb + 130}] [expr {$ry + 430}]
    dict for {net ty} $track_y {
        set xs [lsort -integer [dict get $reach $net]]
        set x2 [expr {[lindex $xs end] + 160}]
        if {[dict exists $bus_x $net]} {
            set xb [dict get $bus_x $net]
            set x1 [expr {$xb - 160}]
            rect via1 [expr {$xb - 130}] [expr {$ty + 30}] [expr {$xb + 130}] [expr {$ty + 290}]
            dict lappend bus_reach $net $ty [expr {$ty + $track}]
        } else {
            set x1 [expr {[lindex $xs 0] - 160}]
        }
        rect metal1 $x1 $ty $x2 [expr {$ty + $track}]
    }
}

# Well over the PMOS rows
rect nwell [expr {$row_start - 1000}] $well_bottom [expr {$well_right + 1000}] $well_top

# Place the ramp capacitor's four plates side by side and join their bottom plates
lassign [dict get $devices cap outline] cx1 cy1 cx2 cy2
set cap_y [expr {$y + 3000 - $cy1}]
set x $row_start
set plates {}
for {set k 0} {$k < 4} {incr k} {
    set dx [expr {$x - $cx1}]
    place cap $dx $cap_y
    lappend plates $dx
    set x [expr {$dx + $cx2 + 1500}]
}
set layers [read_mag [dict get $devices cap cell].mag]
set plate_y1 [expr {$cap_y + $cy1}]
set plate_y2 [expr {$cap_y + $cy2}]
set vss_x [dict get $bus_x VSS]
rect metal3 [expr {$vss_x - 250}] $plate_y1 [expr {$x - 1500}] [expr {$plate_y1 + 3000}]
for {set k 0} {$k < 3} {incr k} {
    set dx [lindex $plates $k]
    set next_dx [lindex $plates [expr {$k + 1}]]
    rect metal3 [expr {$dx + $cx2 - 100}] $plate_y1 [expr {$next_dx + $cx1 + 100}] $plate_y2
}

# Carry the top plates up to a metal4 line and down to the RAMP bus
set contact [lindex [dict get $layers mimcapcontact] 0]
lassign $contact tx1 ty1 tx2 ty2
set line_y [expr {$plate_y2 + 800}]
foreach dx $plates {
    rect metal4 [expr {$dx + $tx1}] [expr {$cap_y + $ty2 - 500}] [expr {$dx + $tx2}] [expr {$line_y + 1000}]
}
set ramp_x [dict get $bus_x RAMP]
rect metal4 [expr {$ramp_x - 250}] $line_y [expr {[lindex $plates end] + $tx2}] [expr {$line_y + 1000}]
rect metal3 [expr {$ramp_x - 250}] $line_y [expr {$ramp_x + 250}] [expr {$line_y + 1000}]
rect via3 [expr {$ramp_x - 160}] [expr {$line_y + 340}] [expr {$ramp_x + 160}] [expr {$line_y + 660}]
rect via2 [expr {$ramp_x - 140}] [expr {$line_y + 360}] [expr {$ramp_x + 140}] [expr {$line_y + 640}]
dict lappend bus_reach RAMP [expr {$line_y + 300}] [expr {$line_y + 700}]
rect via2 [expr {$vss_x - 140}] [expr {$plate_y1 + 1360}] [expr {$vss_x + 140}] [expr {$plate_y1 + 1640}]
dict lappend bus_reach VSS [expr {$plate_y1 + 1300}] [expr {$plate_y1 + 1700}]

# Run each bus from its lowest to its highest tap-off, with the port label at its top
set ports {VDDA VSS PD IREF T0 T1 T2 T3 T4 T5 T6 RST VRST RAMP}
foreach net $bus_list {
    if {![dict exists $bus_reach $net]} {
        puts stderr "lw_ramp: bus $net reaches nothing"
        exit 1
    }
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

# Write the layout
select top cell
puts "lw_ramp: outline [box values] in internal units of 5 nm"
save lw_ramp
gds write lw_ramp.gds
lef write lw_ramp.lef
puts "lw_ramp: wrote $out/lw_ramp.gds and $out/lw_ramp.lef"
quit -noprompt
