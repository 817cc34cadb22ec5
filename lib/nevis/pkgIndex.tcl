package ifneeded nevis 0.1 [list apply {{dir} {
    foreach file {nevis leaf rows guardring diffpair mirror gate resarray caparray moscap netlist spice draw} {
        source [file join $dir $file.tcl]
    }
    package provide nevis 0.1
}} $dir]
