# lw_sample layout

source layout/devices.tcl

# Generated cells go to the block's own folder, the GDS and LEF to build/layout
set root [pwd]
set out $root/build/layout
set work $root/build/lw_sample/mag
file mkdir $out $work
cd $work
puts "lw_sample: drawing into $work"

# Metal and via sizes
set via1 260
set via2 280
set via3 320
set landing 320
set riser 320
set track 320
set track_pitch 620
set bus_pitch 640
set column_pitch 4000
set finger_pitch 1200

# Generate each device once
cellname rename (UNNAMED) lw_sample_scratch
load lw_sample_scratch
set devices [dict create]

# Gates of the N row face down and those of the P row face up, away from VHOLD
generate n_switch sky130_fd_pr__nfet_01v8 w 1 l 0.15 topc 0 botc 1
generate n_dummy sky130_fd_pr__nfet_01v8 w 1.5 l 0.15 topc 0 botc 1
generate p_switch sky130_fd_pr__pfet_01v8 w 1 l 0.15 topc 1 botc 0
generate p_dummy sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 topc 1 botc 0
generate n_inverter sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 topc 1 botc 0
generate p_inverter sky130_fd_pr__pfet_01v8 w 1 l 0.15 topc 0 botc 1
generate hold_cap sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2
writeall force

# Read the pads, gate contact and diffusion of each generated device
dict for {key info} $devices {
    set layers [read_mag [dict get $info cell].mag]
    if {$key eq "hold_cap"} {
        dict set devices $key layers $layers
        continue
    }
    set diffusion [concat {*}[lmap layer {ndiff pdiff} {
        expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}
    }]]
    dict set devices $key diffusion [bounds $diffusion]
    set pads {}
    foreach r [dict get $layers viali] {
        lassign $r a b c d
        if {[lsearch -exact [lmap p [dict get $layers polycont] {overlaps $p $r}] 1] >= 0} {
            dict set devices $key gate [list [expr {$a - 60}] [expr {$b - 30}] [expr {$c + 60}] [expr {$d + 30}]]
        } else {
            lappend pads [list [expr {$a - 30}] [expr {$b - 60}] [expr {$c + 30}] [expr {$d + 60}]]
        }
    }
    dict set devices $key pads [lsort -integer -index 0 $pads]
}

# Clear the scratch cell
clear_scratch

# Build the top cell
cellname rename lw_sample_scratch lw_sample
load lw_sample

# Place a device centred on x, its diffusion's bottom or top edge on y, and
# return its pads and gate contact
proc place {key x y edge} {
    global devices
    lassign [dict get $devices $key diffusion] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2}]
    set dy [expr {$edge eq "bottom" ? $y - $y1 : $y - $y2}]
    box [um $dx] [um $dy] [um $dx] [um $dy]
    getcell [dict get $devices $key cell] child 0 0
    set pads [lmap p [dict get $devices $key pads] {shift $p $dx $dy}]
    return [list $pads [shift [dict get $devices $key gate] $dx $dy]]
}

proc via1_at {x y} {
    global via1
    rect via1 [expr {$x - $via1 / 2}] [expr {$y - $via1 / 2}] [expr {$x + $via1 / 2}] [expr {$y + $via1 / 2}]
}

# Carry a terminal on metal2 from its landing to a track, with a via at each end
set reach [dict create]
proc riser {net x from to} {
    global riser reach track
    via1_at $x $from
    set y1 [expr {min($from, $to) - $riser / 2}]
    set y2 [expr {max($from, $to) + $riser / 2}]
    rect metal2 [expr {$x - $riser / 2}] $y1 [expr {$x + $riser / 2}] $y2
    dict lappend reach $net $x
}

proc centre {net} {
    global track_y track
    return [expr {[dict get $track_y $net] + $track / 2}]
}

proc track_via {x net} {
    via1_at $x [centre $net]
}

