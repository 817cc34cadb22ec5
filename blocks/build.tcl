set blocksdir [file dirname [file normalize [info script]]]
lappend auto_path [file join $blocksdir .. lib]
package require nevis

# argv also holds magic's own options and files
set blocks {}
foreach word $argv {
    if {[file exists [file join $blocksdir $word layout.tcl]]} {
        lappend blocks $word
    }
}

if {[catch {
    foreach block $blocks {
        puts "building $block"
        source [file join $blocksdir $block layout.tcl]
    }
} problem]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
