# lw_comp layout

source layout/devices.tcl

# Keep the generated device cells in the block's own build folder
set work build/lw_comp/magic
file mkdir $work build/layout
cd $work
set out ../../layout
puts "lw_comp: drawing into $work"

# Metal and via sizes
set via1 260
set via2 280
set via3 320
set landing 320
set riser 320
set riser_pitch 600
set track 320
set track_pitch 620
set bus_pitch 800

# Generate each device once from the kit's generators
cellname rename (UNNAMED) lw_comp_scratch
load lw_comp_scratch
set devices [dict create]

generate n_tail sky130_fd_pr__nfet_01v8 w 5 l 1 nf 4
generate n_pair sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 4
generate n_s2 sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 2
generate n_s3 sky130_fd_pr__nfet_01v8 w 4 l 0.5
generate n_s4 sky130_fd_pr__nfet_01v8 w 2 l 0.5
generate n_min sky130_fd_pr__nfet_01v8 w 0.42 l 0.15
generate n_inv sky130_fd_pr__nfet_01v8 w 0.5 l 0.15
generate p_bias sky130_fd_pr__pfet_01v8 w 4 l 1
generate p_load sky130_fd_pr__pfet_01v8 w 4 l 0.2
generate p_min sky130_fd_pr__pfet_01v8 w 1 l 0.15
generate p_out sky130_fd_pr__pfet_01v8 w 2 l 0.15
generate r_load1 sky130_fd_pr__res_high_po_0p69 l 15.45
generate r_load2 sky130_fd_pr__res_high_po_0p35 l 14.15
generate cap sky130_fd_pr__cap_mim_m3_1 w 4.5 l 4.5
writeall force

# Read the pads and outline of each generated device
read_devices

# Clear the scratch cell
clear_scratch

# Build the top cell
cellname rename lw_comp_scratch lw_comp
load lw_comp

proc place {key x y} {
    global devices
    box [um $x] [um $y] [um $x] [um $y]
    getcell [dict get $devices $key cell] child 0 0
}

# Draw a tap strip with its contact row
proc tap {kind x1 x2 xm y} {
    if {$kind eq "n"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y + 600}]
    rect $contact [expr {$x1 + 200}] [expr {$y + 215}] [expr {$x2 - 200}] [expr {$y + 385}]
    rect locali [expr {$x1 + 100}] [expr {$y + 135}] [expr {$x2 - 100}] [expr {$y + 465}]
    rect mcon [expr {$x1 + 200}] [expr {$y + 215}] [expr {$x2 - 200}] [expr {$y + 385}]
    rect metal1 $xm [expr {$y + 120}] $x2 [expr {$y + 480}]
}

