# Co-simulation word tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build tests cosim]
file mkdir $folder

# Build the wrapper as it is, and a test build with data bit 3 unknown
set sources [lmap name {lw_cosim lw_ctrl lw_gray} {file join $root rtl $name.sv}]
puts "compiling the controller twice for the co-simulation tests"
exec iverilog -g2012 -s lw_cosim -o [file join $folder plain.vvp] {*}$sources 2>@1
exec iverilog -g2012 -s lw_cosim_x -o [file join $folder unknown.vvp] [file join $root tests cases lw_cosim_x.sv] {*}$sources 2>@1

# A conversion of the controller alone: CMP rises 600 ns after the trigger's wake
# and hold, so raw is the count of the cycles from the count's start to there
proc controller_deck {image cmpRise} {
    set inputs [list d_rst_n d_trig d_low d_low d_low d_cmp d_low {*}[lrepeat 7 d_low] d_low d_low \
        {*}[lrepeat 10 d_low] d_low d_read0]
    set done [expr {102e-9 + (375 + 2 + 23 + 1024 + 4) * 4e-9}]
    return [join [list \
        "controller alone" \
        ".param vdd=1.8" \
        "VDDA vdda 0 {vdd}" \
        "RLOAD vdda 0 1meg" \
        [::lulwilk::channel::controller $inputs $image] \
        "VTRIG a_trig 0 PWL(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0)" \
        "VCMP cmp 0 PWL(0 0 [::lulwilk::channel::ns $cmpRise] 0 [::lulwilk::channel::ns [expr {$cmpRise + 0.1e-9}]] {vdd})" \
        "ain \[a_trig cmp\] \[d_trig d_cmp\] in_bridge" \
        [::lulwilk::channel::word_reader $done 0 100e-9] \
        ".end"] \n]
}

proc convert {image} {
    set deck [controller_deck $image 3.001e-6]
    set name [file rootname [file tail $image]]
    set here [pwd]
    cd $::folder
    set text [::lulwilk::spice::run $::folder $name $deck]
    cd $here
    ::lulwilk::channel::outcome $name $text
}

test cosim-plain {the plain build reads the count of CMP's rise, 4 ns a count} {
    set found [convert ./plain.vvp]
    set expected [expr {(3.001e-6 - 102e-9 - (375 + 2 + 23) * 4e-9) / 4e-9}]
    list [expr {abs([dict get $found raw] - $expected) <= 2}] [dict get $found ovf]
} {1 0}

test cosim-unknown {a build that leaves data bit 3 unknown fails the read} -body {
    convert ./unknown.vvp
} -returnCodes error -match glob -result {*data3 reads * neither 0 nor 1}
