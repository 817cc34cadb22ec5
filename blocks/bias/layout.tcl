set here [file dirname [info script]]
set devices [nevis::netlist [file join $here bias.spice] bias]

proc device {name} {
    dict get $::devices $name
}

proc macro {name plan} {
    set ports [dict get $plan ports]
    set nets [dict get [device $name] nets]
    dict create plan $plan name $name nets [join [lmap port $ports net $nets { list $port $net }]]
}

proc row {type bulk names} {
    dict create kind device type $type bulk $bulk tap 1 segments [lmap name $names { nevis::segment [device $name] }]
}

# a mirror tile in its own ring, sized by its name in the schematic
proc mirror {name} {
    set options [nevis::mirror::parse [dict get [device $name] target]]
    dict get [nevis::mirror [dict get $options prefix] -type [dict get $options type] \
        -w [dict get $options w] -l [dict get $options l] -ratios [dict get $options ratios] \
        -fingers [dict get $options fingers] -pattern [dict get $options pattern] \
        -rows [dict get $options rows] -diode [dict get $options diode] \
        -dummies [dict get $options dummies] -ring 1] plan
}

set options [nevis::resarray::parse [dict get [device Xresistor] target]]
set resistor [dict get [nevis::resarray [dict get $options prefix] -strings [list r [dict get $options counts]] \
    -w [dict get $options w] -l [dict get $options l] -rows [dict get $options rows] -ring 1] plan]

# the two mirrors stacked in one cell of about the resistor's height, which stands beside it
set nets {pgate ngate outgate cascode mid0 mid1 mid2 mid3 VDD VSS}
set tiles [nevis::rows::build bias_mirrors [list \
    [dict create kind macro macros [list [macro Xnmirror [mirror Xnmirror]]]] \
    [dict create kind macro macros [list [macro Xpmirror [mirror Xpmirror]]]]] $nets]
nevis::draw $tiles
set mirrors [dict create plan $tiles name Xmirrors nets [join [lmap net $nets { list $net $net }]]]

# the multiplier at the bottom, then the outputs' cascodes, the start-up and the tiles;
# the start-up row holds the schematic's Xstart devices and is left out when it has none
set rows [list \
    [row nmos VSS {Xwide1 Xunit Xwide2}] \
    [row nmos VSS {Xcascode0 Xcascode1 Xcascode2 Xcascode3 Xcasbias}]]
set startup [lsearch -all -inline -glob [dict keys $devices] Xstart*]
if {[llength $startup]} {
    lappend rows [row pmos VDD $startup]
}
lappend rows [dict create kind macro macros [list [macro Xresistor $resistor] $mirrors]]

set plan [nevis::rows::build bias $rows {IB1 IB2 IB3 VDD VSS} [dict create type p net VSS]]

# nets that benches hold or probe keep their names on a layout copy only through a label in the top cell
foreach net {pgate ngate} {
    if {[lsearch -exact -index 0 [dict get $plan labels] $net] < 0} {
        error "bias: no label for net '$net' in the top cell"
    }
}
nevis::draw $plan