# Draw a row of devices on a tap strip, every terminal carried up on metal2 to its metal1
# track. A MOS item is {key source drain gate dummy}, a resistor segment {key bottom top}.
# Nets with a bus get a track of their own, and a quiet track or a gap separates any two
# switching ones, because coupling between complementary nodes doubles as Miller load.
# Nets local to the row share tracks where their spans do not overlap.
proc row {kind y items gap tapnet {lift 900}} {
    global devices row_start riser_pitch landing via1 riser track track_pitch row_tracks
    global bus_x bus_list switching
    set x $row_start
    set placed {}
    set top 0
    foreach item $items {
        set key [lindex $item 0]
        lassign [dict get $devices $key outline] ox1 oy1 ox2 oy2
        set dx [expr {$x - $ox1}]
        set dy [expr {$y + $lift - $oy1}]
        place $key $dx $dy
        lappend placed [list $dx $dy $item]
        set top [expr {max($top, $dy + $oy2)}]
        set x [expr {$dx + $ox2 + $gap}]
    }
    set row_end [expr {$x - $gap}]
    set terminals {}
    set stubs {}
    foreach device $placed {
        lassign $device dx dy item
        set key [lindex $item 0]
        set pads [lmap p [dict get $devices $key pads] {shift $p $dx $dy}]
        set gates [lmap g [dict get $devices $key gates] {shift $g $dx $dy}]
        if {[llength $item] == 3} {
            # resistor segment, bottom pad first
            lassign $item key bottom top_net
            set pads [lsort -integer -index 1 $pads]
            foreach pad $pads net [list $bottom $top_net] {
                lassign $pad a b c d
                lappend terminals [list [expr {($a + $c) / 2 / 5 * 5}] pad $pad $net]
            }
            continue
        }
        lassign $item key source drain gate dummy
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
            # tie a dummy's gates to its own source
            lassign [lindex $pads 0] a b c d
            lassign [lindex $gates 0] ga gb - gd
            set gc [lindex $gates end 2]
            rect metal1 $ga $gb $gc $gd
            rect metal1 $a $b [expr {$ga + 200}] $gd
            continue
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

    # Stack the bus nets' tracks above the tallest device, then pack the local nets
    set span [dict create]
    foreach terminal $assigned {
        lassign $terminal rx - - - net
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $rx)}] [expr {max($hi, $rx)}]]
        } else {
            dict set span $net [list $rx $rx]
        }
    }
    set quiet {}
    set busy {}
    foreach net $bus_list {
        if {![dict exists $span $net]} { continue }
        if {$net in $switching} { lappend busy $net } else { lappend quiet $net }
    }
    set ty [expr {$top + 600}]
    set track_y [dict create]
    set previous quiet
    while {[llength $busy] || [llength $quiet]} {
        if {$previous eq "busy" || ![llength $busy]} {
            if {[llength $quiet]} {
                dict set track_y [lindex $quiet 0] $ty
                set quiet [lrange $quiet 1 end]
            }
            set previous quiet
        } else {
            dict set track_y [lindex $busy 0] $ty
            set busy [lrange $busy 1 end]
            set previous busy
        }
        incr ty $track_pitch
    }
    set locals {}
    dict for {net range} $span {
        if {![dict exists $bus_x $net]} { lappend locals [concat $net $range] }
    }
    set levels {}
    foreach entry [lsort -integer -index 1 $locals] {
        lassign $entry net lo hi
        set level 0
        while {$level < [llength $levels] && [lindex $levels $level] > $lo - 800} { incr level }
        if {$level == [llength $levels]} { lappend levels $hi } else { lset levels $level $hi }
        dict set track_y $net [expr {$ty + $level * $track_pitch}]
    }
    set ty [expr {$ty + [llength $levels] * $track_pitch}]

    # Draw landings, vias and risers
    set half [expr {$landing / 2}]
    set reach [dict create]
    foreach terminal $assigned {
        lassign $terminal rx desired what pad net
        lassign $pad a b c d
        if {$what eq "pad"} {
            set ly [expr {$d - $landing}]
            rect metal1 [expr {min($a, $rx - $half)}] $ly [expr {max($c, $rx + $half)}] $d
        } else {
            set ly $b
            rect metal1 [expr {min($a, $rx - $half)}] $b [expr {max($c, $rx + $half)}] $d
            rect metal1 [expr {$rx - $half}] $b [expr {$rx + $half}] [expr {$b + $landing}]
        }
        set tyn [dict get $track_y $net]
        rect via1 [expr {$rx - $via1 / 2}] [expr {$ly + 30}] [expr {$rx + $via1 / 2}] [expr {$ly + 30 + $via1}]
        rect metal2 [expr {$rx - $riser / 2}] $ly [expr {$rx + $riser / 2}] [expr {$tyn + $track}]
        rect via1 [expr {$rx - $via1 / 2}] [expr {$tyn + 30}] [expr {$rx + $via1 / 2}] [expr {$tyn + 30 + $via1}]
        dict lappend reach $net $rx
    }
    lappend row_tracks [list $kind $y $row_end $tapnet $track_y $reach]
    return $ty
}

# Bus field on the left, one metal2 line a net. A quiet line or a spare place separates
# any two switching nets, and the inputs sit at the far end from the output.
set ports {VDDA VSS PD IB INP INN OUT}
set switching {O1P O1N O2P O2N D3P D3N D4 DEC DECB OUT}
set bus_list {INP INN VSS O1P T1 O1N VDDA O2P T2 O2N NB D3P PD D3N T3 D4 PDB DEC IB DECB {} OUT}
set bus_x [dict create]
set x 1000
foreach net $bus_list {
    if {$net ne ""} { dict set bus_x $net $x }
    incr x $bus_pitch
}
set bus_list [lsearch -all -inline -not -exact $bus_list {}]
set row_start [expr {$x + 2000}]
set row_tracks {}
set bus_reach [dict create]

# Tail and bias units, the bias diode at the centre and each tail spread about it
set dummy_tail {n_tail VSS VSS VSS 1}
set items [list $dummy_tail]
foreach net {T1 T2 T3 T1 NB T1 T3 T2 T1} {
    lappend items [list n_tail VSS $net NB 0]
}
lappend items $dummy_tail
set y [row n 0 $items 1200 VSS]

# Input pair as a common-centroid quad, each side in two halves, with dummies at the ends
set dummy_pair {n_pair VSS VSS VSS 1}
set side_p {n_pair T1 O1N INP 0}
set side_n {n_pair T1 O1P INN 0}
set quad_row [expr {$y + 400}]
set y [row n $quad_row [list $dummy_pair $side_p $side_n $dummy_pair] 1200 VSS]
set y [row n [expr {$y + 400}] [list $dummy_pair $side_n $side_p $dummy_pair] 1200 VSS]

# Load resistors in series segments, each pair interleaved ABBA so both share a centroid
proc segments {key nets_a nets_b} {
    set order {a b b a a b b a a b b a}
    set count [dict create a 0 b 0]
    set items {}
    foreach side $order {
        set chain [expr {$side eq "a" ? $nets_a : $nets_b}]
        set k [dict get $count $side]
        dict incr count $side
        set lower [lindex $chain $k]
        set upper [lindex $chain [expr {$k + 1}]]
        if {$k % 2} { lassign [list $upper $lower] lower upper }
        lappend items [list $key $lower $upper]
    }
    return $items
}
set items [concat \
    [segments r_load1 {VDDA r1p1 r1p2 r1p3 r1p4 r1p5 O1N} {VDDA r1n1 r1n2 r1n3 r1n4 r1n5 O1P}] \
    [segments r_load2 {VDDA r2p1 r2p2 r2p3 r2p4 r2p5 O2N} {VDDA r2n1 r2n2 r2n3 r2n4 r2n5 O2P}]]