# Landing at the end of a pad that faces its riser
proc pad_landing {pad x side} {
    global landing
    lassign $pad a b c d
    set half [expr {$landing / 2}]
    if {$side eq "top"} { set y1 [expr {$d - $landing}]; set y2 $d } else { set y1 $b; set y2 [expr {$b + $landing}] }
    rect metal1 [expr {min($a, $x - $half)}] $y1 [expr {max($c, $x + $half)}] $y2
    return [expr {($y1 + $y2) / 2}]
}

proc gate_landing {gate side} {
    global landing
    lassign $gate a b c d
    set x [expr {($a + $c) / 2}]
    set half [expr {$landing / 2}]
    if {$side eq "bottom"} { set y1 [expr {$d - $landing}]; set y2 $d } else { set y1 $b; set y2 [expr {$b + $landing}] }
    rect metal1 [expr {min($a, $x - $half)}] $y1 [expr {max($c, $x + $half)}] $y2
    return [list $x [expr {($y1 + $y2) / 2}]]
}

# Bus field on the left, one metal2 line a net
set bus_list {VSS VDDA VSIG VZERO VREF S_SIG S_ZERO S_REF SB_SIG SB_ZERO SB_REF}
bus_field $bus_list $bus_pitch

# Columns of the three gates, SIG, ZERO and REF from left to right
set inputs {SIG VSIG ZERO VZERO REF VREF}
set centres [dict create]
set x [expr {$row_start + 1800}]
foreach {name input} $inputs {
    dict set centres $name $x
    incr x $column_pitch
}
set row_end [expr {$x - $column_pitch + 1800}]

# Heights of the rows, bottom to top
set tap_bottom 0
set n_inverter_y 900
set n_field_y 2400
set n_tap_y 6300
set n_row_top 9100
set gap_y 9600
set p_row_bottom 15380
set p_tap_y 17300
set p_field_y 18400
set p_inverter_y 22700
set tap_top 24000

# Tracks of the select fields and of the gap
set track_y [dict create]
set k 0
foreach net {S_SIG S_ZERO S_REF SB_SIG SB_ZERO SB_REF} {
    dict set track_y n_$net [expr {$n_field_y + $k * $track_pitch}]
    dict set track_y p_$net [expr {$p_field_y + $k * $track_pitch}]
    incr k
}
set k 0
foreach net {n_VSIG n_VZERO n_VREF n_shield VHOLD p_shield p_VREF p_VZERO p_VSIG} {
    dict set track_y $net [expr {$gap_y + $k * $track_pitch}]
    incr k
}
set hold_y [expr {[dict get $track_y VHOLD] + $track / 2}]

