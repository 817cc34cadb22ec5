namespace eval nevis::resarray {
    # routing in nm: five met1 tracks run over each band of heads; the one at
    # the outer end of the heads holds the contacts and the other four carry
    # wires, and met2 stubs and columns join contacts to wires, bands to
    # bands and ports to the top or bottom edge
    variable wire 260
    variable tracks 5
    variable first 160
    variable step 460
    variable reach 200
    variable overhang 160
    variable spacing 140
    variable pitch 460
    variable clearance 600
    variable margin 300
}

proc nevis::resarray::name {prefix w l counts rows} {
    set name "${prefix}_w[nevis::spell $w]_l[nevis::spell $l]_[join $counts _]"
    if {$rows > 1} {
        append name _r$rows
    }
    return $name
}

# string index of every place, bottom row first; each string's units in
# the lower half are shared out over the rows of that half, and the upper
# half is their image through the array centre

proc nevis::resarray::pattern {counts rows} {
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {$total / $rows}]
    set left [lmap count $counts { expr {$count / 2} }]
    set grid [lrepeat $rows [lrepeat $columns -1]]

    # places of the lower half in each row
    set capacity {}
    for {set row 0} {2 * $row + 1 < $rows} {incr row} {
        lappend capacity $columns
    }
    if {$rows % 2} {
        lappend capacity [expr {$columns / 2}]
    }

    # largest remainder shares of what each string still needs
    set row 0
    foreach places $capacity {
        set remaining [tcl::mathop::+ {*}$left]
        if {$places > 0 && $remaining > 0} {
            set shares {}
            set order {}
            set index 0
            foreach need $left {
                lappend shares [expr {$need * $places / $remaining}]
                lappend order [list $index [expr {$need * $places % $remaining}]]
                incr index
            }
            set extra [expr {$places - [tcl::mathop::+ {*}$shares]}]
            foreach item [lsort -integer -decreasing -index 1 $order] {
                if {$extra == 0} {
                    break
                }
                lassign $item index
                lset shares $index [expr {[lindex $shares $index] + 1}]
                incr extra -1
            }
            set column 0
            set index 0
            foreach share $shares {
                for {set k 0} {$k < $share} {incr k} {
                    lset grid $row $column $index
                    incr column
                }
                lset left $index [expr {[lindex $left $index] - $share}]
                incr index
            }
        }
        incr row
    }

    # centre place of an odd array, then the image of the lower half
    if {$total % 2} {
        set index 0
        foreach count $counts {
            if {$count % 2} {
                lset grid [expr {$rows / 2}] [expr {$columns / 2}] $index
            }
            incr index
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $grid $row $column] < 0} {
                lset grid $row $column [lindex $grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            }
        }
    }
    return $grid
}

# runs of neighbouring units of one string: {row first last} by string

proc nevis::resarray::runs {grid count} {
    set result [lrepeat $count {}]
    set row 0
    foreach places $grid {
        set start 0
        set column 0
        foreach index $places {
            set next [expr {$column + 1}]
            if {$next == [llength $places] || [lindex $places $next] != $index} {
                lset result $index [concat [lindex $result $index] [list [list $row $start $column]]]
                set start $next
            }
            incr column
        }
        incr row
    }
    return $result
}

# a string's runs in series: {row from to entry exit} with sides 0 for the
# bottom head and 1 for the top. Each run is entered at the end nearer the
# previous exit. A run reached from another row may be entered on either
# head; its exit then faces the next run's row, or for a wire to a run in
# the same row, the band of that row that holds fewer such wires so far.

