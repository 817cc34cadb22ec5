package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis
set out [file join $root build test]
file delete -force $out
nevis::configure -out $out

proc written {cell} {
    lmap path [nevis::outputs $cell] { file exists $path }
}

proc tilererror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

proc gatecentroid {plan name} {
    set sum 0.0
    set count 0
    foreach rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "polycont"} {
            lappend pads [expr {($x0 + $x1) / 2}]
        }
    }
    set index 0
    foreach device [dict get $plan devices] {
        if {[dict get $device g] eq $name} {
            set sum [expr {$sum + [lindex $pads $index]}]
            incr count
        }
        incr index
    }
    return [expr {$sum / $count}]
}

# units and names

test spell-1 {sizes spelled in cell names} {
    list [nevis::spell 2] [nevis::spell 0.5] [nevis::spell 0.15] [nevis::spell 1.41]
} {2 0p5 0p15 1p41}

test nm-1 {off-grid length is refused} -body {
    nevis::nm 0.1234
} -returnCodes error -result {length 0.1234 um is off the 5 nm grid}

test leaf-1 {leaf names parse back to sizes} {
    dict get [nevis::leaf::parse nmos_w1p5_l0p15] w
} 1.5

# pair pattern

test sequence-1 {abba row alternates drains and the common source} {
    nevis::diffpair::sequence {A B B A}
} {da ga s gb db gb s ga da}

test sequence-2 {second row of a cross-coupled pair starts on the other drain} {
    nevis::diffpair::sequence {B A A B}
} {db gb s ga da ga s gb db}

test pattern-1 {two rows swap the devices} {
    nevis::diffpair::rowpattern abba 4 2
} {{A B B A} {B A A B}}

test diffpair-1 {dummies at both row ends share the outer drain, gate on the rail} {
    set plan [nevis::diffpair::plan diffpair {type nmos w 1 l 0.15 fingers 4 pattern abba rows 1 ring 0}]
    set devices [dict get $plan devices]
    list [llength $devices] [dict get [lindex $devices 0] g] [dict get [lindex $devices 0] s] \
        [dict get [lindex $devices end] d] [dict get [lindex $devices end] g]
} {10 b da da b}

test diffpair-2 {both devices share one centroid} {
    set plan [nevis::diffpair::plan diffpair {type nmos w 1 l 0.15 fingers 4 pattern abba rows 1 ring 0}]
    expr {abs([gatecentroid $plan ga] - [gatecentroid $plan gb])}
} 0.0

test diffpair-3 {two rows give four dummies, two on each drain} {
    set plan [nevis::diffpair::plan diffpair {type nmos w 1 l 0.15 fingers 4 pattern abba rows 2 ring 0}]
    set drains {}
    foreach device [dict get $plan devices] {
        if {[dict get $device g] eq "b"} {
            lappend drains [expr {[dict get $device d] eq "b" ? [dict get $device s] : [dict get $device d]}]
        }
    }
    lsort $drains
} {da da db db}

test diffpair-4 {subcircuit holds every finger of the plan} -body {
    nevis::diffpair diffpair -type nmos -w 1 -l 0.15 -fingers 2
    set channel [open [file join $out spice diffpair_nmos_w1_l0p15_f2.spice]]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^XM\d+ .* sky130_fd_pr__nfet_01v8 w=1 l=0.15$} $text] \
        [regexp -line {^\.subckt diffpair_nmos_w1_l0p15_f2 da db ga gb s b$} $text] \
        [written diffpair_nmos_w1_l0p15_f2]
} -result {6 1 {1 1 1}}

test diffpair-5 {ring option puts the cell inside a ring cell} -body {
    set result [nevis::diffpair diffpair -type nmos -w 1 -l 0.15 -fingers 2 -ring 1]
    set plan [dict get $result plan]
    list [lmap sub [dict get $plan subplans] { dict get $sub cell }] [file exists [file join $out mag diffpair_nmos_w1_l0p15_f2_ring.mag]]
} -result {diffpair_nmos_w1_l0p15_f2_ring 1}

# bad options leave nothing behind

test bad-1 {unknown pattern names the option} -body {
    tilererror { nevis::diffpair bad -type nmos -w 1 -l 0.15 -pattern abab }
} -result [list 1 "nevis::diffpair: option '-pattern' must be one of abba, not 'abab'"]

test bad-2 {size with no leaf names the option} -body {
    list [tilererror { nevis::diffpair bad -type nmos -w 1.7 -l 0.15 }] [written bad_nmos_w1p7_l0p15_f2]
} -result [list [list 1 "nevis::diffpair: option '-w' asks for leaf 'nmos_w1p7_l0p15', which is not in leaf/"] {0 0 0}]

