# SPICE writer: the subcircuit of a plan, device for device

# a device is a transistor {model w l d g s b} or any other kit device
# {model terminals {NET ...} params {NAME VALUE ...} prefix R}

proc nevis::spice {plan} {
    variable out
    set cell [dict get $plan cell]
    set lines [list "* $cell, written by nevis from its placement plan" \
        ".subckt $cell [join [dict get $plan ports]]"]
    set index 0
    foreach device [dict get $plan devices] {
        incr index
        if {[dict exists $device terminals]} {
            set params [join [lmap {name value} [dict get $device params] { string cat $name = $value }]]
            lappend lines [format "X%s%d %s %s %s" [dict get $device prefix] $index \
                [join [dict get $device terminals]] [dict get $device model] $params]
            continue
        }
        lappend lines [format "XM%d %s %s %s %s %s w=%s l=%s" $index \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    foreach macro [dict get $plan macros] {
        lassign $macro name sub nets
        lappend lines "X$name [join $nets] $sub"
    }
    lappend lines ".ends $cell" ""
    file mkdir [file join $out spice]
    set channel [open [file join $out spice $cell.spice] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}
