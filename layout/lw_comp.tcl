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
generate n_s3 sky130_fd_pr__nfet_01v8 w 2 l 0.25
generate n_s4 sky130_fd_pr__nfet_01v8 w 1 l 0.25
generate n_min sky130_fd_pr__nfet_01v8 w 0.42 l 0.15
generate n_inv sky130_fd_pr__nfet_01v8 w 0.5 l 0.15
generate p_bias sky130_fd_pr__pfet_01v8 w 4 l 1
generate p_load sky130_fd_pr__pfet_01v8 w 4 l 0.2
generate p_min sky130_fd_pr__pfet_01v8 w 1 l 0.15
generate p_inv sky130_fd_pr__pfet_01v8 w 0.42 l 0.15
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

# Tell whether a track fits on a level: no other track within 800 along it, and no
# track of a Miller partner on the level either side where their spans overlap
proc fits {levels level net lo hi} {
    global miller
    foreach near [list $level [expr {$level - 1}] [expr {$level + 1}]] {
        if {$near < 0 || $near >= [llength $levels]} { continue }
        foreach entry [lindex $levels $near] {
            lassign $entry other a b
            if {$near == $level && $a < $hi + 800 && $lo < $b + 800} { return 0 }
            if {$near != $level && $a < $hi && $lo < $b && [list $net $other] in $miller} { return 0 }
        }
    }
    return 1
}

