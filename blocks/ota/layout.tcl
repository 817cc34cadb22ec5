set here [file dirname [info script]]

# the tiler of each instance; the cell names carry every size but not the
# names of strings and capacitors, which only name ports and are p and n here
set tilers {
    Xsources mirror Xinput diffpair Xloads mirror Xsecond diffpair Xcmfb diffpair
    Xsense resarray Xmiller caparray Xnrep diffpair Xdump diffpair
}

# the replicas in the load reference and the common-mode dump, which ota3 alone holds
set optional {Xnrep Xdump}

set ports {INP INN OUTP OUTN VCM IBIAS VDD VSS}
set probes {tail ctail nref firstp firstn sense}

proc flags {options keys} {
    concat {*}[lmap key $keys { list -$key [dict get $options $key] }]
}

proc sides {target counts} {
    if {[llength $counts] != 2} {
        error "$target: expected two strings or capacitors, p and n, not [llength $counts]"
    }
    return [list p [lindex $counts 0] n [lindex $counts 1]]
}

# each structure in its own ring, tiled once: the op-amps share some cells,
# and tiling one again would redraw it under the op-amps that hold it
set built [dict create]

proc structure {instance target} {
    global tilers built
    if {[dict exists $built $target]} {
        return [dict get $built $target]
    }
    set tiler [dict get $tilers $instance]
    set options [nevis::${tiler}::parse $target]
    set prefix [dict get $options prefix]
    switch -- $tiler {
        diffpair {
            set result [nevis::diffpair $prefix {*}[flags $options {type w l fingers rows}] -ring 1]
        }
        mirror {
            set result [nevis::mirror $prefix {*}[flags $options {type w l ratios fingers pattern rows diode dummies}] -ring 1]
        }
        resarray {
            set result [nevis::resarray $prefix -strings [sides $target [dict get $options counts]] \
                {*}[flags $options {w l rows}] -ring 1]
        }
        caparray {
            set result [nevis::caparray $prefix -caps [sides $target [dict get $options counts]] \
                {*}[flags $options {w l}] -ring 1]
        }
    }
    if {[dict get $result cell] ne $target} {
        error "$instance: the $tiler tiler built '[dict get $result cell]' for '$target'"
    }
    dict set built $target [dict get $result plan]
    return [dict get $result plan]
}

proc width {plan} {
    lassign [dict get $plan bbox] x0 y0 x1 y1
    expr {$x1 - $x0}
}

proc netsof {macros names} {
    set nets {}
    foreach name $names {
        foreach {port net} [dict get $macros $name nets] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# a net that the top cell has no column for is labelled over the core's
# own label of it, so benches can probe it on the extracted netlist

proc probe {plan core net} {
    if {[lsearch -exact -index 0 [dict get $plan labels] $net] >= 0} {
        return $plan
    }
    set label [lsearch -exact -index 0 -inline [dict get $core labels] $net]
    if {$label eq ""} {
        error "[dict get $plan cell]: no label for net '$net'"
    }
    foreach instance [dict get $plan instances] {
        if {[dict exists $instance name] && [dict get $instance name] eq "core"} {
            set dx [dict get $instance x]
            set dy [dict get $instance y]
        }
    }
    lassign $label - layer x0 y0 x1 y1
    set box [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    dict lappend plan rects [list $layer {*}$box]
    dict lappend plan labels [list $net $layer {*}$box]
    return $plan
}

foreach ota {ota1 ota2 ota3} {
    set devices [nevis::netlist [file join $here $ota.spice] $ota]
    set macros [dict create]
    dict for {instance device} $devices {
        if {![dict exists $tilers $instance]} {
            error "$ota: instance '$instance' is no structure of a tiler"
        }
        set plan [structure $instance [dict get $device target]]
        set nets [dict get $device nets]
        if {[llength $nets] != [llength [dict get $plan ports]]} {
            error "$ota: '$instance' has [llength $nets] nets for the [llength [dict get $plan ports]] ports of [dict get $plan cell]"
        }
        dict set macros $instance [dict create plan $plan name $instance \
            nets [concat {*}[lmap port [dict get $plan ports] net $nets { list $port $net }]]]
    }
    foreach instance [dict keys $tilers] {
        if {$instance ni $optional && ![dict exists $macros $instance]} {
            error "$ota: the floor plan places '$instance', which the schematic does not hold"
        }
    }

    # the sense strings stand beside a core of the other structures; a
    # first-stage load longer than the Miller array stands there too, turned
    if {[width [dict get $macros Xloads plan]] > [width [dict get $macros Xmiller plan]]} {
        set corerows {{Xsecond Xcmfb} Xinput Xsources Xmiller}
        set beside {Xloads Xsense}
        dict set macros Xloads orient 90
    } else {
        set corerows {{Xloads Xsecond} {Xinput Xcmfb} Xsources Xmiller}
        set beside {Xsense}
    }

    # the replicas take a row of their own above the second stage
    set replicas [lmap name $optional { expr {[dict exists $macros $name] ? $name : [continue]} }]
    if {[llength $replicas]} {
        set corerows [linsert $corerows 1 $replicas]
    }

    # turned over, the strings and the Miller array bring their outputs up
    dict set macros Xsense orient 180
    dict set macros Xmiller orient 180

    # the core's ports: the op-amp's own, then the nets it shares with the structures beside it
    set inside [netsof $macros [concat {*}$corerows]]
    set outside [netsof $macros $beside]
    set coreports [lmap net [concat $ports $outside] { expr {$net in $inside ? $net : [continue]} }]
    set coreports [nevis::rows::unique $coreports]
    set rows [lmap names $corerows {
        dict create kind macro macros [lmap name $names { dict get $macros $name }]
    }]
    set core [nevis::rows::build ${ota}_core $rows $coreports]

    set row [lmap name $beside { dict get $macros $name }]
    lappend row [dict create plan $core name core nets [concat {*}[lmap net $coreports { list $net $net }]]]
    set plan [nevis::rows::build $ota [list [dict create kind macro macros $row]] $ports]
    foreach net $probes {
        set plan [probe $plan $core $net]
    }
    dict lappend plan subplans $core
    nevis::draw $plan
}