test bad-3 {missing size names the option} -body {
    tilererror { nevis::diffpair bad -type nmos -l 0.15 }
} -result [list 1 "nevis::diffpair: missing option '-w'"]

test bad-4 {unknown option is named} -body {
    tilererror { nevis::diffpair bad -type nmos -w 1 -l 0.15 -colour red }
} -result [list 1 "nevis::diffpair: unknown option '-colour'"]

test bad-5 {fingers that do not tile the rows} -body {
    list [tilererror { nevis::diffpair bad -type nmos -w 1 -l 0.15 -fingers 2 -rows 2 }] [written bad_nmos_w1_l0p15_f2_r2]
} -result [list [list 1 "nevis::diffpair: option '-fingers' must be a multiple of 4 for 2 row(s) of abba, not 2"] {0 0 0}]

test bad-6 {option without value} -body {
    tilererror { nevis::diffpair bad -type nmos -w }
} -result [list 1 "nevis::diffpair: option '-w' has no value"]

test bad-7 {ring around too small a box} -body {
    list [tilererror { nevis::guardring tiny_ring -around {0 0 0.5 0.5} }] [written tiny_ring]
} -result [list [list 1 "nevis::guardring: option '-around' must enclose at least 1 x 1 um"] {0 0 0}]

test bad-8 {ring of an unknown type} -body {
    tilererror { nevis::guardring odd_ring -around {0 0 5 5} -type x }
} -result [list 1 "nevis::guardring: option '-type' must be one of p, n, not 'x'"]

test bad-9 {ring with no box} -body {
    tilererror { nevis::guardring odd_ring -type p }
} -result [list 1 "nevis::guardring: missing option '-around'"]

test bad-10 {unknown logic gate} -body {
    tilererror { nevis::gate nor3 }
} -result [list 1 "nevis::gate: option '-name' must be one of inv, nand2, not 'nor3'"]

test bad-11 {a plan that fails while drawing takes its files back} -body {
    set plan [nevis::gate::plan inv]
    dict lappend plan instances [dict create cell no_such_leaf x 0 y 0]
    list [tilererror { nevis::emit $plan }] [written inv]
} -result [list [list 1 "inv: no layout for cell 'no_such_leaf'"] {0 0 0}]

# guard ring

test ring-1 {ring bands overlap into one loop on every layer} -body {
    set plan [nevis::guardring::plan r {0 0 5000 4000} p VSS]
    set layers {}
    foreach rect [dict get $plan rects] {
        dict incr layers [lindex $rect 0]
    }
    list [dict get $layers psd] [dict get $layers locali] [dict get $layers metal1] [dict get $plan bbox]
} -result {4 4 4 {-430 -430 5430 4430}}

test ring-2 {ring tiler writes its cell} -body {
    nevis::guardring test_ring -around {0 0 5 4} -net VSS
    written test_ring
} -result {1 1 1}

test ring-3 {an n ring's own well band is as wide as the well rules ask} -body {
    set plan [nevis::guardring::plan r {0 0 5000 4000} n VDD]
    set widths {}
    foreach rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "nwell"} {
            lappend widths [expr {min($x1 - $x0, $y1 - $y0)}]
        }
    }
    list [llength $widths] [tcl::mathfunc::min {*}$widths]
} -result {4 840}

test ring-4 {an n ring around p devices fills the inside with its well} -body {
    set plan [nevis::guardring::plan r {0 0 5000 4000} n VDD 1]
    lsearch -all -inline -index 0 [dict get $plan rects] nwell
} -result {{nwell -635 -635 5635 4635}}

# mirrored rows

proc mirrorplan {{center 1}} {
    set rows [list \
        [dict create kind device type nmos bulk VSS tap 1 segments [list {leaf nmos_w1_l0p15 nets {x inp tail}}]] \
        [dict create kind device type pmos bulk VDD tap 1 segments [list {leaf pmos_w1_l0p15 nets {x clk VDD}}]]]
    if {$center} {
        set rows [linsert $rows 0 [dict create kind device type nmos bulk VSS tap 1 center 1 \
            segments [list {leaf nmos_w1_l0p15 nets {VSS clk tail}}]]]
    }
    nevis::rows::build mirrored $rows {inp inn clk VDD VSS} {} {x y y x inp inn inn inp}
}

test mirror-1 {every shape off the center row has its mirror image} -body {
    set plan [mirrorplan 0]
    set shapes [lmap rect [dict get $plan rects] { lrange $rect 0 end }]
    set missing 0
    foreach rect $shapes {
        lassign $rect layer x0 y0 x1 y1
        if {[list $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1] ni $shapes} {
            incr missing
        }
    }
    set missing
} -result 0