# Draw a row of devices on a tap strip, every terminal carried up on metal2 to its metal1
# track. A MOS item is {key source drain gate dummy}, a resistor segment {key bottom top}.
# Bus nets run their tracks out to the bus field, every other net keeps a track that spans
# its own risers, and links join those tracks from row to row.
proc row {kind y items gap tapnet {lift 900} {shift 0}} {
    global devices row_start riser_pitch landing via1 riser track track_pitch row_tracks
    global bus_x bus_list
    set row_begin [expr {$row_start + $shift}]
    set x $row_begin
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
    set under [dict create]
    set over {}
    foreach device $placed {
        lassign $device dx dy item
        set key [lindex $item 0]
        set pads [lmap p [dict get $devices $key pads] {shift $p $dx $dy}]
        set gates [lmap g [dict get $devices $key gates] {shift $g $dx $dy}]
        if {[llength $item] == 3} {
            # resistor segment, bottom pad first
            lassign $item key bottom top_net
            set pads [lsort -integer -index 1 $pads]
            dict lappend under $bottom [lindex $pads 0]
            lappend over $top_net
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

    # Join resistor segments that meet only at their feet with metal1 under the row, each
    # strap below the straps that it spans, so those nets carry no riser over the bodies
    set straps {}
    dict for {net pads} $under {
        if {$net in $over || [llength $pads] < 2} { continue }
        set xs [concat {*}[lmap p $pads {list [lindex $p 0] [lindex $p 2]}]]
        lappend straps [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $pads]
        set terminals [lsearch -all -inline -not -index 3 $terminals $net]
    }
    foreach strap $straps {
        lassign $strap net lo hi pads
        set level 0
        foreach other $straps {
            if {[lindex $other 1] > $lo && [lindex $other 2] < $hi} { incr level }
        }
        set y2 [expr {$y + $lift - 170 - $level * 500}]
        rect metal1 $lo [expr {$y2 - 320}] $hi $y2
        foreach pad $pads {
            lassign $pad a b c d
            rect metal1 $a [expr {$y2 - 320}] $c [expr {$b + 200}]
        }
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

    # Stack the tracks above the tallest device, the local nets packed by span and the
    # bus nets above them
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
    set locals {}
    dict for {net range} $span {
        if {![dict exists $bus_x $net]} { lappend locals [concat $net $range] }
    }
    set order [lsort -integer -index 1 $locals]
    foreach net $bus_list {
        if {[dict exists $span $net]} {
            lappend order [list $net [dict get $bus_x $net] [lindex [dict get $span $net] 1]]
        }
    }
    set levels {}
    set level_of [dict create]
    foreach entry $order {
        lassign $entry net lo hi
        set level 0
        while {![fits $levels $level $net $lo $hi]} { incr level }
        while {[llength $levels] <= $level} { lappend levels {} }
        lset levels $level [concat [lindex $levels $level] [list $entry]]
        dict set level_of $net $level
    }
    set base [expr {$top + 600}]
    set track_y [dict create]
    dict for {net level} $level_of {
        dict set track_y $net [expr {$base + $level * $track_pitch}]
    }
    set ty [expr {$base + [llength $levels] * $track_pitch}]

    # Draw landings, vias and risers
    set reach [dict create]
    set risers [dict create]
    foreach terminal $assigned {
        lassign $terminal rx desired what pad net
        set tyn [dict get $track_y $net]
        set ly [terminal_riser $rx $what $pad $tyn]
        dict lappend reach $net $rx
        dict lappend risers $net [list $rx $ly $tyn]
    }
    lappend row_tracks [list $kind $y $row_begin $row_end $tapnet $track_y $reach $risers]
    return $ty
}

# Tell whether a shape on a layer keeps metal spacing from every other net's shapes
proc clear {net layer shape} {
    global jumpers
    lassign $shape x1 y1 x2 y2
    foreach entry $jumpers {
        lassign $entry other other_layer rect
        if {$other ne $net && $other_layer eq $layer
                && [overlaps [list [expr {$x1 - 300}] [expr {$y1 - 300}] [expr {$x2 + 300}] [expr {$y2 + 300}]] $rect]} {
            return 0
        }
    }
    return 1
}

# Join a net's risers in two rows: from above the track of a riser in the lower row to
# the foot of a riser in the upper row, up on metal3 and across on metal4 (on metal3 for
# a short jog), crossing at the lower or the upper end. The pair of risers is the nearest
# unless given as indices from the left.
proc link {net lower upper at {pick {}}} {
    global row_tracks via2 via3 jumpers
    set below [lsort -integer -index 0 [dict get [lindex $row_tracks $lower 7] $net]]
    set above [lsort -integer -index 0 [dict get [lindex $row_tracks $upper 7] $net]]
    if {[llength $pick]} {
        set from [lindex $below [lindex $pick 0]]
        set to [lindex $above [lindex $pick 1]]
    } else {
        set best {}
        foreach low $below {
            foreach high $above {
                set distance [expr {abs([lindex $high 0] - [lindex $low 0])}]
                if {![llength $best] || $distance < [lindex $best 0]} { set best [list $distance $low $high] }
            }
        }
        lassign $best - from to
    }
    lassign $from x1 - tyn
    lassign $to x2 ly
    set y1 [expr {$tyn + 380}]
    set y2 [expr {$ly + 330}]
    set yh [expr {$at eq "low" ? $y1 : $y2}]
    set across [expr {abs($x2 - $x1) < 1000 ? "metal3" : "metal4"}]
    set shapes {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend shapes metal3 [list [expr {$x - 250}] [expr {$y - 110}] [expr {$x + 250}] [expr {$y + 390}]]
    }
    lappend shapes \
        metal3 [list [expr {$x1 - 170}] $y1 [expr {$x1 + 170}] $yh] \
        metal3 [list [expr {$x2 - 170}] $yh [expr {$x2 + 170}] $y2]
    if {$across eq "metal3"} {
        lappend shapes metal3 [list [expr {min($x1, $x2) - 250}] [expr {$yh - 110}] [expr {max($x1, $x2) + 250}] [expr {$yh + 390}]]
    } else {
        foreach x [list $x1 $x2] {
            lappend shapes metal3 [list [expr {$x - 250}] [expr {$yh - 110}] [expr {$x + 250}] [expr {$yh + 390}]]
        }
        lappend shapes metal4 [list [expr {min($x1, $x2) - 170}] [expr {$yh - 25}] [expr {max($x1, $x2) + 170}] [expr {$yh + $via2 + 25}]]
    }
    foreach {layer shape} $shapes {
        if {![clear $net $layer $shape]} {
            puts stderr "lw_comp: the link of $net from row $lower to row $upper ($x1 to $x2, crossing $at) meets another"
            exit 1
        }
    }

    # Carry the lower riser above its track to the via
    rect metal2 [expr {$x1 - 160}] [expr {$tyn + 320}] [expr {$x1 + 160}] [expr {$y1 + $via2 + 45}]
    foreach {layer shape} $shapes {
        rect $layer {*}$shape
        lappend jumpers [list $net $layer $shape]
    }
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        rect via2 [expr {$x - $via2 / 2}] $y [expr {$x + $via2 / 2}] [expr {$y + $via2}]
    }
    if {$across eq "metal4"} {
        foreach x [list $x1 $x2] {
            rect via3 [expr {$x - $via3 / 2}] [expr {$yh - 20}] [expr {$x + $via3 / 2}] [expr {$yh + $via3 - 20}]
        }
    }
}

# Bus field on the left, one metal2 line a net, for the ports and the bias nets that run
# through every row. Every signal between rows goes by links.
set ports {VDDA VSS PD IB INP INN OUT}
set bus_list {INP VSS INN T1 VDDA T2 NB PD T3 IB}

# Pairs of nets that move in opposite senses, never on neighbouring tracks
set miller {}
foreach {a b} {INP O1N INN O1P O1P O1N O1P O2N O1N O2P O2P O2N O2P D3N O2N D3P D3N D3P
        D3N DEC D3P D4 D4 DEC DEC DECB DECB OUT} {
    lappend miller [list $a $b] [list $b $a]
}
bus_field $bus_list $bus_pitch
set row_tracks {}
set jumpers {}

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
set y [row n $quad_row [list $dummy_pair $side_p $side_n $dummy_pair] 1200 VSS 900 12500]
set y [row n [expr {$y + 400}] [list $dummy_pair $side_n $side_p $dummy_pair] 1200 VSS 900 12500]

# Load resistors in series segments, each pair interleaved ABBA so both share a centroid.
# Each chain runs from VDDA on top and ends on top, and the second-stage loads are drawn
# first and the first-stage loads reversed, so all four outputs meet in the middle.
proc segments {key nets_a nets_b} {
    set order {a b b a a b b a a b b a}
    set count [dict create a 0 b 0]
    set items {}
    foreach side $order {
        set chain [expr {$side eq "a" ? $nets_a : $nets_b}]
        set k [dict get $count $side]
        dict incr count $side
        set upper [lindex $chain $k]
        set lower [lindex $chain [expr {$k + 1}]]
        if {$k % 2} { lassign [list $upper $lower] lower upper }
        lappend items [list $key $lower $upper]
    }
    return $items
}
set items [concat \
    [segments r_load2 {VDDA r2n1 r2n2 r2n3 r2n4 r2n5 O2P} {VDDA r2p1 r2p2 r2p3 r2p4 r2p5 O2N}] \
    [lreverse [segments r_load1 {VDDA r1n1 r1n2 r1n3 r1n4 r1n5 O1P} {VDDA r1p1 r1p2 r1p3 r1p4 r1p5 O1N}]]]
set y [row n [expr {$y + 400}] $items 1200 VSS 1800]

# Second and third stages side by side, then the output logic, with the static devices
# at the far end so the switching nets' tracks stay short
set items {
    {n_s2 T2 O2N O1P 0}
    {n_s3 T3 D3P O2N 0}
    {n_s3 T3 D3N O2P 0}
    {n_s2 T2 O2P O1N 0}
    {n_s4 VSS D4 D4 0}
    {n_s4 VSS DEC D4 0}
    {n_min VSS DEC PD 0}
    {n_inv VSS DECB DEC 0}
    {n_inv VSS OUT DECB 0}
    {n_inv VSS OUT PD 0}
    {n_min VSS PDB PD 0}
    {n_min VSS NB PD 0}
}
set y [row n [expr {$y + 400}] $items 1200 VSS 900 14800]

# PMOS devices in one well: third-stage loads over their pair, the output gates, then
# the bias mirror
set well_bottom [expr {$y + 1000}]
set items {
    {p_load VDDA D3P D3P 0}
    {p_load VDDA D4 D3P 0}
    {p_load VDDA D3N D3N 0}
    {p_load VDDA DEC D3N 0}
    {p_inv VDDA DECB DEC 0}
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
set y [row p [expr {$y + 1400}] $items 1200 VDDA 900 18000]
set well_top [expr {$y + 200}]

# Link each signal from row to row
foreach {net lower upper at pick} {
    O2N 3 4 low {}
    O2P 3 4 low {0 1}
    O1N 1 2 low {1 0}
    O1P 1 2 high {1 1}
    O1N 2 3 low {}
    O1P 2 3 low {}
    O1N 3 4 high {}
    O1P 3 4 high {}
    D3P 4 5 low {}
    D3N 4 5 low {}
    D4 4 5 high {}
    DEC 4 5 low {}
    DECB 4 5 low {}
    OUT 4 5 low {}
    PDB 4 5 low {}
} {
    link $net $lower $upper $at $pick
}

# Draw the taps and tracks of every row
foreach entry $row_tracks {
    lassign $entry kind ry row_begin row_end tapnet track_y reach
    if {$kind eq "p"} { set well [list $row_begin $row_end] }
    tap $kind [expr {$row_begin - 400}] [expr {$row_end + 400}] [expr {[dict get $bus_x $tapnet] - 160}] $ry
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
lassign $well well_left well_right
rect nwell [expr {$well_left - 1000}] $well_bottom [expr {$well_right + 1000}] $well_top

# Place XC1 over the first-stage loads, its bottom plate against O1N's link, and carry
# its top plate across on metal4 to O1P's link
proc tallest {net} {
    global jumpers
    set best {}
    foreach entry $jumpers {
        lassign $entry other layer shape
        if {$other eq $net && $layer eq "metal3"
                && (![llength $best] || [lindex $shape 3] - [lindex $shape 1] > [lindex $best 3] - [lindex $best 1])} {
            set best $shape
        }
    }
    return $best
}
lassign [tallest O1N] nx1 ny1 nx2 ny2
lassign [tallest O1P] px1 py1 px2 py2
lassign [dict get $devices cap outline] cx1 cy1 cx2 cy2
set cap_dx [expr {$nx2 - 100 - $cx1}]
set cap_dy [expr {($ny1 + $ny2) / 2 / 5 * 5}]
place cap $cap_dx $cap_dy
lassign [lindex [dict get $devices cap layers mimcapcontact] 0] tx1 ty1 tx2 ty2
set strap_y [expr {$cap_dy - 500}]
rect metal4 [expr {$px1 - 10}] $strap_y [expr {$cap_dx + $tx1 + 1000}] [expr {$strap_y + 1000}]
set px [expr {($px1 + $px2) / 2}]
rect metal3 [expr {$px - 250}] [expr {$strap_y + 250}] [expr {$px + 250}] [expr {$strap_y + 750}]
rect via3 [expr {$px - $via3 / 2}] [expr {$strap_y + 340}] [expr {$px + $via3 / 2}] [expr {$strap_y + 660}]

# Label OUT at the foot of its riser in the PMOS row
lassign [lindex [dict get [lindex $row_tracks end 7] OUT] 0] rx ly
box [um [expr {$rx - 160}]] [um $ly] [um [expr {$rx + 160}]] [um [expr {$ly + 320}]]
label OUT c metal2
port make [expr {[lsearch $ports OUT] + 1}]
port class output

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