proc nevis::resarray::chain {runs loadname} {
    upvar $loadname load
    set runs [lsort -integer -index 0 [lsort -integer -index 1 $runs]]
    set result {}
    set previous {}
    foreach run $runs next [lrange $runs 1 end] {
        lassign $run row low high
        set units [expr {$high - $low + 1}]
        set from $low
        set to $high
        if {$previous eq ""} {
            if {$next ne ""} {
                lassign $next nextrow nextlow nexthigh
                set near [expr {min(abs($high - $nextlow), abs($high - $nexthigh))}]
                set far [expr {min(abs($low - $nextlow), abs($low - $nexthigh))}]
                if {$far < $near} {
                    set from $high
                    set to $low
                }
            }
        } else {
            lassign $previous lastrow lastcolumn lastside
            if {abs($high - $lastcolumn) < abs($low - $lastcolumn)} {
                set from $high
                set to $low
            }
        }

        if {$previous ne "" && [lindex $previous 0] == $row} {
            set entry [lindex $previous 2]
            set exit [expr {$units % 2 ? 1 - $entry : $entry}]
        } elseif {$next ne ""} {
            if {[lindex $next 0] == $row} {
                set exit [expr {[count $load $row,1] < [count $load $row,0]}]
            } else {
                set exit [expr {[lindex $next 0] > $row}]
            }
            set entry [expr {$units % 2 ? 1 - $exit : $exit}]
        } else {
            set entry [expr {$previous ne "" && [lindex $previous 0] > $row}]
            set exit [expr {$units % 2 ? 1 - $entry : $entry}]
        }
        if {$next ne "" && [lindex $next 0] == $row} {
            dict incr load $row,$exit
        }
        lappend result [list $row $from $to $entry $exit]
        set previous [list $row $to $exit]
    }
    return $result
}

proc nevis::resarray::check {command options} {
    dict with options {}
    if {[llength $strings] == 0 || [llength $strings] % 2} {
        error "$command: option '-strings' must be pairs of a name and a unit count, not '$strings'"
    }
    set names {}
    set counts {}
    foreach {string count} $strings {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $string]} {
            error "$command: option '-strings' names a string '$string'; a name is a letter followed by letters or digits"
        }
        if {$string in $names} {
            error "$command: option '-strings' names '$string' twice"
        }
        if {![string is integer -strict $count] || $count <= 0} {
            error "$command: option '-strings' gives '$string' $count units; a count must be a positive integer"
        }
        lappend names $string
        lappend counts $count
    }
    nevis::choose $command w $w $nevis::leaf::reswidths
    nevis::positive $command l $l
    if {[catch {nevis::nm $l} problem]} {
        error "$command: option '-l': $problem"
    }
    nevis::leaf::require $command l [nevis::leaf::resname $w $l]
    nevis::positive $command rows $rows 1
    nevis::choose $command ring $ring {0 1}

    set total [tcl::mathop::+ {*}$counts]
    if {$total % $rows} {
        error "$command: option '-rows' must divide the $total units of -strings, not $rows"
    }
    set odd [lmap string $names count $counts { expr {$count % 2 ? $string : [continue]} }]
    if {$total % 2 == 0 && [llength $odd]} {
        error "$command: option '-strings' gives '[lindex $odd 0]' an odd count in an even array; point symmetry allows one odd count, and only in an array of odd rows and odd columns"
    }
    if {[llength $odd] > 1} {
        error "$command: option '-strings' gives [join [lmap string $odd { string cat ' $string ' }] { and }] odd counts; point symmetry allows only one"
    }

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $dummy]} {
        error "$command: option '-dummy' must be a net name, not '$dummy'"
    }
    set ports {}
    foreach string $names {
        lappend ports ${string}_a ${string}_b
    }
    if {$dummy in $ports || $dummy eq "b"} {
        error "$command: option '-dummy' names '$dummy', which is another port"
    }
    return [dict create names $names counts $counts ports [concat $ports [list $dummy b]]]
}

