package ifneeded lulwilk 0.1 [list apply {{dir} {
    foreach file {wave.tcl curve.tcl count.tcl spice.tcl model.tcl channel.tcl netlist.tcl inl.tcl} {
        source [file join $dir $file]
    }
    package provide lulwilk 0.1
}} $dir]