set y [row n [expr {$y + 400}] $items 1200 VSS 1500]

# Second and third stages side by side, then the output logic, with the static devices
# at the far end so the switching nets' tracks stay short
set items {
    {n_s2 T2 O2N O1P 0}
    {n_s2 T2 O2P O1N 0}
    {n_s3 T3 D3N O2P 0}
    {n_s3 T3 D3P O2N 0}
    {n_s4 VSS D4 D4 0}
    {n_s4 VSS DEC D4 0}
    {n_min VSS DEC PD 0}
    {n_inv VSS DECB DEC 0}
    {n_inv VSS OUT DECB 0}
    {n_inv VSS OUT PD 0}
    {n_min VSS PDB PD 0}
    {n_min VSS NB PD 0}
}
set y [row n [expr {$y + 400}] $items 1200 VSS]

# PMOS devices in one well: third-stage loads, the output gates, then the bias mirror
set well_bottom [expr {$y + 2000}]
set items {
    {p_load VDDA DEC D3N 0}
    {p_load VDDA D3N D3N 0}
    {p_load VDDA D3P D3P 0}
    {p_load VDDA D4 D3P 0}
    {p_min VDDA DECB DEC 0}
    {p_out VDDA OX DECB 0}
    {p_out OX OUT PD 0}
    {p_min VDDA PDB PD 0}
    {p_min VDDA IB PDB 0}
    {p_bias VDDA VDDA VDDA 1}
    {p_bias VDDA IB IB 0}
    {p_bias VDDA NB IB 0}
    {p_bias VDDA IB IB 0}
    {p_bias VDDA VDDA VDDA 1}
}
set y [row p [expr {$y + 2400}] $items 1200 VDDA]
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

# Well over the PMOS row
rect nwell [expr {$row_start - 1000}] $well_bottom [expr {$well_right + 1000}] $well_top

# Place XC1 over the quad, beside the bus field
lassign [dict get $devices cap outline] cx1 cy1 cx2 cy2
set cap_dx [expr {$row_start - $cx1}]
set cap_dy [expr {$quad_row + 2000 - $cy1}]
place cap $cap_dx $cap_dy
set layers [dict get $devices cap layers]
set plate_y1 [expr {$cap_dy + $cy1}]
set plate_y2 [expr {$cap_dy + $cy2}]

# Join the bottom plate to O1N on metal3
set o1n_x [dict get $bus_x O1N]
rect metal3 [expr {$o1n_x - 250}] $plate_y1 [expr {$cap_dx + $cx1 + 100}] [expr {$plate_y1 + 1000}]
rect via2 [expr {$o1n_x - 140}] [expr {$plate_y1 + 360}] [expr {$o1n_x + 140}] [expr {$plate_y1 + 640}]
dict lappend bus_reach O1N [expr {$plate_y1 + 300}] [expr {$plate_y1 + 700}]

# Carry the top plate up on metal4 and over to O1P
lassign [lindex [dict get $layers mimcapcontact] 0] tx1 ty1 tx2 ty2
set line_y [expr {$plate_y2 + 800}]
set o1p_x [dict get $bus_x O1P]
rect metal4 [expr {$cap_dx + $tx1}] [expr {$cap_dy + $ty2 - 500}] [expr {$cap_dx + $tx2}] [expr {$line_y + 1000}]
rect metal4 [expr {$o1p_x - 250}] $line_y [expr {$cap_dx + $tx2}] [expr {$line_y + 1000}]
rect metal3 [expr {$o1p_x - 250}] $line_y [expr {$o1p_x + 250}] [expr {$line_y + 1000}]
rect via3 [expr {$o1p_x - 160}] [expr {$line_y + 340}] [expr {$o1p_x + 160}] [expr {$line_y + 660}]
rect via2 [expr {$o1p_x - 140}] [expr {$line_y + 360}] [expr {$o1p_x + 140}] [expr {$line_y + 640}]
dict lappend bus_reach O1P [expr {$line_y + 300}] [expr {$line_y + 700}]

# Run each bus from its lowest to its highest tap-off, with the port label at its top
foreach net $bus_list {
    if {![dict exists $bus_reach $net]} {
        puts stderr "lw_comp: bus $net reaches nothing"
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
        if {$net eq "VDDA"} { port use power; port class inout }
        if {$net eq "VSS"} { port use ground; port class inout }
        if {$net eq "OUT"} { port class output }
        if {$net in {PD IB INP INN}} { port class input }
    }
}

# Write the layout and its abstract
select top cell
puts "lw_comp: outline [box values] in internal units of 5 nm"
save lw_comp
gds write $out/lw_comp.gds
lef write $out/lw_comp.lef
puts "lw_comp: wrote build/layout/lw_comp.gds and build/layout/lw_comp.lef"
quit -noprompt
