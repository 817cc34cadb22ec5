set here [file dirname [info script]]

# one script for each tiler's test structures
foreach script [lsort [glob -directory $here *.tcl]] {
    if {[file tail $script] ne "layout.tcl"} {
        source $script
    }
}
