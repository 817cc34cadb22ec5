set here [file dirname [info script]]
set devices [nevis::netlist [file join $here comparator.spice] comparator]

proc device {name} {
    dict get $::devices $name
}

proc macro {name plan image} {
    set ports [dict get $plan ports]
    set nets [dict get [device $name] nets]
    dict create plan $plan name $name mirrorname $image \
        nets [join [lmap port $ports net $nets { list $port $net }]]
}

# the left half is the mirror image of the right half with these nets swapped
set mirror {x y y x latx laty laty latx OUTP OUTN OUTN OUTP INP REFP REFP INP INN REFN REFN INN}

# tiles
set options [nevis::diffpair::parse [dict get [device Xsignal] target]]
set pair [dict get [nevis::diffpair [dict get $options prefix] -type [dict get $options type] \
    -w [dict get $options w] -l [dict get $options l] \
    -fingers [dict get $options fingers] -rows [dict get $options rows]] plan]
set nand [dict get [nevis::gate nand2] plan]

# right half from the tail up to the set-reset latch; the tail sits on the axis
set rows [list \
    [dict create kind device type nmos bulk VSS tap 1 center 1 segments [list [nevis::segment [device Xtail]]]] \
    [dict create kind macro macros [list [macro Xsignal $pair Xreference]]] \
    [dict create kind device type nmos bulk VSS tap 1 segments [list [nevis::segment [device Xlatchnx]]]] \
    [dict create kind device type pmos bulk VDD tap 1 segments [list \
        [nevis::segment [device Xresetx]] [nevis::segment [device Xlatchpx]] [nevis::segment [device Xresetlx]]]] \
    [dict create kind macro macros [list [macro Xnandp $nand Xnandn]]]]

set plan [nevis::rows::build comparator $rows {INP INN REFP REFN CLK OUTP OUTN VDD VSS} \
    [dict create type p net VSS] $mirror]
nevis::draw $plan
