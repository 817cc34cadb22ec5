set here [file dirname [info script]]
set devices [nevis::netlist [file join $here comparator.spice] comparator]

proc device {name} {
    dict get $::devices $name
}

proc macro {name plan} {
    set ports [dict get $plan ports]
    set nets [dict get [device $name] nets]
    dict create plan $plan name $name nets [join [lmap port $ports net $nets { list $port $net }]]
}

# tiles: one pair cell serves both pairs when they have one size
set pairs {}
foreach name {Xsignal Xreference} {
    set cell [dict get [device $name] target]
    if {![dict exists $pairs $cell]} {
        set options [nevis::diffpair::parse $cell]
        set result [nevis::diffpair [dict get $options prefix] -type [dict get $options type] \
            -w [dict get $options w] -l [dict get $options l] \
            -fingers [dict get $options fingers] -rows [dict get $options rows]]
        dict set pairs $cell [dict get $result plan]
    }
}
set nand [dict get [nevis::gate nand2] plan]

# rows from the tail up to the set-reset latch
set rows [list \
    [dict create kind device type nmos bulk VSS tap 1 segments [list [nevis::segment [device Xtail]]]] \
    [dict create kind macro macros [list \
        [macro Xsignal [dict get $pairs [dict get [device Xsignal] target]]] \
        [macro Xreference [dict get $pairs [dict get [device Xreference] target]]]]] \
    [dict create kind device type nmos bulk VSS tap 1 segments [list \
        [nevis::segment [device Xlatchnx]] [nevis::segment [device Xlatchny]]]] \
    [dict create kind device type pmos bulk VDD tap 1 segments [list \
        [nevis::segment [device Xresetx]] [nevis::segment [device Xlatchpx]] \
        [nevis::segment [device Xresetlx]] [nevis::segment [device Xresetly]] \
        [nevis::segment [device Xlatchpy]] [nevis::segment [device Xresety]]]] \
    [dict create kind macro macros [list [macro Xnandp $nand] [macro Xnandn $nand]]]]

set plan [nevis::rows::build comparator $rows {INP INN REFP REFN CLK OUTP OUTN VDD VSS} \
    [dict create type p net VSS]]
nevis::draw $plan
