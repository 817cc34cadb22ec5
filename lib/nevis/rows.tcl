namespace eval nevis::rows {
    # routing grid in nm: met1 tracks run along channels between rows,
    # one per net, and met2 columns at the right join a net's tracks
    variable wire 260
    variable pitch 460
    variable gap 400
    variable margin 300
    variable macrogap 1400
    variable clearance 600
}

# A row is a dict. A device row has kind device, type (nmos, pmos or
# pmoslvt), bulk, tap (1 for a tie at its left end) and segments, each
# {leaf NAME nets {d g d g d ...}}: diffusion and gate nets alternate and
# neighbouring fingers share a diffusion. A macro row has kind macro and
# macros, each {plan PLAN nets {port net ...} name INSTANCE}.
#
# The plan that build returns holds instances, rects, labels, devices,
# macros, pins (port -> {x y} at the top edge) and bbox, all in nm.

proc nevis::rows::build {cell rows ports {ring {}}} {
    variable wire
    variable pitch
    variable margin
    variable clearance

    set plan [dict create cell $cell ports $ports instances {} rects {} labels {} \
        devices {} macros {} pins {} subplans {}]
    set channels {}
    set cursor 0
    set right 0
    set left 0

    # rows, bottom up
    foreach row $rows {
        switch -- [dict get $row kind] {
            device { set placed [device $plan $row $cursor] }
            macro { set placed [macro $plan $row $cursor] }
            default { error "$cell: unknown row kind '[dict get $row kind]'" }
        }
        lassign $placed plan rowchannels cursor extent
        lappend channels {*}$rowchannels
        set left [expr {min($left, [lindex $extent 0])}]
        set right [expr {max($right, [lindex $extent 1])}]
    }

    # nets that need a column: ports and nets seen in two channels
    set seen [dict create]
    foreach channel $channels {
        foreach net [dict get $channel nets] {
            dict lappend seen $net [dict get $channel id]
        }
    }
    foreach port $ports {
        if {![dict exists $seen $port]} {
            error "$cell: port '$port' reaches no device"
        }
    }
    set columns $ports
    dict for {net ids} $seen {
        if {[llength [lsort -unique $ids]] > 1 && $net ni $columns} {
            lappend columns $net
        }
    }
    set columnx [dict create]
    set x [expr {$right + $clearance + $wire / 2}]
    foreach net $columns {
        dict set columnx $net $x
        incr x $pitch
    }
    set edge [expr {$x - $pitch + $wire / 2 + $margin}]

    # guard ring around everything drawn so far
    set top $cursor
    if {$ring ne ""} {
        set net [dict get $ring net]
        if {$net ni $ports} {
            error "$cell: ring net '$net' must be a port"
        }
        set around [list [expr {$left - $clearance}] [expr {-$clearance}] \
            [expr {$edge + $clearance}] [expr {$top + $clearance}]]
        set ringplan [nevis::guardring::plan ${cell}_ring $around [dict get $ring type] $net]
        dict lappend plan subplans $ringplan
        dict lappend plan instances [dict create cell ${cell}_ring x 0 y 0]
        lassign [dict get $ringplan bbox] left bottom edge ringtop
        set top [expr {$ringtop + $margin}]
        set ringy [dict get $ringplan side]
    } else {
        set bottom 0
    }

    # tracks, contacts to them and columns
    set spans [dict create]
    foreach channel $channels {
        set plan [tracks $plan $channel $columnx spans]
    }
    foreach net $columns {
        set x [dict get $columnx $net]
        lassign [dict get $spans $net] low high
        if {$net in $ports} {
            set high $top
            dict set plan pins $net [list $x $top]
            dict lappend plan labels [list $net metal2 [expr {$x - $wire / 2}] \
                [expr {$top - $wire}] [expr {$x + $wire / 2}] $top]
        } else {
            set high [expr {$high + 230}]
        }
        if {$ring ne "" && $net eq [dict get $ring net]} {
            dict lappend plan rects [list via1 [expr {$x - 130}] [expr {$ringy - 130}] \
                [expr {$x + 130}] [expr {$ringy + 130}]]
        }
        dict lappend plan rects [list metal2 [expr {$x - $wire / 2}] [expr {$low - 230}] \
            [expr {$x + $wire / 2}] $high]
    }

    dict set plan bbox [list $left $bottom $edge $top]
    return $plan
}