proc nevis::resarray::plan {prefix options} {
    variable wire
    variable reach
    variable overhang
    variable spacing
    variable clearance
    variable margin
    set command nevis::resarray
    set checked [check $command $options]
    dict with options {}
    dict with checked {}

    set cell [name $prefix $w $l $counts $rows]
    set leaf [nevis::leaf::resname $w $l]
    set model sky130_fd_pr__res_xhigh_po_[nevis::spell $w]
    # l as Magic writes it: 8.5, 34
    set params [list l [string map {p .} [nevis::spell $l]]]
    set width [nevis::nm $w]
    set unitpitch [nevis::leaf::respitch $w]
    set height [nevis::leaf::resheight $l]
    set head $nevis::leaf::head
    set rowpitch [expr {$height + $nevis::leaf::resgap}]
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {$total / $rows}]

    # places: active units at rows 1..R and columns 1..C, dummies around
    set x1 [expr {($columns + 1) * $unitpitch + $width}]
    set y1 [expr {($rows + 1) * $rowpitch + $height}]
    set plan [dict create cell $cell ports $ports instances {} rects {} labels {} \
        devices {} macros {} pins {} subplans {}]

    # strings in series, run by run
    set straps {}
    set grid [pattern $counts $rows]
    set allruns [runs $grid [llength $names]]
    set links {}
    set rowload [dict create]
    set index 0
    foreach string $names count $counts {
        set node ${string}_a
        set unit 0
        set previous {}
        foreach run [chain [lindex $allruns $index] rowload] {
            lassign $run row from to entry exit
            set gridrow [expr {$row + 1}]
            set direction [expr {$to >= $from ? 1 : -1}]
            set side [expr {1 - $entry}]
            set here [list $gridrow [expr {$from + 1}] $entry]
            if {$previous eq ""} {
                lappend links [list port $node $here]
            } else {
                lappend links [list link $node $previous $here]
            }
            for {set column $from} {1} {incr column $direction} {
                incr unit
                set next [expr {$unit == $count ? "${string}_b" : "${string}_$unit"}]
                set gridcolumn [expr {$column + 1}]
                dict lappend plan instances [dict create cell $leaf x [expr {$gridcolumn * $unitpitch}] \
                    y [expr {$gridrow * $rowpitch}] name unit_${string}_$unit]
                dict lappend plan devices [dict create model $model terminals [list $node $next b] \
                    params $params prefix R]
                set node $next
                if {$column == $to} {
                    break
                }

                # neighbours joined head to head on li1, with a met1 strap
                # between contacts at the outer ends of the two heads
                set neighbour [expr {$gridcolumn + $direction}]
                set y [expr {$gridrow * $rowpitch + ($side ? $height - $head : 0)}]
                dict lappend plan rects [list locali [expr {min($gridcolumn, $neighbour) * $unitpitch}] $y \
                    [expr {max($gridcolumn, $neighbour) * $unitpitch + $width}] [expr {$y + $head}]]
                lappend straps [list $gridrow $side [expr {min($gridcolumn, $neighbour)}] [expr {max($gridcolumn, $neighbour)}]]
                set side [expr {1 - $side}]
            }
            set previous [list $gridrow [expr {$to + 1}] $exit]
        }
        lappend links [list port $node $previous]
        incr index
    }

    # dummies: a ring of units, both heads on the dummy net through li1
    # strips over the end columns and bars over the heads of the end rows
    set dummies 0
    for {set gridrow 0} {$gridrow <= $rows + 1} {incr gridrow} {
        for {set gridcolumn 0} {$gridcolumn <= $columns + 1} {incr gridcolumn} {
            if {$gridrow > 0 && $gridrow <= $rows && $gridcolumn > 0 && $gridcolumn <= $columns} {
                continue
            }
            incr dummies
            dict lappend plan instances [dict create cell $leaf x [expr {$gridcolumn * $unitpitch}] \
                y [expr {$gridrow * $rowpitch}] name dummy_$dummies]
            dict lappend plan devices [dict create model $model terminals [list $dummy $dummy b] \
                params $params prefix R]
        }
    }
    foreach x [list 0 [expr {($columns + 1) * $unitpitch}]] {
        dict lappend plan rects [list locali $x 0 [expr {$x + $width}] $y1]
    }
    foreach y [list 0 [expr {$height - $head}] [expr {($rows + 1) * $rowpitch}] [expr {$y1 - $head}]] {
        dict lappend plan rects [list locali 0 $y $x1 [expr {$y + $head}]]
    }
    lappend links [list port $dummy [list [expr {$rows + 1}] 0 1]]

    # ring and edges
    set bottom [expr {-$margin}]
    set top [expr {$y1 + $margin}]
    set left 0
    set right $x1
    if {$ring} {
        set around [list [expr {-$clearance}] [expr {-$clearance}] [expr {$x1 + $clearance}] [expr {$y1 + $clearance}]]
        set ringplan [nevis::guardring::plan ${cell}_ring $around p b]
        dict lappend plan subplans $ringplan
        dict lappend plan instances [dict create cell ${cell}_ring x 0 y 0]
        lassign [dict get $ringplan bbox] left ringbottom right ringtop
        set bottom [expr {$ringbottom - $margin}]
        set top [expr {$ringtop + $margin}]
    }

    # every terminal has a contact at the outer end of its head, and may
    # have a stub across its band
    set shape [dict create unitpitch $unitpitch width $width rowpitch $rowpitch height $height head $head]
    set taken {}
    foreach item $links {
        foreach terminal [lrange $item 2 end] {
            lassign [termxy $shape $terminal] x low high
            lappend taken [list $x $low $high [lindex $item 1]]
        }
    }

    # columns: each link between two bands and each port gets one, and a
    # terminal away from its column reaches it by a met1 wire over its band
    # and a met2 stub from its contact to that wire
    set columnlist {}
    set wires [dict create]
    set stubs {}
    set load [dict create]
    foreach item $links {
        lassign $item kind net one two
        lassign [termxy $shape $one] xone lowone highone
        if {$kind eq "port"} {
            set up [expr {2 * [lindex $one 0] > $rows + 1}]
            set edge [expr {$up ? $top : $bottom}]
            set span [expr {$up ? [list $lowone $top] : [list $bottom $highone]}]
            set cx [place $taken $net $xone $xone $xone $span]
            lappend taken [list $cx {*}$span $net]
            lappend columnlist [list $cx $net [list [reachcolumn wires stubs $shape $one $cx]] $edge]
            continue
        }
        lassign [termxy $shape $two] xtwo lowtwo hightwo
        if {[band $one] eq [band $two]} {
            set id [addwire wires [band $one] $xone $xtwo]
            lappend stubs [list $one $id] [list $two $id]
            dict incr load [band $one]
            continue
        }

        # the longer wire goes over the band that holds fewer of them
        set prefer [expr {[count $load [band $one]] <= [count $load [band $two]] ? $xtwo : $xone}]
        set span [list [expr {min($lowone, $lowtwo)}] [expr {max($highone, $hightwo)}]]
        set cx [place $taken $net $xone $xtwo $prefer $span]
        lappend taken [list $cx {*}$span $net]
        lappend columnlist [list $cx $net [list [reachcolumn wires stubs $shape $one $cx] \
            [reachcolumn wires stubs $shape $two $cx]] {}]
        if {abs($cx - $xone) > abs($cx - $xtwo)} {
            dict incr load [band $one]
        } else {
            dict incr load [band $two]
        }
    }

    # wires on the four inner tracks of each band, first fit from the left
    set tracky [dict create]
    dict for {key items} $wires {
        lassign [split $key ,] gridrow side
        set ys [lrange [tracklist $shape $gridrow $side] 1 end]
        set ends [lrepeat [llength $ys] -1000000000]
        foreach item [lsort -integer -index 0 $items] {
            lassign $item low high id
            set track 0
            while {$track < [llength $ys] && [lindex $ends $track] + $spacing > $low} {
                incr track
            }
            if {$track == [llength $ys]} {
                error "$command: option '-strings' needs more than [llength $ys] met1 wires over the [expr {$side ? {top} : {bottom}}] heads of row $gridrow; give fewer strings or more -rows"
            }
            lset ends $track $high
            set y [lindex $ys $track]
            dict set tracky $id $y
            dict lappend plan rects [list metal1 $low [expr {$y - $wire / 2}] $high [expr {$y + $wire / 2}]]
        }
    }

    # contacts, straps and stubs
    foreach item $links {
        foreach terminal [lrange $item 2 end] {
            lassign [termxy $shape $terminal] x
            set y [outer $shape $terminal]
            dict lappend plan rects [list metal1 [expr {$x - $reach}] [expr {$y - $wire / 2}] [expr {$x + $reach}] [expr {$y + $wire / 2}]] \
                [square mcon $x $y] [square via1 $x $y]
        }
    }
    foreach strap $straps {
        lassign $strap gridrow side low high
        set y [outer $shape [list $gridrow $low $side]]
        set xlow [lindex [termxy $shape [list $gridrow $low $side]] 0]
        set xhigh [lindex [termxy $shape [list $gridrow $high $side]] 0]
        dict lappend plan rects [list metal1 [expr {$xlow - $reach}] [expr {$y - $wire / 2}] [expr {$xhigh + $reach}] [expr {$y + $wire / 2}]] \
            [square mcon $xlow $y] [square mcon $xhigh $y]
    }
    foreach stub $stubs {
        lassign $stub terminal id
        lassign [termxy $shape $terminal] x
        set from [outer $shape $terminal]
        set to [dict get $tracky $id]
        dict lappend plan rects [square via1 $x $to] [list metal2 [expr {$x - $wire / 2}] \
            [expr {min($from, $to) - $overhang}] [expr {$x + $wire / 2}] [expr {max($from, $to) + $overhang}]]
    }

    # columns on met2, ports labelled at the edge
    set edgeleft $left
    set edgeright $right
    foreach item $columnlist {
        lassign $item cx net ends edge
        set ys {}
        foreach end $ends {
            lassign $end what value
            if {$what eq "wire"} {
                set y [dict get $tracky $value]
                dict lappend plan rects [square via1 $cx $y]
            } else {
                set y [outer $shape $value]
            }
            lappend ys $y
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - $overhang}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $overhang}]
        if {$edge ne ""} {
            if {$edge > $high} {
                set high $edge
                set label [list $net metal2 [expr {$cx - $wire / 2}] [expr {$edge - $wire}] [expr {$cx + $wire / 2}] $edge]
            } else {
                set low $edge
                set label [list $net metal2 [expr {$cx - $wire / 2}] $edge [expr {$cx + $wire / 2}] [expr {$edge + $wire}]]
            }
            dict lappend plan labels $label
            dict set plan pins $net [list $cx $edge]
        }
        dict lappend plan rects [list metal2 [expr {$cx - $wire / 2}] $low [expr {$cx + $wire / 2}] $high]
        set edgeleft [expr {min($edgeleft, $cx - $wire / 2 - $margin)}]
        set edgeright [expr {max($edgeright, $cx + $wire / 2 + $margin)}]
    }

    # body label on the ring's top band, or a small tie left of the array,
    # clear of the units by the resistor to diffusion spacing
    if {!$ring} {
        set tiex [expr {-$clearance - 1000}]
        set ringplan [nevis::guardring::plan ${cell}_tie [list [expr {$tiex - 1000}] 0 $tiex 1000] p b]
        dict lappend plan subplans $ringplan
        dict lappend plan instances [dict create cell ${cell}_tie x 0 y 0 name tie]
        lassign [dict get $ringplan bbox] tiex0 tiey0
        set edgeleft [expr {min($edgeleft, $tiex0 - $margin)}]
        set bottom [expr {min($bottom, $tiey0 - $margin)}]
    }
    set y [dict get $ringplan side]
    set x [expr {[lindex [dict get $ringplan bbox] 0] + 430}]
    set patch [list $x [expr {$y - 100}] [expr {$x + 400}] [expr {$y + 100}]]
    dict lappend plan rects [list metal1 {*}$patch]
    dict lappend plan labels [list b metal1 {*}$patch]
    dict set plan pins b [list [expr {$x + 200}] $y]

    dict set plan bbox [list $edgeleft $bottom $edgeright $top]
    dict set plan dummies $dummies
    return $plan
}