# Each column: two switch halves with the dummy between them, so every gate
# is symmetric about its own VHOLD riser and the three are alike
foreach {name input} $inputs {
    set cx [dict get $centres $name]
    set left [expr {$cx - $finger_pitch}]
    set right [expr {$cx + $finger_pitch}]

    # N row, pads up to the gap, gates down to the field
    lassign [place n_switch $left $n_row_top top] pads_a gate_a
    lassign [place n_dummy $cx $n_row_top top] pads_d gate_d
    lassign [place n_switch $right $n_row_top top] pads_b gate_b
    set comb_y [expr {$n_row_top - $landing / 2}]
    rect metal1 [lindex $pads_a 1 0] [expr {$n_row_top - $landing}] [lindex $pads_b 0 2] $n_row_top
    riser VHOLD $cx $comb_y [expr {$p_row_bottom + $landing / 2}]
    track_via $cx VHOLD
    foreach pad [list [lindex $pads_a 0] [lindex $pads_b 1]] {
        lassign $pad a b c d
        set px [expr {($a + $c) / 2 / 5 * 5}]
        set ly [pad_landing $pad $px top]
        riser $input $px $ly [centre n_$input]
        track_via $px n_$input
    }

    # P row, pads down to the gap, gates up to the field
    lassign [place p_switch $left $p_row_bottom bottom] ppads_a pgate_a
    lassign [place p_dummy $cx $p_row_bottom bottom] ppads_d pgate_d
    lassign [place p_switch $right $p_row_bottom bottom] ppads_b pgate_b
    rect metal1 [lindex $ppads_a 1 0] $p_row_bottom [lindex $ppads_b 0 2] [expr {$p_row_bottom + $landing}]
    via1_at $cx [expr {$p_row_bottom + $landing / 2}]
    foreach pad [list [lindex $ppads_a 0] [lindex $ppads_b 1]] {
        lassign $pad a b c d
        set px [expr {($a + $c) / 2 / 5 * 5}]
        set ly [pad_landing $pad $px bottom]
        riser $input $px $ly [centre p_$input]
        track_via $px p_$input
    }

    # N inverter under the first half: its gate shares that half's riser and
    # its drain the dummy's
    lassign [place n_inverter $left $n_inverter_y bottom] ipads igate
    lassign [gate_landing $igate top] gx gy
    lassign [gate_landing $gate_a bottom] ax ay
    riser S_$name $gx $gy $ay
    via1_at $ax $ay
    track_via $gx n_S_$name
    set dy [pad_landing [lindex $ipads 1] $cx top]
    lassign [gate_landing $gate_d bottom] dx dgy
    riser SB_$name $cx $dy $dgy
    via1_at $cx $dgy
    track_via $cx n_SB_$name
    lassign [gate_landing $gate_b bottom] bx by
    riser S_$name $bx $by [centre n_S_$name]
    track_via $bx n_S_$name
    lassign [lindex $ipads 0] a b c d
    rect metal1 $a [expr {$tap_bottom + 300}] $c $d

    # P inverter under the dummy: its gate shares the dummy's riser and its
    # drain the second half's
    lassign [place p_inverter $cx $p_inverter_y bottom] ipads igate
    lassign [gate_landing $igate bottom] gx gy
    lassign [gate_landing $pgate_d top] px py
    riser S_$name $gx $py $gy
    via1_at $gx $gy
    track_via $gx p_S_$name
    set dy [pad_landing [lindex $ipads 1] $right bottom]
    lassign [gate_landing $pgate_b top] bx by
    riser SB_$name $bx $by $dy
    via1_at $bx $dy
    track_via $bx p_SB_$name
    lassign [gate_landing $pgate_a top] ax ay
    riser SB_$name $ax $ay [centre p_SB_$name]
    track_via $ax p_SB_$name
    lassign [lindex $ipads 0] a b c d
    rect metal1 $a $b $c [expr {$tap_top + 300}]
}

# Body taps, each strip's metal1 running left to its bus
set tap_x1 [expr {$row_start - 400}]
set tap_x2 [expr {$row_end + 400}]
foreach {kind y net} [list n $tap_bottom VSS n $n_tap_y VSS p $p_tap_y VDDA p $tap_top VDDA] {
    set xb [dict get $bus_x $net]
    tap $kind $tap_x1 $tap_x2 [expr {$xb - 160}] $y
    via1_at $xb [expr {$y + 300}]
    dict lappend bus_reach $net [expr {$y + 120}] [expr {$y + 480}]
}

# Well over the P rows
rect nwell [expr {$row_start - 1000}] [expr {$p_row_bottom - 1000}] [expr {$row_end + 1000}] [expr {$tap_top + 800}]

# Via stack from VHOLD up to metal4, clear of the capacitor's bottom plate
set stack_x [expr {$row_end + 1500}]
set first [expr {[dict get $centres SIG] - 500}]
rect metal1 $first [dict get $track_y VHOLD] [expr {$stack_x + 300}] [expr {[dict get $track_y VHOLD] + $track}]
via1_at $stack_x $hold_y
rect metal2 [expr {$stack_x - 300}] [expr {$hold_y - 300}] [expr {$stack_x + 900}] [expr {$hold_y + 300}]
set via_x [expr {$stack_x + 600}]
rect via2 [expr {$via_x - $via2 / 2}] [expr {$hold_y - $via2 / 2}] [expr {$via_x + $via2 / 2}] [expr {$hold_y + $via2 / 2}]
rect metal3 [expr {$via_x - 300}] [expr {$hold_y - 300}] [expr {$via_x + 300}] [expr {$hold_y + 300}]
rect via3 [expr {$via_x - $via3 / 2}] [expr {$hold_y - $via3 / 2}] [expr {$via_x + $via3 / 2}] [expr {$hold_y + $via3 / 2}]

