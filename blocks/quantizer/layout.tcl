set here [file dirname [info script]]
set devices [nevis::netlist [file join $here quantizer.spice] quantizer]
set ports {INP INN CLK VREFP VREFN OUTP1 OUTP2 OUTP3 OUTP4 OUTP5 OUTP6 OUTP7
    OUTN1 OUTN2 OUTN3 OUTN4 OUTN5 OUTN6 OUTN7 VDD VSS}

if {![info exists ::comparatorplan]} {
    error "quantizer: build the comparator first"
}

proc macro {name plan} {
    set nets [dict get $::devices $name nets]
    dict create plan $plan name $name \
        nets [concat {*}[lmap port [dict get $plan ports] net $nets { list $port $net }]]
}

# ladder
set options [nevis::resarray::parse [dict get $devices Xladder target]]
set counts [dict get $options counts]
set names {top step6 step5 step4 step3 step2 step1 bottom}
if {[llength $counts] != [llength $names]} {
    error "quantizer: the ladder needs [llength $names] strings, not [llength $counts]"
}
set strings [concat {*}[lmap name $names count $counts { list $name $count }]]
set ladder [dict get [nevis::resarray [dict get $options prefix] -strings $strings \
    -w [dict get $options w] -l [dict get $options l] -rows [dict get $options rows] -ring 1] plan]

# tap stores, one cell for each size the schematic asks for
set stores {}
set storeplans [dict create]
foreach k {0 1 2 3 4 5 6} {
    set target [dict get $devices Xstore$k target]
    if {![dict exists $storeplans $target]} {
        set options [nevis::moscap::parse $target]
        dict set storeplans $target [dict get [nevis::moscap [dict get $options prefix] \
            -w [dict get $options w] -l [dict get $options l] -columns [dict get $options columns] \
            -rows [dict get $options rows] -mim [dict get $options mim] -ring 1] plan]
    }
    lappend stores [macro Xstore$k [dict get $storeplans $target]]
}

# the ladder turned flat and the tap stores in a row of their own, the
# comparators in one row above it
set turned [macro Xladder $ladder]
dict set turned orient 90
set rows [list \
    [dict create kind macro macros [concat [list $turned] $stores]] \
    [dict create kind macro macros [lmap k {1 2 3 4 5 6 7} { macro Xcompare$k $::comparatorplan }]]]

# the ladder taps are high-impedance, so each runs between ground tracks
set plan [nevis::rows::build quantizer $rows $ports {} {} \
    -shield {tap0 tap1 tap2 tap3 tap4 tap5 tap6} -ground VSS]
nevis::draw $plan