test mirror-2 {left half holds the renamed devices} -body {
    set plan [mirrorplan]
    lsort [lmap device [dict get $plan devices] { list [dict get $device d] [dict get $device g] [dict get $device s] }]
} -result {{VSS clk tail} {x clk VDD} {x inp tail} {y clk VDD} {y inn tail}}

test mirror-3 {a center row may not hold a net that the map changes} -body {
    set rows [list [dict create kind device type nmos bulk VSS tap 1 center 1 segments [list {leaf nmos_w1_l0p15 nets {x clk tail}}]]]
    tilererror { nevis::rows::build bad $rows {clk} {} {x y y x} }
} -result [list 1 "bad: center row holds 'x', which the mirror map changes"]

test mirror-4 {only the tracks of the nets that the map keeps cross the axis} -body {
    set plan [mirrorplan]
    set crossing {}
    foreach rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "metal1" && $x0 < 0 && $x1 > 0} {
            lappend crossing $y0
        }
    }
    # clk, VSS and tail of the center row, then VSS, tail, clk and VDD of the mirrored rows
    llength $crossing
} -result 7

# middle segments, nets that cross the axis on their channel, shared tracks

proc crossplan {args} {
    set rows [list \
        [dict create kind device type nmos bulk VSS tap 1 middle [list {leaf nmos_w1_l0p15 nets {VSS clk tail}}] \
            segments [list {leaf nmos_w1_l0p15 nets {x inp tail}} {leaf nmos_w1_l0p15 nets {y x VSS}}]] \
        [dict create kind device type pmos bulk VDD tap 1 segments [list {leaf pmos_w1_l0p15 nets {x clk VDD}}]]]
    nevis::rows::build crossed $rows {inp inn clk VDD VSS} {} {x y y x inp inn inn inp} {*}$args
}

proc unmirrored {plan layers} {
    set shapes [lmap rect [dict get $plan rects] { expr {[lindex $rect 0] in $layers ? $rect : [continue]} }]
    set missing 0
    foreach rect $shapes {
        lassign $rect layer x0 y0 x1 y1
        if {[list $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1] ni $shapes} {
            incr missing
        }
    }
    return $missing
}

test cross-1 {middle segments are drawn once, the others on both sides} -body {
    lsort [lmap device [dict get [crossplan] devices] { list [dict get $device d] [dict get $device g] [dict get $device s] }]
} -result {{VSS clk tail} {x clk VDD} {x inp tail} {x y VSS} {y clk VDD} {y inn tail} {y x VSS}}

test cross-2 {a net and its image that cross on their channel need no bridge at the top} -body {
    lassign [dict get [crossplan] bbox] -> -> -> bridged
    lassign [dict get [crossplan -cross 1] bbox] -> -> -> crossed
    expr {$crossed < $bridged}
} -result 1

test cross-3 {met2 and vias are mirror images but for the climbs of the crossing off the axis} -body {
    unmirrored [crossplan -cross 1] {metal2 via1}
} -result 4

test cross-4 {the crossing climbs at the axis and at the jogs} -body {
    set centres {}
    foreach rect [dict get [crossplan -cross 1] rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "metal2" && abs($x0 + $x1) / 2 <= $nevis::rows::jog} {
            lappend centres [expr {($x0 + $x1) / 2}]
        }
    }
    lsort -integer $centres
} -result [list -$nevis::rows::jog 0 $nevis::rows::jog]

test cross-5 {a diffusion that joins nothing has no stub when tracks are shared} -body {
    set rows [list [dict create kind device type nmos bulk VSS tap 1 segments [list {leaf nmos_w1_l0p15 nets {a g mid g b}}]]]
    lmap pack {0 1} {
        set plan [nevis::rows::build packed $rows {a b g VSS} {} {} -pack $pack]
        llength [lsearch -all -index 0 [dict get $plan rects] mcon]
    }
} -result {6 5}

test cross-6 {nets whose tracks lie apart share one} -body {
    set rows [list [dict create kind device type nmos bulk VSS tap 0 segments [list \
        {leaf nmos_w1_l0p15 nets {a g a}} {leaf nmos_w1_l0p15 nets {b g b}}]]]
    lmap pack {0 1} {
        set plan [nevis::rows::build packed $rows {g} {} {} -pack $pack]
        llength [lsort -unique [lmap rect [dict get $plan rects] {
            expr {[lindex $rect 0] eq "metal1" ? [lindex $rect 2] : [continue]}
        }]]
    }
} -result {3 2}

test cross-7 {middle segments need a mirrored device row} -body {
    set rows [list [dict create kind device type nmos bulk VSS tap 1 middle [list {leaf nmos_w1_l0p15 nets {VSS g VSS}}] \
        segments [list {leaf nmos_w1_l0p15 nets {a g a}}]]]
    tilererror { nevis::rows::build bad $rows {g} }
} -result [list 1 "bad: only a mirrored device row can have middle segments"]