# Select and input tracks from their buses to their last riser, and the
# shields on either side of VHOLD out to the via stack
dict for {name ty} $track_y {
    if {$name eq "VHOLD"} { continue }
    if {[string match *shield $name]} {
        set net VSS
        set x2 [expr {$via_x + 600}]
    } else {
        set net [string range $name 2 end]
        set x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 160}]
    }
    set xb [dict get $bus_x $net]
    rect metal1 [expr {$xb - 160}] $ty $x2 [expr {$ty + $track}]
    via1_at $xb [expr {$ty + $track / 2}]
    dict lappend bus_reach $net $ty [expr {$ty + $track}]
}

# Hold capacitor as one plate right of the stack, its top plate on VHOLD
lassign [bounds [dict get $devices hold_cap layers metal3]] cx1 cy1 cx2 cy2
set cap_dx [expr {$via_x + 300 + 1500 - $cx1}]
set cap_dy [expr {$hold_y - ($cy1 + $cy2) / 2}]
box [um $cap_dx] [um $cap_dy] [um $cap_dx] [um $cap_dy]
getcell [dict get $devices hold_cap cell] child 0 0
lassign [bounds [dict get $devices hold_cap layers mimcapcontact]] tx1 ty1 tx2 ty2
rect metal4 [expr {$via_x - 300}] [expr {$hold_y - 500}] [expr {$cap_dx + $tx1 + 1000}] [expr {$hold_y + 500}]

# Bottom plate to VSS through a tab down to the bottom tap strip
set plate_x1 [expr {$cap_dx + $cx1}]
set plate_y1 [expr {$cap_dy + $cy1}]
set tab_x [expr {$plate_x1 + 1500}]
rect metal3 [expr {$tab_x - 400}] [expr {$tap_bottom}] [expr {$tab_x + 400}] [expr {$plate_y1 + 200}]
rect via2 [expr {$tab_x - $via2 / 2}] [expr {$tap_bottom + 300 - $via2 / 2}] [expr {$tab_x + $via2 / 2}] [expr {$tap_bottom + 300 + $via2 / 2}]
rect metal2 [expr {$tab_x - 1000}] [expr {$tap_bottom + 120}] [expr {$tab_x + 300}] [expr {$tap_bottom + 480}]
via1_at [expr {$tab_x - 700}] [expr {$tap_bottom + 300}]
rect metal1 $tap_x2 [expr {$tap_bottom + 120}] [expr {$tab_x - 500}] [expr {$tap_bottom + 480}]

# Run each bus over its reach, with the port label at its top
set ports {VDDA VSS VSIG VZERO VREF S_SIG S_ZERO S_REF VHOLD}
foreach net $bus_list {
    set ys [lsort -integer [dict get $bus_reach $net]]
    set xb [dict get $bus_x $net]
    set y2 [lindex $ys end]
    rect metal2 [expr {$xb - 160}] [lindex $ys 0] [expr {$xb + 160}] $y2
    if {$net in $ports} {
        box [um [expr {$xb - 160}]] [um [expr {$y2 - 320}]] [um [expr {$xb + 160}]] [um $y2]
        label $net c metal2
        port make [expr {[lsearch $ports $net] + 1}]
    }
}
box [um [expr {$via_x - 300}]] [um [expr {$hold_y - 500}]] [um [expr {$via_x + 300}]] [um [expr {$hold_y + 500}]]
label VHOLD c metal4
port make [expr {[lsearch $ports VHOLD] + 1}]

# Write the layout and its abstract
select top cell
puts "lw_sample: outline [box values] in internal units of 5 nm"
save lw_sample
gds write $out/lw_sample.gds
lef write $out/lw_sample
puts "lw_sample: wrote $out/lw_sample.gds and $out/lw_sample.lef"
quit -noprompt
