package ifneeded lulwilk 0.1 [list apply {{dir} {
    foreach file {wave.tcl count.tcl predict.tcl spice.tcl channel.tcl netlist.tcl} {
        source [file join $dir $file]
    }
    package provide lulwilk 0.1
}} $dir]
