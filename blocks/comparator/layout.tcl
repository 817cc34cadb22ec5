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

# one side of a logic gate of the schematic as a row segment, turned end for
# end, its inner node named for the instance
proc gate {name type inner} {
    set gate [dict get $nevis::gate::gates [dict get [device $name] target]]
    set map [dict create mid $inner]
    foreach port [dict get $gate ports] net [dict get [device $name] nets] {
        dict set map $port $net
    }
    set segment [dict get $gate $type]
    dict set segment nets [lreverse [lmap net [dict get $segment nets] { dict get $map $net }]]
    return $segment
}

# two one-finger devices of one size that share their source diffusion
proc shared {first second} {
    set one [nevis::segment [device $first]]
    set other [nevis::segment [device $second]]
    lassign [dict get $one nets] drain input source
    if {[dict get $other leaf] ne [dict get $one leaf] || [lindex [dict get $other nets] end] ne $source} {
        error "$first and $second cannot share a source"
    }
    dict set one nets [concat $drain $input [lreverse [dict get $other nets]]]
    return $one
}

# the left half is the mirror image of the right half with these nets swapped
set mirror {x y y x latx laty laty latx OUTP OUTN OUTN OUTP INP REFP REFP INP INN REFN REFN INN
    gp rp rp gp gn rn rn gn midp midn midn midp}

# tiles, and the NAND cell whose subcircuit the schematic instantiates
set options [nevis::diffpair::parse [dict get [device Xsignal] target]]
set pair [dict get [nevis::diffpair [dict get $options prefix] -type [dict get $options type] \
    -w [dict get $options w] -l [dict get $options l] \
    -fingers [dict get $options fingers] -rows [dict get $options rows]] plan]
nevis::gate nand2

# right half, bottom up: the clock inverters and the tail on the axis, the
# transmission gates' n halves beside the hold capacitors, their
# low-threshold p halves,
# the signal pair, then the latch rows with the NAND gates' fingers
# clkb and clkd are charged from VDD every period, so the inverters have
# narrow rows of their own, the n row without a tie, and the columns of
# both nets stand close to the axis
set rows [list \
    [dict create kind device type nmos bulk VSS tap 0 segments {} \
        middle [list [shared Xdelayn Xinvertn] [nevis::segment [device Xtail]]]] \
    [dict create kind device type pmos bulk VDD tap 1 segments {} \
        middle [list [shared Xdelayp Xinvertp]]] \
    [dict create kind device type nmos bulk VSS tap 1 segments [list \
        [nevis::segment [device Xpassgp]] [nevis::segment [device Xpassgn]] [shared Xholdgp Xholdgn]]] \
    [dict create kind device type pmoslvt bulk VDD tap 1 segments [list \
        [nevis::segment [device Xsamplegp]] [nevis::segment [device Xsamplegn]]]] \
    [dict create kind macro macros [list [macro Xsignal $pair Xreference]]] \
    [dict create kind device type nmos bulk VSS tap 1 cross {OUTP} \
        segments [list [nevis::segment [device Xlatchnx]] [gate Xnandp nmos midp]]] \
    [dict create kind device type pmos bulk VDD tap 1 \
        segments [list [shared Xresetx Xresetlx] [nevis::segment [device Xlatchpx]] [gate Xnandp pmos midp]]]]

# the held gates' columns are placed first, next to the pairs, so that INP
# and INN stand between them and the clock columns
set plan [nevis::rows::build comparator $rows {INP INN REFP REFN CLK OUTP OUTN VDD VSS} \
    [dict create type p net VSS] $mirror -cross 1 -pack 1 -first {gp gn}]
nevis::draw $plan
set ::comparatorplan $plan
