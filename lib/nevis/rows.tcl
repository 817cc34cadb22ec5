namespace eval nevis::rows {
    # routing grid in nm: met1 tracks run along channels between rows,
    # one per net, and met2 columns at the sides join a net's tracks
    variable wire 260
    variable pitch 460
    variable gap 400
    variable margin 300
    variable macrogap 1400
    variable clearance 600
    variable axis 400

    # a turned macro's side pins climb lanes from lanegap out; a met4 pin
    # drops to met2 this far out of its macro
    variable lanegap 430
    variable drop 450

    # where a net and its image cross the axis on a channel's tracks, one
    # climbs at the axis and the other this far either side of it
    variable jog 600
}

# a device row: kind device, type, bulk, tap and segments of
# {leaf NAME nets {d g d g d ...}}; a macro row: kind macro and macros of
# {plan PLAN nets {port net ...} name INSTANCE ?mirrorname IMAGE? ?orient DEGREES?}.
# With a mirror map the rows are the right half and the left half is their
# image with the nets renamed; a row with center 1 is drawn once on the axis,
# and a mirrored device row's middle segments are drawn once across it; a
# row may hold middle segments alone.
# With -cross 1 a net and its image cross the axis in the lowest channel
# that carries both rather than on bridges at the top, and a row's cross key
# names nets whose images its upper channel carries for that. With -pack 1
# nets whose tracks lie apart share one, and a diffusion whose net joins
# nothing else has no stub. With -shield NETS every track and column of
# those nets runs between tracks or columns of the ground net (-ground, or
# the ring net), and where another net's met2 crosses such a track the net
# drops to local interconnect under a met1 bridge of the ground net. Columns
# of the nets of -first are placed before every other column, so they stand
# nearest their terminals.

proc nevis::rows::build {cell rows ports {ring {}} {mirror {}} args} {
    set options [nevis::options nevis::rows::build {cross 0 pack 0 shield {} ground {} first {}} $args]
    nevis::choose nevis::rows::build cross [dict get $options cross] {0 1}
    nevis::choose nevis::rows::build pack [dict get $options pack] {0 1}
    set shield [shielding $cell $options $ports $ring $mirror]
    if {[dict size $shield]} {
        # a second layout stacks each channel's shielded nets again, now
        # that the columns of the first show where each net's wires go
        set rows [lmap row $rows {
            dict set row ground [dict get $shield ground]
            dict set row shield [dict get $shield nets]
        }]
        set lead [dict get $options first]
        set first [layout $cell $rows $ports $ring $mirror 0 {} {} $shield $lead]
        set stacks [dict create]
        foreach channel [dict get $first channels] {
            dict set stacks [dict get $channel row] [dict get $channel kind] \
                [restack $channel [dict get $first columnx] [dict get $first reach] [dict get $shield nets]]
        }
        set index -1
        set rows [lmap row $rows {
            if {[dict exists $stacks [incr index]]} {
                dict set row stacks [dict get $stacks $index]
            }
            set row
        }]
        return [dict get [layout $cell $rows $ports $ring $mirror 0 {} {} $shield $lead] plan]
    }
    if {[dict get $options pack]} {
        set lone [lone $rows $ports $mirror]
        set rows [lmap row $rows { dict set row lone $lone }]
    }
    set lead [dict get $options first]
    set first [layout $cell $rows $ports $ring $mirror [dict get $options cross] {} {} {} $lead]
    if {![dict get $options pack]} {
        return [dict get $first plan]
    }

    # the same rows again with the shared tracks; columns keep their places,
    # which stay clear because every net keeps its order within its channel
    set slots [dict create]
    foreach channel [dict get $first channels] {
        dict set slots [dict get $channel row] [dict get $channel kind] \
            [share $channel [dict get $first columnx] $mirror]
    }
    set index 0
    set rows [lmap row $rows {
        set kinds [dict get $slots $index]
        incr index
        dict set row slots $kinds
    }]
    set second [layout $cell $rows $ports $ring $mirror [dict get $options cross] \
        [dict get $first columns] [dict get $first places]]
    return [dict get $second plan]
}

# the shielded nets and their ground net, or nothing without -shield

proc nevis::rows::shielding {cell options ports ring mirror} {
    set nets [dict get $options shield]
    set ground [dict get $options ground]
    if {![llength $nets]} {
        if {$ground ne ""} {
            error "$cell: option '-ground' needs '-shield'"
        }
        return {}
    }
    if {[dict size $mirror] || [dict get $options pack]} {
        error "$cell: option '-shield' works neither in a mirrored cell nor with -pack 1"
    }
    if {$ground eq ""} {
        if {$ring eq ""} {
            error "$cell: option '-shield' needs '-ground' or a ring"
        }
        set ground [dict get $ring net]
    }
    if {$ground ni $ports} {
        error "$cell: ground net '$ground' must be a port"
    }
    set seen {}
    foreach net $nets {
        if {$net eq $ground || $net in $ports || $net in $seen} {
            error "$cell: net '$net' cannot be shielded, as it is the ground net, a port or named twice"
        }
        lappend seen $net
    }
    return [dict create nets $nets ground $ground]
}

# one layout of the rows; given columns keep the places given with them