proc nevis::rows::device {plan row cursor} {
    variable gap
    variable pitch
    variable margin
    set sd $nevis::leaf::sd
    set type [dict get $row type]
    set bulk [dict get $row bulk]
    set cell [dict get $plan cell]

    # fingers and ties along x, y relative to the diffusion bottom
    set places {}
    set gates {}
    set diffusions {}
    set devices {}
    set x 0
    set height 0
    if {[dict get $row tap]} {
        set tap [expr {$type eq "nmos" ? "ptap" : "ntap"}]
        set first [nevis::leaf::parse [dict get [lindex [dict get $row segments] 0] leaf]]
        set tapleaf [nevis::leaf::tapname $tap [dict get $first w]]
        lappend places [list $tapleaf $x]
        lappend diffusions [list $bulk [expr {$x + $sd / 2}]]
        set x [expr {$sd + $gap}]
    }
    foreach segment [dict get $row segments] {
        set leaf [dict get $segment leaf]
        set info [nevis::leaf::parse $leaf]
        if {[dict get $info type] ne $type} {
            error "$cell: leaf '$leaf' in a $type row"
        }
        set nets [dict get $segment nets]
        if {[llength $nets] < 3 || [llength $nets] % 2 != 1} {
            error "$cell: segment nets '$nets' must alternate diffusion and gate"
        }
        set l [nevis::nm [dict get $info l]]
        set step [expr {$sd + $l}]
        set height [expr {max($height, [nevis::nm [dict get $info w]])}]
        set fingers [expr {([llength $nets] - 1) / 2}]
        for {set k 0} {$k < $fingers} {incr k} {
            set fx [expr {$x + $k * $step}]
            lappend places [list $leaf $fx]
            lappend gates [list [lindex $nets [expr {2 * $k + 1}]] [expr {$fx + $sd + $l / 2}] $l]
            lappend devices [dict create model [dict get $info model] \
                w [dict get $info w] l [dict get $info l] \
                d [lindex $nets [expr {2 * $k}]] g [lindex $nets [expr {2 * $k + 1}]] \
                s [lindex $nets [expr {2 * $k + 2}]] b $bulk]
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend diffusions [list [lindex $nets [expr {2 * $k}]] [expr {$x + $k * $step + $sd / 2}]]
        }
        set x [expr {$x + $fingers * $step + $sd + $gap}]
    }
    set width [expr {$x - $gap}]

    # vertical positions from the number of gate tracks below
    set gatenets [unique [lmap gate $gates { lindex $gate 0 }]]
    set diffnets [unique [lmap diffusion $diffusions { lindex $diffusion 0 }]]
    set y [expr {$cursor + $margin + 130 + ([llength $gatenets] - 1) * $pitch + 890}]
    set gatebase [expr {$y - 890}]
    set diffbase [expr {$y + $height + 430}]

    foreach place $places {
        dict lappend plan instances [dict create cell [lindex $place 0] x [lindex $place 1] y $y]
    }
    foreach device $devices {
        dict lappend plan devices $device
    }

    # gate pads below the diffusion
    set terms {}
    foreach gate $gates {
        lassign $gate net gx l
        set half [expr {max(165, $l / 2)}]
        dict lappend plan rects [list poly [expr {$gx - $half}] [expr {$y - 560}] [expr {$gx + $half}] [expr {$y - 230}]]
        dict lappend plan rects [list poly [expr {$gx - $l / 2}] [expr {$y - 230}] [expr {$gx + $l / 2}] $y]
        dict lappend plan rects [list polycont [expr {$gx - 85}] [expr {$y - 480}] [expr {$gx + 85}] [expr {$y - 310}]]
        lappend terms [list $net $gx li [expr {$y - 230}]]
    }
    set channels [list [dict create id "$cursor.gate" nets $gatenets base $gatebase step -$pitch terms $terms]]

    # diffusion stubs above
    set terms {}
    foreach diffusion $diffusions {
        lassign $diffusion net dx
        lappend terms [list $net $dx li [expr {$y + 20}]]
    }
    lappend channels [dict create id "$cursor.diff" nets $diffnets base $diffbase step $pitch terms $terms]

    # well over the whole row
    if {$type ne "nmos"} {
        set well $nevis::leaf::well
        dict lappend plan rects [list nwell -$well [expr {$y - $well}] [expr {$width + $well}] [expr {$y + $height + $well}]]
    }

    set top [expr {$diffbase + ([llength $diffnets] - 1) * $pitch + 130 + $margin}]
    return [list $plan $channels $top [list [expr {$type eq "nmos" ? 0 : -$nevis::leaf::well}] [expr {$width + $nevis::leaf::well}]]]
}