test cross-8 {a middle segment may not hold a net that the map changes} -body {
    set rows [list [dict create kind device type nmos bulk VSS tap 1 middle [list {leaf nmos_w1_l0p15 nets {x g VSS}}] \
        segments [list {leaf nmos_w1_l0p15 nets {a g a}}]]]
    tilererror { nevis::rows::build bad $rows {g} {} {x y y x} }
} -result [list 1 "bad: middle segment holds 'x', which the mirror map changes"]

test cross-9 {a row's cross key needs -cross 1} -body {
    set rows [list [dict create kind device type nmos bulk VSS tap 1 cross {x} segments [list {leaf nmos_w1_l0p15 nets {x g VSS}}]]]
    tilererror { nevis::rows::build bad $rows {g} {} {x y y x} }
} -result [list 1 "bad: a row can cross nets over the axis only in a mirrored cell built with -cross 1"]

test cross-12 {a row of middle segments alone takes its tie from them} -body {
    set rows [list [dict create kind device type pmos bulk VDD tap 1 segments {} \
        middle [list {leaf pmos_w1_l0p15 nets {out in VDD}}]]]
    set plan [nevis::rows::build alone $rows {in out VDD} {} {x y y x}]
    list [lsort [lmap instance [dict get $plan instances] { dict get $instance cell }]] [llength [dict get $plan devices]]
} -result {{ntap_w1 ntap_w1 pmos_w1_l0p15} 1}

proc columnx {plan net} {
    lassign [lsearch -inline -index 0 [dict get $plan labels] $net] -> -> x0 -> x1
    expr {($x0 + $x1) / 2}
}

test cross-10 {-first places the named column ahead of the ports} -body {
    set before [crossplan -cross 1]
    set after [crossplan -cross 1 -first {x}]
    list [expr {[columnx $before x] > [columnx $before inp]}] [expr {[columnx $after x] < [columnx $after inp]}]
} -result {1 1}

test cross-11 {-first may name only a net that has a column} -body {
    tilererror { crossplan -cross 1 -first {nothing} }
} -result [list 1 "crossed: option '-first' names 'nothing', which has no column"]

# columns keep clear of devices and of each other

test columns-1 {no column lies over a device band} -body {
    set plan [nevis::diffpair::plan diffpair {type nmos w 1 l 0.15 fingers 4 pattern abba rows 2 ring 0}]
    set bands {}
    foreach instance [dict get $plan instances] {
        if {[string match nmos_* [dict get $instance cell]]} {
            lappend bands [list [dict get $instance x] [dict get $instance y] \
                [expr {[dict get $instance x] + 1010}] [expr {[dict get $instance y] + 1000}]]
        }
    }
    set over 0
    foreach rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ne "metal2"} {
            continue
        }
        foreach band $bands {
            lassign $band bx0 by0 bx1 by1
            if {$x0 < $bx1 && $x1 > $bx0 && $y0 < $by1 && $y1 > $by0} {
                incr over
            }
        }
    }
    set over
} -result 0

# schematic reader

test netlist-1 {devices and their sizes come from the schematic} -body {
    set path [file join $out cases.spice]
    file mkdir $out
    set channel [open $path w]
    puts $channel "* test\n.subckt top a b VDD VSS\nXn a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\nXp a b\n+ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends"
    close $channel
    set devices [nevis::netlist $path top]
    list [dict get [nevis::segment [dict get $devices Xn]] nets] [dict get [nevis::segment [dict get $devices Xp]] leaf]
} -result {{a b VSS b a} pmos_w1_l0p15}

test netlist-2 {a missing subcircuit fails} -body {
    tilererror { nevis::netlist [file join $out cases.spice] nothere }
} -result [list 1 "[file join $out cases.spice]: no instances of subcircuit 'nothere'"]

test netlist-3 {a device with no finger leaf fails} -body {
    tilererror { nevis::segment {nets {a b c d} target sky130_fd_pr__nfet_g5v0d10v5 params {w 1 l 0.5 m 1}} }
} -result [list 1 "no finger leaf for model 'sky130_fd_pr__nfet_g5v0d10v5'"]

test netlist-4 {an instance named twice fails} -body {
    set path [file join $out twice.spice]
    set channel [open $path w]
    puts $channel "* test\n.subckt top a b VSS\nXn a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nXn b a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"
    close $channel
    tilererror { nevis::netlist $path top }
} -result [list 1 "[file join $out twice.spice]: top holds 'Xn' twice"]

test parse-1 {pair options come back from the cell name} {
    nevis::diffpair::parse diffpair_nmos_w3_l0p8_f6_r2
} {prefix diffpair type nmos w 3 l 0.8 fingers 6 rows 2}

cleanupTests