proc nevis::rows::layout {cell rows ports ring mirror cross columns places {guarded {}} {lead {}}} {
    variable wire
    variable pitch
    variable margin
    variable clearance
    variable axis
    variable macrogap

    set plan [dict create cell $cell ports $ports instances {} rects {} labels {} \
        devices {} macros {} pins {} subplans {}]
    set mirrored [expr {[dict size $mirror] > 0}]
    set channels {}
    set blocks {}
    set cursor 0
    set right 0
    set left 0

    # each net and its image, once, while they have not crossed the axis
    set pairs {}
    if {$mirrored && $cross} {
        dict for {net other} $mirror {
            if {$net ne $other && [list $other $net] ni $pairs} {
                lappend pairs [list $net $other]
            }
        }
    }
    set crossed {}

    # rows, bottom up
    set index 0
    foreach row $rows {
        set center [expr {[dict exists $row center] && [dict get $row center]}]
        set origin 0
        if {$mirrored && !$center} {
            # mirrored macros keep their wells a whole macro gap apart
            set origin [expr {[dict get $row kind] eq "macro" ? $macrogap / 2 : $axis}]
        }
        if {$mirrored && [dict get $row kind] eq "macro"} {
            foreach macro [dict get $row macros] {
                if {[dict exists $macro orient] && [dict get $macro orient] != 0} {
                    error "$cell: macro '[dict get $macro name]' cannot be turned in a mirrored cell"
                }
            }
        }
        if {[dict exists $row middle]} {
            if {!$mirrored || $center || [dict get $row kind] ne "device"} {
                error "$cell: only a mirrored device row can have middle segments"
            }
            foreach segment [dict get $row middle] {
                foreach net [dict get $segment nets] {
                    if {[image $mirror $net] ne $net} {
                        error "$cell: middle segment holds '$net', which the mirror map changes"
                    }
                }
            }
        }
        if {[dict exists $row cross]} {
            if {!$mirrored || !$cross} {
                error "$cell: a row can cross nets over the axis only in a mirrored cell built with -cross 1"
            }
            dict set row carry [lmap net [dict get $row cross] { image $mirror $net }]
        }
        dict set row pairs $pairs
        set before [counts $plan]
        switch -- [dict get $row kind] {
            device { set placed [device $plan $row $cursor $origin] }
            macro { set placed [macro $plan $row $cursor $origin] }
            default { error "$cell: unknown row kind '[dict get $row kind]'" }
        }
        lassign $placed plan rowchannels cursor extent rowblocks once
        if {$once ne ""} {
            set before $once
        }
        set rowchannels [lmap channel $rowchannels { dict set channel row $index }]
        incr index
        foreach channel $rowchannels {
            foreach pair [twists $channel] {
                lappend crossed {*}$pair
            }
        }
        set pairs [lmap pair $pairs { expr {[lindex $pair 0] in $crossed ? [continue] : $pair} }]
        lassign $extent low high
        if {$center} {
            set shift [expr {-(($low + $high) / 2 / 5 * 5)}]
            set plan [shifted $plan $before $shift]
            set rowchannels [lmap channel $rowchannels { shiftterms $channel $shift }]
            set rowblocks [lmap block $rowblocks {
                lassign $block x0 y0 x1 y1 net
                list [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1 $net
            }]
            set low [expr {$low + $shift}]
            set high [expr {$high + $shift}]
            foreach channel $rowchannels {
                foreach net [dict get $channel nets] {
                    if {[image $mirror $net] ne $net} {
                        error "$cell: center row holds '$net', which the mirror map changes"
                    }
                }
            }
        } elseif {$mirrored} {
            set plan [reflect $plan $before $mirror $row]
            set rowchannels [lmap channel $rowchannels { dict set channel mirrored 1 }]
            set low [expr {-$high}]
        }
        lappend channels {*}$rowchannels
        lappend blocks {*}$rowblocks
        set left [expr {min($left, $low)}]
        set right [expr {max($right, $high)}]
    }
    if {$mirrored} {
        set right [expr {max($right, -$left)}]
        set left [expr {-$right}]
    }

    # right-hand terminals and left-hand terminals of every channel
    set sides [dict create]
    foreach channel $channels {
        foreach term [dict get $channel terms] {
            set net [lindex $term 0]
            dict set sides right $net [dict get $channel id] 1
            if {[dict exists $channel mirrored]} {
                dict set sides left [image $mirror $net] [dict get $channel id] 1
            }
        }
        foreach pair [twists $channel] {
            foreach net $pair {
                foreach side {right left} {
                    dict set sides $side $net [dict get $channel id] 1
                }
            }
        }
    }
    set present [dict create]
    foreach side {right left} {
        if {[dict exists $sides $side]} {
            dict for {net ids} [dict get $sides $side] {
                dict set present $net $side [dict size $ids]
            }
        }
    }
    foreach port $ports {
        if {![dict exists $present $port]} {
            error "$cell: port '$port' reaches no device"
        }
    }
    set shielded {}
    if {[dict size $guarded]} {
        set shielded [dict get $guarded nets]
        foreach net $shielded {
            if {![dict exists $present $net]} {
                error "$cell: shielded net '$net' reaches no device"
            }
        }
    }

    # columns: ports, nets of two channels and nets seen on both sides that
    # cross the axis on no channel
    if {$columns eq ""} {
        foreach net [dict keys $present] {
            set where [dict get $present $net]
            set spread [tcl::mathop::+ {*}[dict values $where]]
            set needed [expr {$net in $ports || $spread > 1 || [dict size $where] > 1}]
            if {$net in $crossed} {
                set needed [expr {$net in $ports || ([dict exists $where right] && [dict get $where right] > 1)}]
            }
            if {$mirrored && ![dict exists $where right]} {
                set needed 0
            }
            if {$needed} {
                lappend columns $net
            }
        }
        set columns [concat [lmap port $ports { expr {$port in $columns ? $port : [continue]} }] \
            [lmap net $columns { expr {$net in $ports ? [continue] : $net} }]]

        # shielded columns last, those whose highest track is lowest first
        if {[llength $shielded]} {
            set heights [dict create]
            foreach channel $channels {
                foreach net [dict get $channel nets] {
                    if {$net in $shielded && $net in $columns} {
                        set y [level $channel $net]
                        if {![dict exists $heights $net] || [dict get $heights $net] < $y} {
                            dict set heights $net $y
                        }
                    }
                }
            }
            set columns [concat [lmap net $columns { expr {$net in $shielded ? [continue] : $net} }] \
                [lmap item [lsort -integer -index 1 [lmap {net y} $heights { list $net $y }]] { lindex $item 0 }]]
        }

        # columns of -first ahead of all others
        foreach net $lead {
            if {$net ni $columns} {
                error "$cell: option '-first' names '$net', which has no column"
            }
        }
        set columns [concat $lead [lmap net $columns { expr {$net in $lead ? [continue] : $net} }]]
        if {$mirrored} {
            foreach port $ports {
                set other [image $mirror $port]
                if {![dict exists $present $port right] && $other ni $columns} {
                    lappend columns $other
                }
            }
        }
        set places [place $columns $channels $blocks $ports $mirror $crossed $shielded]
    }
    set columnx [dict create]
    set edge $right
    foreach net $columns x $places {
        dict set columnx right $net $x
        if {$mirrored} {
            dict set columnx left [image $mirror $net] [expr {-$x}]
        }
        set aside [expr {$net in $shielded ? $pitch : 0}]
        set edge [expr {max($edge, $x + $aside + $wire / 2 + $margin)}]
        set left [expr {min($left, $x - $aside - $wire / 2 - $margin)}]
    }
    if {$mirrored} {
        set left [expr {-$edge}]
    }

    # bridges join the two columns of a net that both halves use; they come
    # in pairs of a net and its image with the ring net between pairs, so
    # both nets of a pair see the same neighbours
    set bridges {}
    set bridgey {}
    if {$mirrored} {
        set shield {}
        if {$ring ne "" && [dict exists $columnx left [dict get $ring net]]} {
            set shield [dict get $ring net]
        }
        set paired {}
        foreach net $columns {
            set other [image $mirror $net]
            if {$other ne $net && [dict exists $columnx left $net] && $net ni $paired && $net ni $crossed} {
                lappend bridges {*}$shield $net $other
                lappend paired $net $other
            }
        }
        if {[llength $bridges]} {
            lappend bridges {*}$shield
        }
        set y [expr {$cursor + 130}]
        foreach net $bridges {
            lappend bridgey $y
            incr y $pitch
        }
        if {[llength $bridges]} {
            set cursor [expr {$y - $pitch + 130 + $margin}]
        }
    }

    # guard ring around everything drawn so far
    set top $cursor
    set bottom 0
    if {$ring ne ""} {
        set net [dict get $ring net]
        if {$net ni $ports} {
            error "$cell: ring net '$net' must be a port"
        }
        set around [list [expr {$left - $clearance}] [expr {-$clearance}] \
            [expr {$edge + $clearance}] [expr {$top + $clearance}]]
        # an n ring around p rows alone shares their well
        set fill [expr {[dict get $ring type] eq "n"}]
        foreach row $rows {
            if {[dict get $row kind] ne "device" || [dict get $row type] eq "nmos"} {
                set fill 0
            }
        }
        set ringplan [nevis::guardring::plan ${cell}_ring $around [dict get $ring type] $net $fill]
        dict lappend plan subplans $ringplan
        dict lappend plan instances [dict create cell ${cell}_ring x 0 y 0]
        lassign [dict get $ringplan bbox] left bottom edge ringtop
        set top [expr {$ringtop + $margin}]
        set ringy [dict get $ringplan side]
    }

    # tracks, contacts to them, bridges and columns
    set spans [dict create]
    foreach channel $channels {
        set plan [tracks $plan $channel $columnx $mirror spans $shielded]
    }
    foreach net $bridges y $bridgey {
        set from [dict get $columnx left $net]
        set to [dict get $columnx right $net]
        dict lappend plan rects [list metal1 [expr {$from - 230}] [expr {$y - $wire / 2}] [expr {$to + 230}] [expr {$y + $wire / 2}]]
        foreach side {left right} cx [list $from $to] {
            dict lappend plan rects [list via1 [expr {$cx - 130}] [expr {$y - 130}] [expr {$cx + 130}] [expr {$y + 130}]]
            span spans $side $net $y
        }
    }
    set labelled {}
    set reach [dict create]
    foreach side {right left} {
        if {![dict exists $columnx $side]} {
            continue
        }
        dict for {net x} [dict get $columnx $side] {
            lassign [dict get $spans $side $net] low high
            set high [expr {$high + 230}]
            if {$net in $ports} {
                set high $top
                if {![dict exists $plan pins $net]} {
                    dict set plan pins $net [list $x $top]
                }
            }

            # inner nets are labelled too, so benches can probe them in a layout copy
            if {$net ni $labelled} {
                lappend labelled $net
                dict lappend plan labels [list $net metal2 [expr {$x - $wire / 2}] \
                    [expr {$high - $wire}] [expr {$x + $wire / 2}] $high]
            }
            if {$ring ne "" && $net eq [dict get $ring net]} {
                dict lappend plan rects [list via1 [expr {$x - 130}] [expr {$ringy - 130}] \
                    [expr {$x + 130}] [expr {$ringy + 130}]]
            }
            dict lappend plan rects [list metal2 [expr {$x - $wire / 2}] [expr {$low - 230}] \
                [expr {$x + $wire / 2}] $high]
            dict set reach $net [list $x [expr {$low - 230}] $high]
        }
    }
    if {[dict size $guarded]} {
        set plan [shields $plan $channels $columnx $reach $guarded]
    }

    dict set plan bbox [list $left $bottom $edge $top]
    return [dict create plan $plan channels $channels columns $columns places $places columnx $columnx \
        reach $reach]
}

# nets of one terminal in the rows, neither a port nor seen on the other side

proc nevis::rows::lone {rows ports mirror} {
    set count [dict create]
    foreach row $rows {
        if {[dict get $row kind] eq "macro"} {
            foreach macro [dict get $row macros] {
                foreach {port net} [dict get $macro nets] {
                    dict incr count $net 2
                }
            }
            continue
        }
        set segments [dict get $row segments]
        if {[dict exists $row middle]} {
            lappend segments {*}[dict get $row middle]
        }
        foreach segment $segments {
            foreach net [dict get $segment nets] {
                dict incr count $net
            }
        }
        dict incr count [dict get $row bulk] 2
        if {[dict exists $row cross]} {
            foreach net [dict get $row cross] {
                dict incr count $net 2
            }
        }
    }
    set result {}
    dict for {net times} $count {
        set other [image $mirror $net]
        if {$times == 1 && $net ni $ports && ($other eq $net || ![dict exists $count $other])} {
            lappend result $net
        }
    }
    return $result
}

# track of each net of a channel when nets whose pieces lie apart may share
# one; nets keep their order, so a column that cleared another net's stub
# still clears it

proc nevis::rows::share {channel columnx mirror} {
    set pieces [pieces $channel $columnx $mirror]
    set slots [dict create]
    set slot 0
    set taken {}
    foreach net [dict get $channel nets] {
        set mine [dict get $pieces $net]
        if {[overlap $mine $taken]} {
            incr slot
            set taken {}
        }
        dict set slots $net $slot
        lappend taken {*}$mine
    }
    return $slots
}

# two sets of pieces come closer than two track ends and a metal1 space

proc nevis::rows::overlap {pieces others} {
    set apart [expr {2 * 230 + 140}]
    foreach piece $pieces {
        lassign $piece low high
        foreach other $others {
            lassign $other otherlow otherhigh
            if {$low < $otherhigh + $apart && $high > $otherlow - $apart} {
                return 1
            }
        }
    }
    return 0
}

# x of each column on the right: near the net's own terminals, clear of
# every device band, macro and other net's pin stub that its span crosses,
# and a pitch from every column whose span overlaps

proc nevis::rows::place {columns channels blocks ports mirror {crossed {}} {shielded {}}} {
    variable wire
    variable pitch
    variable jog
    set keep [expr {$wire / 2 + 200}]
    set mirrored [expr {[dict size $mirror] > 0}]
    set top 1e12

    # vertical span and mean terminal x of each column net
    set spans [dict create]
    set sums [dict create]
    foreach channel $channels {
        foreach term [dict get $channel terms] {
            lassign $term net x
            span spans right $net [level $channel $net]
            dict lappend sums $net $x
        }
        foreach pair [twists $channel] {
            foreach net $pair {
                span spans right $net [level $channel $net]
            }
        }
    }
    set result {}
    set placed {}
    foreach net $columns {
        lassign [dict get $spans right $net] low high
        if {$net in $ports || ($mirrored && [image $mirror $net] ne $net && $net ni $crossed)} {
            set high $top
        }
        set low [expr {$low - 230}]
        set high [expr {$high + 230}]
        set xs [dict get $sums $net]
        set wanted [expr {round(([tcl::mathop::+ {*}$xs] / double([llength $xs])) / 10.0) * 10}]
        # columns keep clear of the jogs of nets that cross the axis
        set floor [expr {$mirrored ? $pitch : -1e12}]
        if {[llength $crossed]} {
            set floor [expr {$jog + $wire + 140}]
        }

        # candidates: the wanted place and the edges of everything in the way;
        # a shielded column takes a ground column a pitch either side
        set aside [expr {$net in $shielded ? $pitch : 0}]
        set candidates [list [expr {max($wanted, $floor)}]]
        set far $floor
        foreach block $blocks {
            lassign $block x0 y0 x1 y1
            lappend candidates [expr {$x1 + $keep + $aside}] [expr {$x0 - $keep - $aside}]
            set far [expr {max($far, $x1 + $keep + $aside)}]
        }
        foreach column $placed {
            lassign $column cx
            lappend candidates [expr {$cx + $pitch + $aside}] [expr {$cx - $pitch - $aside}] \
                [expr {$cx + $pitch}] [expr {$cx - $pitch}]
            set far [expr {max($far, $cx + $pitch + $aside)}]
        }
        lappend candidates $far
        set best {}
        foreach x [lsort -real -unique $candidates] {
            if {$x < $floor || ![free $x $low $high $net $blocks $placed $keep $pitch]} {
                continue
            }
            if {$aside && !([free [expr {$x - $aside}] [expr {$low - $aside}] [expr {$high + $aside}] {} \
                    $blocks $placed $keep $pitch] && [free [expr {$x + $aside}] [expr {$low - $aside}] \
                    [expr {$high + $aside}] {} $blocks $placed $keep $pitch])} {
                continue
            }
            if {$best eq "" || abs($x - $wanted) < abs($best - $wanted)} {
                set best $x
            }
        }
        set best [expr {int($best)}]
        lappend placed [list $best $low $high]
        if {$aside} {
            foreach x [list [expr {$best - $aside}] [expr {$best + $aside}]] {
                lappend placed [list $x [expr {$low - $aside}] [expr {$high + $aside}] ground]
            }
        }
        lappend result $best
    }
    return $result
}

proc nevis::rows::free {x low high net blocks placed keep pitch} {
    foreach block $blocks {
        lassign $block x0 y0 x1 y1 owner
        if {($owner ne $net || $net eq "") && $y1 > $low && $y0 < $high && $x1 > $x - $keep && $x0 < $x + $keep} {
            return 0
        }
    }
    foreach column $placed {
        lassign $column cx y0 y1 ground
        if {$net eq "" && $ground ne "" && $cx == $x} {
            continue
        }
        if {$y1 > $low && $y0 < $high && abs($cx - $x) < $pitch} {
            return 0
        }
    }
    return 1
}

proc nevis::rows::image {mirror net} {
    if {[dict exists $mirror $net]} {
        return [dict get $mirror $net]
    }
    return $net
}

proc nevis::rows::span {spansname side net y} {
    upvar $spansname spans
    if {[dict exists $spans $side $net]} {
        lassign [dict get $spans $side $net] low high
        dict set spans $side $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $side $net [list $y $y]
    }
}

# y of a net's track in a channel

proc nevis::rows::level {channel net} {
    if {[dict exists $channel slots $net]} {
        set slot [dict get $channel slots $net]
    } else {
        set slot [lsearch -exact [dict get $channel nets] $net]
    }
    expr {[dict get $channel base] + $slot * [dict get $channel step]}
}

# tracks of a channel's nets, the first slot is at the base

proc nevis::rows::depth {nets slots} {
    if {![llength $nets]} {
        return 0
    }
    if {[dict size $slots]} {
        return [expr {[tcl::mathfunc::max {*}[dict values $slots]] + 1}]
    }
    return [llength $nets]
}

# pairs of a net and its image that cross the axis on a channel's tracks

proc nevis::rows::twists {channel} {
    if {![dict exists $channel twists]} {
        return {}
    }
    return [dict get $channel twists]
}

# a channel's nets with the first pair of a net and its image that has not
# yet crossed the axis moved to its far end, one track apart, and the
# crossing and the pairs left; the track between them is named for the
# crossing. No other net's stub passes the crossing there, and one crossing
# a channel keeps the climbs at the axis apart.

proc nevis::rows::arrange {nets pairs} {
    set twists {}
    set rest {}
    foreach pair $pairs {
        lassign $pair net other
        if {[llength $twists] || $net ni $nets || $other ni $nets} {
            lappend rest $pair
            continue
        }
        if {[lsearch -exact $nets $other] < [lsearch -exact $nets $net]} {
            lassign [list $other $net] net other
        }
        set nets [lmap item $nets { expr {$item in $pair ? [continue] : $item} }]
        lappend nets $net [list twist $net] $other
        lappend twists [list $net $other]
    }
    return [list $nets $twists $rest]
}

proc nevis::rows::counts {plan} {
    lmap key {instances rects devices macros} { llength [dict get $plan $key] }
}

# moves what a row added along x

proc nevis::rows::shifted {plan before shift} {
    lassign $before instances rects
    set moved [lrange [dict get $plan instances] 0 [expr {$instances - 1}]]
    foreach instance [lrange [dict get $plan instances] $instances end] {
        dict set instance x [expr {[dict get $instance x] + $shift}]
        lappend moved $instance
    }
    dict set plan instances $moved
    set moved [lrange [dict get $plan rects] 0 [expr {$rects - 1}]]
    foreach rect [lrange [dict get $plan rects] $rects end] {
        lassign $rect layer x0 y0 x1 y1
        lappend moved [list $layer [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1]
    }
    dict set plan rects $moved
    return $plan
}

proc nevis::rows::shiftterms {channel shift} {
    dict set channel terms [lmap term [dict get $channel terms] {
        lset term 1 [expr {[lindex $term 1] + $shift}]
    }]
    return $channel
}

# adds the mirror image of what a row added, nets renamed

proc nevis::rows::reflect {plan before mirror row} {
    lassign $before instances rects devices macros
    foreach instance [lrange [dict get $plan instances] $instances end] {
        dict set instance x [expr {-[dict get $instance x]}]
        dict set instance flip 1
        if {[dict exists $instance name]} {
            set name [dict get $instance name]
            dict set instance name [mirrorname $row $name]
        }
        dict lappend plan instances $instance
    }
    foreach rect [lrange [dict get $plan rects] $rects end] {
        lassign $rect layer x0 y0 x1 y1
        dict lappend plan rects [list $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    foreach device [lrange [dict get $plan devices] $devices end] {
        foreach terminal {d g s b} {
            dict set device $terminal [image $mirror [dict get $device $terminal]]
        }
        dict lappend plan devices $device
    }
    foreach macro [lrange [dict get $plan macros] $macros end] {
        lassign $macro name sub nets
        dict lappend plan macros [list [mirrorname $row $name] $sub [lmap net $nets { image $mirror $net }]]
    }
    return $plan
}

proc nevis::rows::mirrorname {row name} {
    if {[dict get $row kind] eq "macro"} {
        foreach macro [dict get $row macros] {
            if {[dict get $macro name] eq $name && [dict exists $macro mirrorname]} {
                return [dict get $macro mirrorname]
            }
        }
    }
    return ${name}_mirror
}

proc nevis::rows::device {plan row cursor origin} {
    variable gap
    variable pitch
    variable margin
    set sd $nevis::leaf::sd
    set endcap $nevis::leaf::endcap
    set type [dict get $row type]
    set bulk [dict get $row bulk]

    # middle segments centred on the axis
    set middle {{} {} {} {} 0}
    set start $origin
    set low $origin
    if {[dict exists $row middle]} {
        set end [lindex [fingers $plan $type $bulk [dict get $row middle] 0 {}] 0]
        set half [expr {($end - $gap) / 2 / 5 * 5}]
        set middle [lassign [fingers $plan $type $bulk [dict get $row middle] -$half once] end]
        set start [expr {max($origin, $end)}]
        set low -$half
    }

    # fingers and ties along x, y relative to the diffusion bottom
    set x $start
    set places {}
    set diffusions {}
    if {[dict get $row tap]} {
        set tap [expr {$type eq "nmos" ? "ptap" : "ntap"}]
        # a row of middle segments alone takes its tie's width from them
        set first [nevis::leaf::parse [dict get [lindex [concat [dict get $row segments] [setting $row middle {}]] 0] leaf]]
        set tapleaf [nevis::leaf::tapname $tap [dict get $first w]]
        lappend places [list $tapleaf $x]
        lappend diffusions [list $bulk [expr {$x + $sd / 2}] {}]
        set x [expr {$x + $sd + $gap}]
    }
    lassign [fingers $plan $type $bulk [dict get $row segments] $x {}] x own gates segmentdiffusions devices height
    set width [expr {$x - $gap}]
    lassign $middle middleplaces middlegates middlediffusions middledevices middleheight
    set places [concat $middleplaces $places $own]
    set gates [concat $middlegates $gates]
    set diffusions [concat $middlediffusions $diffusions $segmentdiffusions]
    set devices [concat $middledevices $devices]
    set height [expr {max($height, $middleheight)}]

    # vertical positions from the number of gate tracks below
    set slots [dict merge [dict create gate {} diff {}] [setting $row slots {}]]
    set carry [setting $row carry {}]
    set pairs [setting $row pairs {}]
    lassign [arrange [unique [lmap gate $gates { lindex $gate 0 }]] $pairs] gatenets gatetwists pairs
    set lone [setting $row lone {}]
    set diffusions [lmap diffusion $diffusions { expr {[lindex $diffusion 0] in $lone ? [continue] : $diffusion} }]
    lassign [arrange [unique [concat [lmap diffusion $diffusions { lindex $diffusion 0 }] $carry]] $pairs] \
        diffnets difftwists
    set shielded [setting $row shield {}]
    set gatenets [screen $gatenets [lmap gate $gates { lrange $gate 0 1 }] $shielded [setting $row stacks {}] gate]
    set diffnets [screen $diffnets $diffusions $shielded [setting $row stacks {}] diff]
    set y [expr {$cursor + $margin + 130 + ([depth $gatenets [dict get $slots gate]] - 1) * $pitch + 890}]
    set gatebase [expr {$y - 890}]
    set diffbase [expr {$y + $height + 430}]

    # the middle's shapes come first, so that mirroring starts after them
    set once {}
    if {[llength $middleplaces]} {
        lassign [counts $plan] instances rects devicecount macros
        set once [list [expr {$instances + [llength $middleplaces]}] [expr {$rects + 3 * [llength $middlegates]}] \
            [expr {$devicecount + [llength $middledevices]}] $macros]
    }
    foreach place $places {
        dict lappend plan instances [dict create cell [lindex $place 0] x [lindex $place 1] y $y]
    }
    foreach device $devices {
        dict lappend plan devices $device
    }

    # gate pads below the diffusion
    set terms {}
    foreach gate $gates {
        lassign $gate net gx l mark
        set half [expr {max(165, $l / 2)}]
        dict lappend plan rects [list poly [expr {$gx - $half}] [expr {$y - 560}] [expr {$gx + $half}] [expr {$y - 230}]]
        dict lappend plan rects [list poly [expr {$gx - $l / 2}] [expr {$y - 230}] [expr {$gx + $l / 2}] $y]
        dict lappend plan rects [list polycont [expr {$gx - 85}] [expr {$y - 480}] [expr {$gx + 85}] [expr {$y - 310}]]
        lappend terms [list $net $gx li [expr {$y - 230}] $mark]
    }
    set channels [list [dict create id "$cursor.gate" kind gate nets $gatenets base $gatebase step -$pitch \
        terms $terms slots [dict get $slots gate] twists $gatetwists]]

    # diffusion stubs above
    set terms {}
    foreach diffusion $diffusions {
        lassign $diffusion net dx mark
        lappend terms [list $net $dx li [expr {$y + 20}] $mark]
    }
    lappend channels [dict create id "$cursor.diff" kind diff nets $diffnets base $diffbase step $pitch \
        terms $terms slots [dict get $slots diff] twists $difftwists]

    # well over the whole row
    # a mirrored row's well runs to the axis, where it joins its image
    set well $nevis::leaf::well
    if {$type ne "nmos"} {
        set begin [expr {$origin > 0 ? 0 : $start - $well}]
        dict lappend plan rects [list nwell $begin [expr {$y - $well}] [expr {$width + $well}] [expr {$y + $height + $well}]]
    }

    set top [expr {$diffbase + ([depth $diffnets [dict get $slots diff]] - 1) * $pitch + 130 + $margin}]
    set band [list [expr {$low - $well}] [expr {$y - 560}] [expr {$width + $well}] [expr {$y + $height + $endcap}] {}]
    return [list $plan $channels $top [list [expr {$low - $well}] [expr {$width + $well}]] [list $band] $once]
}

# fingers of segments from x: the x past them and a gap, then the leaf
# places, gates, diffusions, devices and the widest finger; mark tags the
# gates and diffusions

proc nevis::rows::fingers {plan type bulk segments x mark} {
    variable gap
    set sd $nevis::leaf::sd
    set cell [dict get $plan cell]
    set places {}
    set gates {}
    set diffusions {}
    set devices {}
    set height 0
    foreach segment $segments {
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
        set count [expr {([llength $nets] - 1) / 2}]
        for {set k 0} {$k < $count} {incr k} {
            set fx [expr {$x + $k * $step}]
            lappend places [list $leaf $fx]
            lappend gates [list [lindex $nets [expr {2 * $k + 1}]] [expr {$fx + $sd + $l / 2}] $l $mark]
            lappend devices [dict create model [dict get $info model] \
                w [dict get $info w] l [dict get $info l] \
                d [lindex $nets [expr {2 * $k}]] g [lindex $nets [expr {2 * $k + 1}]] \
                s [lindex $nets [expr {2 * $k + 2}]] b $bulk]
        }
        for {set k 0} {$k <= $count} {incr k} {
            lappend diffusions [list [lindex $nets [expr {2 * $k}]] [expr {$x + $k * $step + $sd / 2}] $mark]
        }
        set x [expr {$x + $count * $step + $sd + $gap}]
    }
    return [list $x $places $gates $diffusions $devices $height]
}

# pins in the upper half of a macro go up to the channel above the row and
# the others down to a channel below it; a turned macro (orient 90, 180 or
# 270, clockwise as in Magic) carries its pins along, and a pin turned to a
# side climbs its own met2 lane to the channel above

proc nevis::rows::macro {plan row cursor origin} {
    variable macrogap
    variable margin
    variable pitch
    variable wire
    variable lanegap
    variable drop
    set cell [dict get $plan cell]

    # pins of each macro relative to its turned outline, and the nets below
    set items {}
    set lower {}
    set deep {top 0 bottom 0}
    foreach macro [dict get $row macros] {
        set sub [dict get $macro plan]
        set orient [expr {[dict exists $macro orient] ? [dict get $macro orient] : 0}]
        lassign [dict get $sub bbox] bx0 by0 bx1 by1
        lassign [turn $orient $bx0 $by0] ax ay
        lassign [turn $orient $bx1 $by1] cx cy
        set box [list [expr {min($ax, $cx)}] [expr {min($ay, $cy)}] [expr {max($ax, $cx)}] [expr {max($ay, $cy)}]]
        set nets [dict get $macro nets]
        set pins {}
        set ordered {}
        foreach port [dict get $sub ports] {
            if {![dict exists $nets $port]} {
                error "$cell: macro '[dict get $macro name]' leaves port '$port' unconnected"
            }
            set net [dict get $nets $port]
            lappend ordered $net
            lassign [dict get $sub pins $port] px py
            set layer metal2
            set label [lsearch -exact -index 0 -inline [dict get $sub labels] $port]
            if {$label ne ""} {
                set layer [lindex $label 1]
            }
            if {$layer ni {metal1 metal2 metal3 metal4}} {
                error "$cell: macro '[dict get $macro name]' has port '$port' on $layer, which no stub reaches"
            }
            set side [expr {2 * $py >= $by0 + $by1 ? "top" : "bottom"}]
            set side [dict get [dict get {0 {top top bottom bottom} 90 {top right bottom left}
                180 {top bottom bottom top} 270 {top left bottom right}} $orient] $side]
            lassign [turn $orient $px $py] qx qy
            lappend pins [list $net $layer $side [expr {$qx - [lindex $box 0]}] [expr {$qy - [lindex $box 1]}]]
            if {$side eq "bottom" && $net ni $lower} {
                lappend lower $net
            }
            if {$layer eq "metal4"} {
                if {$side ni {top bottom}} {
                    error "$cell: macro '[dict get $macro name]' turns its met4 port '$port' to a side, where no lane reaches it"
                }
                dict set deep $side 1
            }
        }
        lappend items [list $macro $sub $orient $box $pins $ordered]
    }

    # a channel below the macros when any pin points down; a met4 drop
    # keeps its via stack clear of the first track
    set gaps [lmap side {top bottom} { expr {[dict get $deep $side] ? $drop + 450 : 430} }]
    lassign $gaps topgap lowgap
    set slots [dict merge [dict create macro {} below {}] [setting $row slots {}]]
    set pairs [setting $row pairs {}]
    lassign [arrange $lower $pairs] lower lowtwists pairs
    set shielded [setting $row shield {}]
    set bottom [expr {$cursor + $margin}]
    if {[llength $lower]} {
        set bottom [expr {$bottom + 130 + ([depth [screen $lower {} $shielded] [dict get $slots below]] - 1) * $pitch + $lowgap}]
    }
    set height 0
    foreach item $items {
        lassign [lindex $item 3] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }
    set base [expr {$bottom + $height + $topgap}]
    set lowbase [expr {$bottom - $lowgap}]

    set x $origin
    set terms {}
    set lowterms {}
    set blocks {}
    foreach item $items {
        lassign $item macro sub orient box pins ordered
        lassign $box tx0 ty0 tx1 ty1
        set width [expr {$tx1 - $tx0}]

        # lanes of the side pins, the highest pin nearest the macro, and a
        # ground lane either side of a shielded pin's lane
        set lanes {left {} right {}}
        foreach pin [lsort -integer -decreasing -index 4 $pins] {
            set side [lindex $pin 2]
            if {$side ni {left right}} {
                continue
            }
            if {[lindex $pin 0] in $shielded} {
                if {[lindex [dict get $lanes $side] end] ne "ground"} {
                    dict lappend lanes $side ground
                }
                dict lappend lanes $side $pin ground
            } else {
                dict lappend lanes $side $pin
            }
        }
        set count [llength [dict get $lanes left]]
        if {$count} {
            set x [expr {$x + $lanegap + ($count - 1) * $pitch + $wire / 2 + $margin}]
        }
        set ox [expr {$x - $tx0}]
        set oy [expr {$bottom - $ty0}]
        set instance [dict create cell [dict get $sub cell] x $ox y $oy name [dict get $macro name]]
        if {$orient != 0} {
            dict set instance orient $orient
        }
        dict lappend plan instances $instance
        lappend blocks [list $x $bottom [expr {$x + $width}] [expr {$bottom + $ty1 - $ty0}] {}]
        dict lappend plan macros [list [dict get $macro name] [dict get $sub cell] $ordered]

        foreach pin $pins {
            lassign $pin net layer side px py
            set px [expr {$px + $x}]
            set py [expr {$py + $bottom}]
            set up [expr {$side ne "bottom"}]
            set from $py
            switch -- $layer {
                metal1 - metal3 {
                    set via [dict get {metal1 via1 metal3 via2} $layer]
                    set half [dict get {via1 130 via2 140} $via]
                    dict lappend plan rects [list $via [expr {$px - $half}] [expr {$py - $half}] [expr {$px + $half}] [expr {$py + $half}]]
                    if {$via eq "via2"} {
                        dict lappend plan rects [list metal2 [expr {$px - 150}] [expr {$py - 230}] [expr {$px + 150}] [expr {$py + 230}]]
                    } elseif {$side in {left right}} {
                        # a side lane leaves along x, so met2 must cover the via by 85 nm along y
                        dict lappend plan rects [list metal2 [expr {$px - 130}] [expr {$py - 160}] [expr {$px + 130}] [expr {$py + 160}]]
                    }
                    set from [expr {$up ? $py - 230 : $py + 230}]
                }
                metal4 {
                    set edge [expr {$up ? $bottom + $ty1 - $ty0 : $bottom}]
                    set dy [expr {$up ? $edge + $drop : $edge - $drop}]
                    dict lappend plan rects \
                        [list metal4 [expr {$px - 150}] [expr {min($py, $dy)}] [expr {$px + 150}] [expr {max($py, $dy)}]] \
                        [list metal4 [expr {$px - 200}] [expr {$dy - 200}] [expr {$px + 200}] [expr {$dy + 200}]] \
                        [list via3 [expr {$px - 160}] [expr {$dy - 160}] [expr {$px + 160}] [expr {$dy + 160}]] \
                        [list metal3 [expr {$px - 250}] [expr {$dy - 250}] [expr {$px + 250}] [expr {$dy + 250}]] \
                        [list via2 [expr {$px - 140}] [expr {$dy - 140}] [expr {$px + 140}] [expr {$dy + 140}]] \
                        [list metal2 [expr {$px - 150}] [expr {$dy - 230}] [expr {$px + 150}] [expr {$dy + 230}]]
                    set from [expr {$up ? $dy - 230 : $dy + 230}]
                }
            }
            switch -- $side {
                top { lappend terms [list $net $px m2 $from] }
                bottom { lappend lowterms [list $net $px m2 $from] }
                default {
                    set k [lsearch -exact [dict get $lanes $side] $pin]
                    set reach [expr {$lanegap + $k * $pitch}]
                    set lanex [expr {$side eq "right" ? $px + $reach : $px - $reach}]
                    set piece [list [expr {min($px, $lanex - $wire / 2)}] [expr {$py - $wire / 2}] \
                        [expr {max($px, $lanex + $wire / 2)}] [expr {$py + $wire / 2}]]
                    dict lappend plan rects [list metal2 {*}$piece]
                    lappend blocks [list {*}$piece $net]
                    lappend terms [list $net $lanex m2 [expr {$py - $wire / 2}]]
                }
            }
        }

        # a ground lane rises to the channel above from just over the
        # highest pin that passes beneath it, or beside the lowest pin, and
        # counts its reach from the shielded pin beside it, as that pin's lane
        foreach side {left right} {
            set items [dict get $lanes $side]
            set k 0
            foreach item $items {
                if {$item eq "ground"} {
                    set further [lsearch -not -exact -inline [lrange $items $k end] ground]
                    if {$further ne ""} {
                        set from [expr {[lindex $further 4] + $bottom + $pitch}]
                    } else {
                        set from [expr {[lindex [lsearch -all -inline -not -exact $items ground] end 4] + $bottom - 230}]
                    }
                    set beside [lindex $items [expr {$k - 1}]]
                    if {$k == 0 || $beside eq "ground"} {
                        set beside [lindex $items [expr {$k + 1}]]
                    }
                    set px [expr {[lindex $beside 3] + $x}]
                    set reach [expr {$lanegap + $k * $pitch}]
                    lappend terms [list [setting $row ground {}] \
                        [expr {$side eq "right" ? $px + $reach : $px - $reach}] m2 $from lane]
                }
                incr k
            }
        }
        set x [expr {$x + $width}]
        set count [llength [dict get $lanes right]]
        if {$count} {
            set x [expr {$x + $lanegap + ($count - 1) * $pitch + $wire / 2 + $margin}]
        }
        set x [expr {$x + $macrogap}]
    }

    set carry [setting $row carry {}]
    lassign [arrange [unique [concat [lmap term $terms { lindex $term 0 }] $carry]] $pairs] nets twists
    set nets [screen $nets $terms $shielded [setting $row stacks {}] macro]
    set lower [screen $lower $lowterms $shielded [setting $row stacks {}] below]
    set upper [dict create id "$cursor.macro" kind macro nets $nets base $base step $pitch terms $terms \
        slots [dict get $slots macro] twists $twists]
    set channels [list $upper]
    if {[llength $lower]} {
        set below [dict create id "$cursor.below" kind below nets $lower base $lowbase step -$pitch terms $lowterms \
            slots [dict get $slots below] twists $lowtwists]
        lappend channels $below
    }
    set top [expr {$base + ([depth $nets [dict get $slots macro]] - 1) * $pitch + 130 + $margin}]

    # pin stubs stand in the way of other nets' columns, and ground lanes,
    # which no column joins, in the way of every column
    foreach term $terms {
        lassign $term net px layer from mark
        set y [level $upper $net]
        set owner [expr {$mark eq "lane" ? "" : $net}]
        lappend blocks [list [expr {$px - 130}] $from [expr {$px + 130}] [expr {$y + 230}] $owner]
    }
    foreach term $lowterms {
        lassign $term net px layer from
        set y [level $below $net]
        lappend blocks [list [expr {$px - 130}] [expr {$y - 230}] [expr {$px + 130}] $from $net]
    }
    return [list $plan $channels $top [list $origin [expr {$x - $macrogap}]] $blocks]
}

# a point of a cell turned clockwise by orient degrees about its origin

# a row's optional key, or its default

proc nevis::rows::setting {row key default} {
    expr {[dict exists $row $key] ? [dict get $row $key] : $default}
}

proc nevis::rows::turn {orient x y} {
    switch -- $orient {
        0 { return [list $x $y] }
        90 { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        default { error "orientation '$orient' must be 0, 90, 180 or 270" }
    }
}

# one met1 track for each net of a channel, with stubs from every terminal;
# a mirrored channel adds the image of every terminal but a middle one and
# splits its tracks

proc nevis::rows::tracks {plan channel columnx mirror spansname {shielded {}}} {
    upvar $spansname spans
    variable wire
    variable jog

    foreach term [dict get $channel terms] {
        lassign $term net x layer from once
        set y [level $channel $net]
        set images [list [list right $net $x]]
        if {[dict exists $channel mirrored] && $once ne "once"} {
            lappend images [list left [image $mirror $net] [expr {-$x}]]
        }
        foreach image $images {
            lassign $image side name tx
            if {$layer eq "li"} {
                dict lappend plan rects [list locali [expr {$tx - 85}] [expr {min($from, $y - 85)}] [expr {$tx + 85}] [expr {max($from, $y + 85)}]]
                dict lappend plan rects [list mcon [expr {$tx - 85}] [expr {$y - 85}] [expr {$tx + 85}] [expr {$y + 85}]]
            } else {
                dict lappend plan rects [list metal2 [expr {$tx - $wire / 2}] [expr {min($from, $y - 230)}] [expr {$tx + $wire / 2}] [expr {max($from, $y + 230)}]]
                dict lappend plan rects [list via1 [expr {$tx - 130}] [expr {$y - 130}] [expr {$tx + 130}] [expr {$y + 130}]]
            }
        }
    }

    set pieces [pieces $channel $columnx $mirror]
    foreach net [dict get $channel nets] {
        if {[guard $net]} {
            continue
        }
        set y [level $channel $net]
        foreach item [sides $channel $net $columnx $mirror] {
            lassign $item side name
            if {[dict exists $columnx $side $name]} {
                set cx [dict get $columnx $side $name]
                dict lappend plan rects [list via1 [expr {$cx - 130}] [expr {$y - 130}] [expr {$cx + 130}] [expr {$y + 130}]]
                span spans $side $name $y
            }
        }
        if {$net in $shielded} {
            continue
        }
        foreach piece [dict get $pieces $net] {
            lassign $piece low high
            dict lappend plan rects [list metal1 [expr {$low - 230}] [expr {$y - $wire / 2}] [expr {$high + 230}] [expr {$y + $wire / 2}]]
        }
    }

    # crossings: the first net of a pair climbs on met2 at the axis from its
    # track on the right to its image's track on the left, and the other
    # climbs at the jogs through the middle track the other way
    foreach pair [twists $channel] {
        lassign $pair net other
        set near [level $channel $net]
        set middle [level $channel [list twist $net]]
        set far [level $channel $other]
        foreach climb [list [list 0 $near $far] [list $jog $far $middle] [list -$jog $middle $near]] {
            lassign $climb x from to
            foreach y [list $from $to] {
                dict lappend plan rects [list via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]
            }
            dict lappend plan rects [list metal2 [expr {$x - $wire / 2}] [expr {min($from, $to) - 230}] \
                [expr {$x + $wire / 2}] [expr {max($from, $to) + 230}]]
        }
    }
    return $plan
}

# the sides of a net's track and the net that each carries

proc nevis::rows::sides {channel net columnx mirror} {
    set result [list [list right $net]]
    if {[dict exists $channel mirrored]} {
        lappend result [list left [image $mirror $net]]
    } elseif {[dict exists $columnx left $net]} {
        lappend result [list left $net]
    }
    return $result
}

# extent of each net's track in a channel, from its terminals, columns and
# crossings: a piece a side, or one piece across the axis for a net that is
# its own image and for the middle track of a crossing

proc nevis::rows::pieces {channel columnx mirror} {
    variable jog
    set mirrored [dict exists $channel mirrored]
    set reach [dict create]
    foreach term [dict get $channel terms] {
        lassign $term net x layer from once
        dict lappend reach $net,right $x
        if {$mirrored && $once ne "once"} {
            dict lappend reach $net,left [expr {-$x}]
        }
    }
    foreach pair [twists $channel] {
        lassign $pair net other
        dict lappend reach $net,right 0
        dict lappend reach $net,left -$jog
        dict lappend reach $other,right $jog
        dict lappend reach $other,left 0
        dict lappend reach [list twist $net],right -$jog $jog
    }
    set result [dict create]
    foreach net [dict get $channel nets] {
        if {[guard $net]} {
            continue
        }
        set pieces {}
        foreach item [sides $channel $net $columnx $mirror] {
            lassign $item side name
            set xs {}
            if {[dict exists $reach $net,$side]} {
                set xs [dict get $reach $net,$side]
            }
            if {[dict exists $columnx $side $name]} {
                lappend xs [dict get $columnx $side $name]
            }
            if {[llength $xs]} {
                lappend pieces [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        }

        # a net that is its own image runs straight across the axis
        if {!$mirrored || [image $mirror $net] eq $net} {
            set low [tcl::mathfunc::min {*}[lmap piece $pieces { lindex $piece 0 }]]
            set high [tcl::mathfunc::max {*}[lmap piece $pieces { lindex $piece 1 }]]
            set pieces [list [list $low $high]]
        }
        dict set result $net $pieces
    }
    return $result
}

# centroid of each element's gates relative to the centre of all active
# gates, in nm, and the count of dummy fingers; classify names the element
# of a device, or nothing for a dummy

proc nevis::rows::centroids {plan classify} {
    set pads {}
    foreach rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer eq "polycont"} {
            lappend pads [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
    }
    set sums [dict create]
    set active {}
    set dummies 0
    foreach device [dict get $plan devices] pad $pads {
        set element [{*}$classify $device]
        if {$element eq ""} {
            incr dummies
            continue
        }
        dict lappend sums $element $pad
        lappend active $pad
    }
    set xs [lmap pad $active { lindex $pad 0 }]
    set ys [lmap pad $active { lindex $pad 1 }]
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set result [dict create]
    foreach element [lsort [dict keys $sums]] {
        set points [dict get $sums $element]
        set count [llength $points]
        set x [expr {[tcl::mathop::+ {*}[lmap point $points { lindex $point 0 }]] / $count - $cx}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points { lindex $point 1 }]] / $count - $cy}]
        dict set result $element [list $x $y $count]
    }
    return [list $result $dummies]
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

# a ground track that a shielded channel adds, named {shield K}

proc nevis::rows::guard {net} {
    expr {[llength $net] == 2 && [lindex $net 0] eq "shield"}
}

# a channel's nets with its shielded ones first, nearest the row, each
# between two ground tracks, in the order that stacks gives for the
# channel's kind or else stacked by their terms {net x ...}

proc nevis::rows::screen {nets terms shielded {stacks {}} {kind {}}} {
    set given {}
    if {[dict exists $stacks $kind]} {
        set given [dict get $stacks $kind]
    }
    set mine [lmap net $nets { expr {$net in $shielded ? $net : [continue]} }]
    if {![llength $mine]} {
        return $nets
    }
    set xs [dict create]
    foreach term $terms {
        lassign $term net x
        if {$net in $mine} {
            dict lappend xs $net $x
        }
    }
    set order [stack $mine $xs]
    if {[llength $given]} {
        set order [concat [lmap net $given { expr {$net in $mine ? $net : [continue]} }] \
            [lmap net $order { expr {$net in $given ? [continue] : $net} }]]
    }
    set result [list [list shield 0]]
    set k 0
    foreach net $order {
        lappend result $net [list shield [incr k]]
    }
    concat $result [lmap net $nets { expr {$net in $shielded ? [continue] : $net} }]
}

# shielded nets bottom up: the narrowest first, then neighbours swapped
# while that saves stubs crossing the tracks below them

proc nevis::rows::stack {nets xs} {
    set width [lmap net $nets {
        if {[dict exists $xs $net]} {
            set these [dict get $xs $net]
            list $net [expr {[tcl::mathfunc::max {*}$these] - [tcl::mathfunc::min {*}$these]}]
        } else {
            list $net 0
        }
    }]
    set order [lmap item [lsort -integer -index 1 $width] { lindex $item 0 }]
    set cost [crossings $order $xs]
    set better 1
    while {$better} {
        set better 0
        for {set k 0} {$k < [llength $order] - 1} {incr k} {
            set trial [lreplace $order $k [expr {$k + 1}] [lindex $order [expr {$k + 1}]] [lindex $order $k]]
            set trialcost [crossings $trial $xs]
            if {$trialcost < $cost} {
                set order $trial
                set cost $trialcost
                set better 1
            }
        }
    }
    return $order
}

# stubs of nets in a bottom-up order that cross the tracks of nets below

proc nevis::rows::crossings {order xs} {
    set count 0
    for {set low 0} {$low < [llength $order]} {incr low} {
        set net [lindex $order $low]
        if {![dict exists $xs $net]} {
            continue
        }
        set from [expr {[tcl::mathfunc::min {*}[dict get $xs $net]] - 360}]
        set to [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] + 360}]
        foreach upper [lrange $order [expr {$low + 1}] end] {
            if {![dict exists $xs $upper]} {
                continue
            }
            foreach x [dict get $xs $upper] {
                if {$x > $from && $x < $to} {
                    incr count
                }
            }
        }
    }
    return $count
}

# tracks of the shielded nets between ground tracks, ground columns beside
# their columns, and a met1 ground bridge over the net, which drops to local
# interconnect, wherever met2 of another net crosses its track; reach gives
# {x low high} of each column

proc nevis::rows::shields {plan channels columnx reach shield} {
    variable pitch
    variable wire
    set cell [dict get $plan cell]
    set ground [dict get $shield ground]
    set shielded [dict get $shield nets]

    # met2 and local interconnect across the tracks, as {net x low high}
    set verticals {}
    set locals {}
    foreach channel $channels {
        foreach term [dict get $channel terms] {
            lassign $term net x layer from
            set y [level $channel $net]
            set item [list $net $x [expr {min($from, $y - 230)}] [expr {max($from, $y + 230)}]]
            if {$layer eq "li"} {
                lappend locals $item
            } else {
                lappend verticals $item
            }
        }
    }
    dict for {net column} $reach {
        lassign $column x low high
        lappend verticals [list $net $x $low $high]
        if {$net ni $shielded} {
            continue
        }
        foreach side {-1 1} {
            set sx [expr {$x + $side * $pitch}]
            lappend verticals [list $ground $sx [expr {$low - $pitch}] [expr {$high + $pitch}]]
            dict lappend plan rects [list metal2 [expr {$sx - $wire / 2}] [expr {$low - $pitch}] \
                [expr {$sx + $wire / 2}] [expr {$high + $pitch}]]
        }
    }

    foreach channel $channels {
        set nets [dict get $channel nets]
        set pieces [pieces $channel $columnx {}]
        set extents [dict create]
        foreach net $nets {
            if {![guard $net]} {
                lassign [lindex [dict get $pieces $net] 0] low high
                dict set extents $net [list [expr {$low - 230}] [expr {$high + 230}]]
            }
        }

        # a plain track never meets a shielded net, nor a shielded track local interconnect
        foreach net $nets {
            if {[guard $net] || $net eq $ground} {
                continue
            }
            set y [level $channel $net]
            set others [expr {$net in $shielded ? $locals : [concat $verticals $locals]}]
            foreach item [across $others $y [dict get $extents $net]] {
                set other [lindex $item 0]
                if {$other ne $net && $other ne $ground && ($other in $shielded || $net in $shielded)} {
                    error "$cell: '$other' crosses the track of '$net', which no ground plane can part"
                }
            }
        }

        set index 0
        foreach net $nets {
            set y [level $channel $net]
            if {[guard $net]} {
                set plan [guardtrack $plan $cell $y $index $nets $extents $verticals $ground]
            } elseif {$net in $shielded} {
                set own [lmap term [dict get $channel terms] {
                    expr {[lindex $term 0] eq $net ? [lindex $term 1] : [continue]}
                }]
                if {[dict exists $columnx right $net]} {
                    lappend own [dict get $columnx right $net]
                }
                set crossing [lmap item [across $verticals $y [dict get $extents $net]] {
                    lassign $item other x
                    expr {$other eq $net || $other eq $ground ? [continue] : $x}
                }]
                set plan [bridged $plan $cell $net $y [dict get $extents $net] $own $crossing]
            }
            incr index
        }
    }
    return $plan
}

# items {net x low high} whose 260 nm wide wire crosses a track at y over
# the given extent

proc nevis::rows::across {items y extent} {
    lassign $extent from to
    lmap item $items {
        lassign $item net x low high
        expr {$x + 130 > $from && $x - 130 < $to && $low < $y + 130 && $high > $y - 130 ? $item : [continue]}
    }
}

# a ground track over the extents of the shielded tracks beside it, a pitch
# longer either way, joined by a via to every ground wire across it

proc nevis::rows::guardtrack {plan cell y index nets extents verticals ground} {
    variable pitch
    set lows {}
    set highs {}
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        set net [lindex $nets $neighbour]
        if {$neighbour >= 0 && $net ne "" && ![guard $net] && [dict exists $extents $net]} {
            lassign [dict get $extents $net] low high
            lappend lows $low
            lappend highs $high
        }
    }
    set from [expr {[tcl::mathfunc::min {*}$lows] - $pitch}]
    set to [expr {[tcl::mathfunc::max {*}$highs] + $pitch}]
    dict lappend plan rects [list metal1 $from [expr {$y - 130}] $to [expr {$y + 130}]]
    set ties {}
    foreach item [across $verticals $y [list [expr {$from + 260}] [expr {$to - 260}]]] {
        lassign $item net x
        if {$net eq $ground} {
            lappend ties $x
        }
    }
    if {![llength $ties]} {
        error "$cell: a ground track at y $y meets no wire of '$ground'"
    }
    foreach x [lsort -integer -unique $ties] {
        dict lappend plan rects [list via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]
    }
    return $plan
}

# a shielded track broken where wires cross it: over each crossing a met1
# bridge joins the ground tracks either side, and the net passes beneath on
# local interconnect between contacts at the ends of its met1 pieces.
# Crossings with no room for a piece of the least area between them share
# a bridge; none may come near a via of the net itself.

proc nevis::rows::bridged {plan cell net y extent own crossing} {
    variable pitch
    lassign $extent from to
    set zones {}
    foreach x [lsort -integer $crossing] {
        set zone [list [expr {$x - 300}] [expr {$x + 300}] [expr {$x - 160}] [expr {$x + 160}]]
        if {[llength $zones]} {
            lassign [lindex $zones end] low high bridgelow bridgehigh
            if {[lindex $zone 0] < $high + 320} {
                set between [lmap x $own { expr {$x + 130 > $high && $x - 130 < [lindex $zone 0] ? $x : [continue]} }]
                if {[llength $between]} {
                    error "$cell: wires cross '$net' at y $y too close to its via between them"
                }
                lset zones end [list $low [lindex $zone 1] $bridgelow [lindex $zone 3]]
                continue
            }
        }
        lappend zones $zone
    }
    # a bridge over 3 um long is wide metal, which keeps 0.28 um from other met1
    set zones [lmap zone $zones {
        lassign $zone low high bridgelow bridgehigh
        if {$bridgehigh - $bridgelow > 2800} {
            list [expr {$bridgelow - 280}] [expr {$bridgehigh + 280}] $bridgelow $bridgehigh
        } else {
            set zone
        }
    }]
    foreach zone $zones {
        lassign $zone low high
        foreach x $own {
            if {$x + 130 > $low && $x - 130 < $high} {
                error "$cell: a wire crosses '$net' at x $x y $y beside its own via"
            }
        }
        if {$low < $from + 230 || $high > $to - 230} {
            error "$cell: a wire crosses '$net' at y $y at the end of its track"
        }
    }

    # a piece too short for a contact at each end has one in its middle
    set pieces {}
    set start $from
    set before 0
    foreach zone $zones {
        lappend pieces [list $start [lindex $zone 0] $before 1]
        set start [lindex $zone 1]
        set before 1
    }
    lappend pieces [list $start $to $before 0]
    foreach piece $pieces {
        lassign $piece low high before after
        if {$high - $low < 320} {
            error "$cell: wires cross '$net' at y $y too close together for a piece of track between them"
        }
        dict lappend plan rects [list metal1 $low [expr {$y - 130}] $high [expr {$y + 130}]]
        set contacts {}
        if {$before && $after && $high - $low < 460} {
            set middle [expr {($low + $high) / 2}]
            lappend contacts [expr {$middle - 85}]
        } else {
            if {$before} {
                lappend contacts [expr {$low + 60}]
            }
            if {$after} {
                lappend contacts [expr {$high - 230}]
            }
        }
        foreach x $contacts {
            dict lappend plan rects [list mcon $x [expr {$y - 85}] [expr {$x + 170}] [expr {$y + 85}]]
        }
    }
    foreach zone $zones {
        lassign $zone low high bridgelow bridgehigh
        dict lappend plan rects \
            [list metal1 $bridgelow [expr {$y - $pitch}] $bridgehigh [expr {$y + $pitch}]] \
            [list locali [expr {$low - 230}] [expr {$y - 85}] [expr {$high + 230}] [expr {$y + 85}]]
    }
    return $plan
}

# a channel's shielded nets in the order, nearest the row first, whose
# wires cross the fewest shielded tracks: stubs and the columns that run
# towards the row cross the tracks nearer it, the columns that leave it
# the tracks further out

proc nevis::rows::restack {channel columnx reach shielded} {
    set mine [lmap net [dict get $channel nets] { expr {$net in $shielded ? $net : [continue]} }]
    if {[llength $mine] < 2} {
        return $mine
    }
    set rowward [expr {[dict get $channel step] > 0}]
    set wires [dict create]
    foreach net $mine {
        set stubs [lmap term [dict get $channel terms] {
            expr {[lindex $term 0] eq $net ? [lindex $term 1] : [continue]}
        }]
        set xs $stubs
        set column {}
        set toward 0
        set away 0
        if {[dict exists $columnx right $net]} {
            set column [dict get $columnx right $net]
            lappend xs $column
            lassign [dict get $reach $net] x low high
            set y [level $channel $net]
            set down [expr {$low < $y - 231}]
            set up [expr {$high > $y + 231}]
            set toward [expr {$rowward ? $down : $up}]
            set away [expr {$rowward ? $up : $down}]
        }
        dict set wires $net [dict create stubs $stubs column $column toward $toward away $away \
            from [expr {[tcl::mathfunc::min {*}$xs] - 360}] to [expr {[tcl::mathfunc::max {*}$xs] + 360}]]
    }

    set best {}
    foreach start [list $mine [lreverse $mine]] {
        set order $start
        set cost [stackcost $order $wires]
        set better 1
        while {$better} {
            set better 0
            for {set i 0} {$i < [llength $order]} {incr i} {
                for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
                    set trial [lreplace [lreplace $order $i $i [lindex $order $j]] $j $j [lindex $order $i]]
                    set trialcost [stackcost $trial $wires]
                    if {$trialcost < $cost} {
                        set order $trial
                        set cost $trialcost
                        set better 1
                    }
                }
            }
        }
        if {$best eq "" || $cost < $bestcost} {
            set best $order
            set bestcost $cost
        }
    }
    return $best
}

proc nevis::rows::stackcost {order wires} {
    set count 0
    set size [llength $order]
    for {set i 0} {$i < $size} {incr i} {
        set near [dict get $wires [lindex $order $i]]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set far [dict get $wires [lindex $order $j]]
            set xs [dict get $far stubs]
            if {[dict get $far toward]} {
                lappend xs [dict get $far column]
            }
            foreach x $xs {
                if {$x > [dict get $near from] && $x < [dict get $near to]} {
                    incr count
                }
            }
            set x [dict get $near column]
            if {[dict get $near away] && $x > [dict get $far from] && $x < [dict get $far to]} {
                incr count
            }
        }
    }
    return $count
}