# x of a terminal and the y range of its band of heads

proc nevis::resarray::termxy {shape terminal} {
    lassign $terminal gridrow gridcolumn side
    dict with shape {}
    set x [expr {$gridcolumn * $unitpitch + $width / 2}]
    set low [expr {$gridrow * $rowpitch + ($side ? $height - $head : 0)}]
    return [list $x $low [expr {$low + $head}]]
}

# track heights of a band, the outer end of the heads first

proc nevis::resarray::tracklist {shape gridrow side} {
    variable tracks
    variable first
    variable step
    dict with shape {}
    set low [expr {$gridrow * $rowpitch + ($side ? $height - $head : 0)}]
    set result {}
    for {set k 0} {$k < $tracks} {incr k} {
        lappend result [expr {$side ? $low + $head - $first - $k * $step : $low + $first + $k * $step}]
    }
    return $result
}

proc nevis::resarray::outer {shape terminal} {
    lassign $terminal gridrow gridcolumn side
    return [lindex [tracklist $shape $gridrow $side] 0]
}

proc nevis::resarray::band {terminal} {
    return "[lindex $terminal 0],[lindex $terminal 2]"
}

proc nevis::resarray::count {load key} {
    return [expr {[dict exists $load $key] ? [dict get $load $key] : 0}]
}