proc nevis::rows::macro {plan row cursor} {
    variable macrogap
    variable margin
    variable pitch
    set bottom [expr {$cursor + $margin}]
    set x 0
    set height 0
    set terms {}
    foreach macro [dict get $row macros] {
        set sub [dict get $macro plan]
        lassign [dict get $sub bbox] bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set oy [expr {$bottom - $by0}]
        dict lappend plan instances [dict create cell [dict get $sub cell] x $ox y $oy name [dict get $macro name]]
        set nets [dict get $macro nets]
        set ordered {}
        foreach port [dict get $sub ports] {
            if {![dict exists $nets $port]} {
                error "[dict get $plan cell]: macro '[dict get $macro name]' leaves port '$port' unconnected"
            }
            set net [dict get $nets $port]
            lappend ordered $net
            lassign [dict get $sub pins $port] px py
            lappend terms [list $net [expr {$px + $ox}] m2 [expr {$py + $oy}]]
        }
        dict lappend plan macros [list [dict get $macro name] [dict get $sub cell] $ordered]
        set height [expr {max($height, $by1 - $by0)}]
        set x [expr {$x + $bx1 - $bx0 + $macrogap}]
    }
    set base [expr {$bottom + $height + 430}]
    set nets [unique [lmap term $terms { lindex $term 0 }]]
    set channels [list [dict create id "$cursor.macro" nets $nets base $base step $pitch terms $terms]]
    set top [expr {$base + ([llength $nets] - 1) * $pitch + 130 + $margin}]
    return [list $plan $channels $top [list 0 [expr {$x - $macrogap}]]]
}

# one met1 track for each net of a channel, with stubs from every terminal

proc nevis::rows::tracks {plan channel columnx spansname} {
    upvar $spansname spans
    variable wire
    set xs [dict create]
    set nets [dict get $channel nets]
    foreach term [dict get $channel terms] {
        lassign $term net x layer from
        set index [lsearch -exact $nets $net]
        set y [expr {[dict get $channel base] + $index * [dict get $channel step]}]
        dict lappend xs $net $x
        if {$layer eq "li"} {
            dict lappend plan rects [list locali [expr {$x - 85}] [expr {min($from, $y - 85)}] [expr {$x + 85}] [expr {max($from, $y + 85)}]]
            dict lappend plan rects [list mcon [expr {$x - 85}] [expr {$y - 85}] [expr {$x + 85}] [expr {$y + 85}]]
        } else {
            dict lappend plan rects [list metal2 [expr {$x - $wire / 2}] $from [expr {$x + $wire / 2}] [expr {$y + 230}]]
            dict lappend plan rects [list via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]
        }
    }
    foreach net $nets {
        set index [lsearch -exact $nets $net]
        set y [expr {[dict get $channel base] + $index * [dict get $channel step]}]
        set low [tcl::mathfunc::min {*}[dict get $xs $net]]
        set high [tcl::mathfunc::max {*}[dict get $xs $net]]
        if {[dict exists $columnx $net]} {
            set cx [dict get $columnx $net]
            set high [expr {max($high, $cx)}]
            dict lappend plan rects [list via1 [expr {$cx - 130}] [expr {$y - 130}] [expr {$cx + 130}] [expr {$y + 130}]]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
            } else {
                dict set spans $net [list $y $y]
            }
        }
        dict lappend plan rects [list metal1 [expr {$low - 200}] [expr {$y - $wire / 2}] [expr {$high + 230}] [expr {$y + $wire / 2}]]
    }
    return $plan
}

proc nevis::rows::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}