proc nevis::resarray::square {layer x y} {
    set half [dict get {mcon 85 via1 130} $layer]
    return [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc nevis::resarray::addwire {wiresname key one two} {
    upvar $wiresname wires
    variable reach
    set id "$key:[expr {[dict exists $wires $key] ? [llength [dict get $wires $key]] : 0}]"
    dict lappend wires $key [list [expr {min($one, $two) - $reach}] [expr {max($one, $two) + $reach}] $id]
    return $id
}

# how a column meets a terminal: at its contact when the column stands on
# it, or at a wire from the terminal's stub

proc nevis::resarray::reachcolumn {wiresname stubsname shape terminal cx} {
    upvar $wiresname wires
    upvar $stubsname stubs
    lassign [termxy $shape $terminal] x
    if {$x == $cx} {
        return [list pad $terminal]
    }
    set id [addwire wires [band $terminal] $x $cx]
    lappend stubs [list $terminal $id]
    return [list wire $id]
}

# x of a new column between or near the wanted places, a pitch from every
# column or stub of another net whose span comes within a pitch of its own

proc nevis::resarray::place {taken net one two prefer span} {
    variable pitch
    lassign $span low high
    set busy {}
    foreach item $taken {
        lassign $item cx clow chigh owner
        if {$owner ne $net && $clow < $high + $pitch && $low < $chigh + $pitch} {
            lappend busy $cx
        }
    }

    # a lattice of 2n + 3 places a pitch apart holds one that n columns leave free
    set candidates [list $one $two]
    foreach cx $busy {
        lappend candidates [expr {$cx + $pitch}] [expr {$cx - $pitch}]
    }
    for {set k 1} {$k <= [llength $busy] + 1} {incr k} {
        lappend candidates [expr {$one + $k * $pitch}] [expr {$one - $k * $pitch}]
    }
    set best {}
    foreach x $candidates {
        set free 1
        foreach cx $busy {
            if {abs($cx - $x) < $pitch} {
                set free 0
            }
        }
        if {!$free} {
            continue
        }
        set cost [list [expr {abs($one - $x) + abs($x - $two)}] [expr {abs($x - $prefer)}] $x]
        if {$best eq "" || [before $cost $best]} {
            set best $cost
        }
    }
    return [lindex $best 2]
}

proc nevis::resarray::before {one two} {
    foreach a $one b $two {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

proc nevis::resarray {prefix args} {
    set options [nevis::options nevis::resarray \
        {strings -required- w -required- l -required- rows 1 dummy dummy ring 0} $args]
    set plan [resarray::plan $prefix $options]
    emit $plan
    set cell [dict get $plan cell]
    report $cell [resarray::centroids $plan] [dict get $plan dummies]
    return [dict create cell $cell pins [dict get $plan pins] plan $plan]
}

# mean unit position of each string, from the array centre

proc nevis::resarray::centroids {plan} {
    set sums [dict create]
    set xs {}
    set ys {}
    foreach instance [dict get $plan instances] {
        if {![dict exists $instance name]} {
            continue
        }
        set x [dict get $instance x]
        set y [dict get $instance y]
        lappend xs $x
        lappend ys $y
        if {[regexp {^unit_([A-Za-z0-9]+)_[0-9]+$} [dict get $instance name] -> string]} {
            dict lappend sums $string [list $x $y]
        }
    }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set result [dict create]
    dict for {string places} $sums {
        set sx 0.0
        set sy 0.0
        foreach place $places {
            lassign $place x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        dict set result $string [list [expr {$sx / [llength $places] - $cx}] [expr {$sy / [llength $places] - $cy}]]
    }
    return $result
}

# the options back from an array's cell name, for block scripts that start
# from a schematic; the name holds the unit counts but not the string names

proc nevis::resarray::parse {name} {
    if {![regexp {^(.+)_w([0-9p]+)_l([0-9p]+)_([0-9]+(?:_[0-9]+)*)(?:_r([0-9]+))?$} $name -> prefix w l counts rows]} {
        error "'$name' is not a resistor array cell name"
    }
    set options [dict create prefix $prefix w [string map {p .} $w] l [string map {p .} $l] \
        counts [split $counts _] rows [expr {$rows eq "" ? 1 : $rows}]]
    dict with options {
        set again [name $prefix $w $l $counts $rows]
    }
    if {$again ne $name} {
        error "'$name' is not a resistor array cell name; the tiler would call it '$again'"
    }
    return $options
}
