namespace eval nevis::caparray {
    # routing in nm: every active unit has its own metal4 track up the
    # channel right of its column and its own metal2 track down under the
    # plates of its column, each placed by the unit's row
    variable track 330
    variable trackpitch 630
    variable trackgap 450
    variable lower 300
    variable lowerpitch 500
    variable lowerstart 400

    # dummy-net metal4 shield along the left edge of every column
    variable shield 300
    variable shieldover 140
    variable space 300

    # capm.2b and capm.11: bottom plates 1.2 um apart, capm 1.34 um from
    # other metal3
    variable platespace 1200
    variable clearance 1340

    variable bus 500
    variable buspitch 1500
    variable bar 300
    variable margin 600

    # pattern search
    variable seed 20261
    variable steps 40000
}

# active grid: as many columns as the square root of the units, and the
# rows they need; both odd when a count is odd, so there is a centre place

proc nevis::caparray::grid {total odd} {
    set cols [expr {int(ceil(sqrt($total)))}]
    if {$odd && $cols % 2 == 0} {
        incr cols
    }
    set rows [expr {($total + $cols - 1) / $cols}]
    if {$odd && $rows % 2 == 0} {
        incr rows
    }
    return [list $rows $cols]
}

# class of every place of a rows x cols grid (index row * cols + col, row 0
# on top): the index of its capacitor, or -1 for a spare place. A place and
# its image through the centre always hold the same class, so every
# capacitor's centroid is the centre. The search then spreads the classes:
# no capacitor touches itself along an edge, and every row and column holds
# each capacitor in proportion to its count.

proc nevis::caparray::pattern {rows cols counts} {
    variable seed
    variable steps
    set places [expr {$rows * $cols}]
    set total [tcl::mathop::+ {*}$counts]

    # first deal: the class owed the largest part of its pairs goes next,
    # and an odd class takes the centre
    set centre -1
    set classes [concat [lsearch -all $counts *] -1]
    set order {}
    foreach class $classes count [concat $counts [expr {$places - $total}]] {
        if {$count % 2} {
            set centre $class
        }
        lappend order [list $class $count]
    }
    set order [lsort -integer -decreasing -index 1 $order]
    set pairs [expr {$places / 2}]
    set dealt {}
    set owed [dict create]
    foreach item $order {
        dict set owed [lindex $item 0] [expr {[lindex $item 1] / 2}]
    }
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set pick {}
        foreach item $order {
            set class [lindex $item 0]
            if {[dict get $owed $class] == 0} {
                continue
            }
            set share [expr {[dict get $owed $class] / double([lindex $item 1] + 1)}]
            if {$pick eq "" || $share > [lindex $pick 1]} {
                set pick [list $class $share]
            }
        }
        lappend dealt [lindex $pick 0]
        dict incr owed [lindex $pick 0] -1
    }

    set state [lrepeat $places -1]
    for {set pair 0} {$pair < $pairs} {incr pair} {
        lset state $pair [lindex $dealt $pair]
        lset state [expr {$places - 1 - $pair}] [lindex $dealt $pair]
    }
    if {$places % 2} {
        lset state [expr {$places / 2}] $centre
    }
    if {$pairs < 2} {
        return $state
    }

    # annealing with a fixed seed: swap the classes of two pairs, with the
    # change of cost worked out on the places that move
    set neighbours {}
    for {set place 0} {$place < $places} {incr place} {
        set row [expr {$place / $cols}]
        set col [expr {$place % $cols}]
        set near {}
        foreach {dr dc} {0 1 0 -1 1 0 -1 0} {
            set r [expr {$row + $dr}]
            set c [expr {$col + $dc}]
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $cols} {
                lappend near [expr {$r * $cols + $c}]
            }
        }
        lappend neighbours $near
    }
    array set tally {}
    for {set place 0} {$place < $places} {incr place} {
        foreach key [list r[expr {$place / $cols}] c[expr {$place % $cols}]] {
            set name $key,[lindex $state $place]
            set tally($name) [expr {[info exists tally($name)] ? $tally($name) + 1 : 1}]
        }
    }
    set shares [dict create]
    foreach class [lsearch -all $counts *] count $counts {
        dict set shares r,$class [expr {$count / double($rows)}]
        dict set shares c,$class [expr {$count / double($cols)}]
    }
    set cost [cost $state $rows $cols $counts]
    set best $state
    set bestcost $cost

    set random $seed
    set hot 3.0
    for {set step 0} {$step < $steps && $bestcost > 1e-9} {incr step} {
        set random [expr {($random * 1103515245 + 12345) % 2147483648}]
        set first [expr {($random >> 12) % $pairs}]
        set random [expr {($random * 1103515245 + 12345) % 2147483648}]
        set second [expr {($random >> 12) % $pairs}]
        set a [lindex $state $first]
        set b [lindex $state $second]
        if {$a == $b} {
            continue
        }
        set moved [dict create]
        foreach pair [list $first $second] class [list $b $a] {
            dict set moved $pair $class
            dict set moved [expr {$places - 1 - $pair}] $class
        }

        # edges that touch a moved place, each once
        set change 0.0
        dict for {place class} $moved {
            set old [lindex $state $place]
            foreach other [lindex $neighbours $place] {
                if {[dict exists $moved $other]} {
                    if {$other < $place} {
                        continue
                    }
                    set otherold [lindex $state $other]
                    set othernew [dict get $moved $other]
                } else {
                    set otherold [lindex $state $other]
                    set othernew $otherold
                }
                if {$old >= 0 && $old == $otherold} {
                    set change [expr {$change - 4}]
                }
                if {$class >= 0 && $class == $othernew} {
                    set change [expr {$change + 4}]
                }
            }
        }

        # rows and columns of the moved places
        array unset trial
        dict for {place class} $moved {
            set old [lindex $state $place]
            foreach key [list r[expr {$place / $cols}] c[expr {$place % $cols}]] {
                foreach item [list $old $class] delta {-1 1} {
                    set name $key,$item
                    if {![info exists trial($name)]} {
                        set trial($name) [expr {[info exists tally($name)] ? $tally($name) : 0}]
                    }
                    incr trial($name) $delta
                }
            }
        }
        foreach name [array names trial] {
            lassign [split $name ,] key class
            if {$class < 0} {
                continue
            }
            set share [dict get $shares [string index $key 0],$class]
            set before [expr {[info exists tally($name)] ? $tally($name) : 0}]
            set change [expr {$change + ($trial($name) - $share) ** 2 - ($before - $share) ** 2}]
        }

        set random [expr {($random * 1103515245 + 12345) % 2147483648}]
        set temperature [expr {$hot * (1.0 - double($step) / $steps) + 1e-3}]
        if {$change <= 0 || ($random >> 8) / 8388608.0 < exp(-$change / $temperature)} {
            dict for {place class} $moved {
                lset state $place $class
            }
            foreach name [array names trial] {
                set tally($name) $trial($name)
            }
            set cost [expr {$cost + $change}]
            if {$cost < $bestcost - 1e-9} {
                set best $state
                set bestcost $cost
            }
        }
    }
    return $best
}

# edges between places of one capacitor count 4 each; every row and column
# adds the squared distance of each capacitor's units from its share

proc nevis::caparray::cost {state rows cols counts} {
    set cost 0.0
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set class [lindex $state [expr {$row * $cols + $col}]]
            if {$class < 0} {
                continue
            }
            if {$col + 1 < $cols && [lindex $state [expr {$row * $cols + $col + 1}]] == $class} {
                set cost [expr {$cost + 4}]
            }
            if {$row + 1 < $rows && [lindex $state [expr {($row + 1) * $cols + $col}]] == $class} {
                set cost [expr {$cost + 4}]
            }
        }
    }
    foreach {lines step stride} [list $rows $cols 1 $cols 1 $cols] {
        set length [expr {[llength $state] / $lines}]
        for {set line 0} {$line < $lines} {incr line} {
            set found [dict create]
            for {set index 0} {$index < $length} {incr index} {
                set place [expr {$line * $step + $index * $stride}]
                dict incr found [lindex $state $place]
            }
            foreach class [lsearch -all $counts *] count $counts {
                set have [expr {[dict exists $found $class] ? [dict get $found $class] : 0}]
                set share [expr {$count / double($lines)}]
                set cost [expr {$cost + ($have - $share) ** 2}]
            }
        }
    }
    return $cost
}

proc nevis::caparray::name {prefix w l counts} {
    return "${prefix}_w[nevis::spell $w]_l[nevis::spell $l]_[join $counts _]"
}

# options checked before anything is written

proc nevis::caparray::check {options} {
    set command nevis::caparray
    dict with options {}
    nevis::choose $command ring $ring {0 1}
    nevis::positive $command w $w
    nevis::positive $command l $l
    if {[catch {nevis::nm $w; nevis::nm $l} problem]} {
        error "$command: option '-w' or '-l': $problem"
    }
    nevis::leaf::require $command w [nevis::leaf::mimname $w $l]
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $dummy] || $dummy eq "b"} {
        error "$command: option '-dummy' must be a plain net name other than 'b', not '$dummy'"
    }

    if {[llength $caps] == 0 || [llength $caps] % 2} {
        error "$command: option '-caps' must be pairs of a name and a count, not '$caps'"
    }
    set names {}
    set counts {}
    foreach {name count} $caps {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name] || $name eq "b"} {
            error "$command: option '-caps' names a capacitor '$name'; use a plain name other than 'b'"
        }
        if {$name in $names} {
            error "$command: option '-caps' names capacitor '$name' twice"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "$command: option '-caps' gives '$name' $count units; a count must be a positive integer"
        }
        lappend names $name
        lappend counts $count
    }
    set odd [lmap name $names count $counts { expr {$count % 2 ? $name : [continue]} }]
    if {[llength $odd] > 1} {
        error "$command: option '-caps' gives [join $odd {, }] odd counts; a common centroid takes at most one"
    }
    return [list $names $counts [llength $odd]]
}

proc nevis::caparray::plan {prefix options} {
    variable track
    variable trackpitch
    variable trackgap
    variable lower
    variable lowerpitch
    variable lowerstart
    variable shield
    variable shieldover
    variable space
    variable platespace
    variable clearance
    variable bus
    variable buspitch
    variable bar
    variable margin
    set command nevis::caparray

    lassign [check $options] names counts odd
    dict with options {}
    set total [tcl::mathop::+ {*}$counts]
    lassign [grid $total $odd] rows cols
    set leaf [nevis::leaf::mimname $w $l]
    set geometry [nevis::leaf::mimgeometry $w $l]
    lassign [dict get $geometry plate] - - width height
    lassign [dict get $geometry cap] capx0 capy0 capx1 capy1
    lassign [dict get $geometry pad] padx0 pady0 padx1 pady1
    if {$lowerstart + ($rows - 1) * $lowerpitch + $lower > $width - 200} {
        error "$command: option '-w' of $w um leaves no room under a plate for the bottom tracks of $rows rows"
    }
    set cell [name $prefix $w $l $counts]
    set classes [pattern $rows $cols $counts]

    # places: columns -1 and cols and rows -1 and rows hold the dummy ring,
    # row 0 is the top active row, and the ring column on the left needs no
    # channel of tracks beside it
    set gap [expr {$trackgap + ($rows - 1) * $trackpitch + $track + $space + $shield - $shieldover}]
    set pitchx [expr {$width + $gap}]
    set pitchy [expr {$height + $platespace}]
    set xs [dict create -1 0]
    for {set col 0} {$col <= $cols} {incr col} {
        dict set xs $col [expr {$width + $platespace + $col * $pitchx}]
    }
    set ys [dict create]
    for {set row -1} {$row <= $rows} {incr row} {
        dict set ys $row [expr {($rows - $row) * $pitchy}]
    }
    set padmiddle [expr {($pady0 + $pady1) / 2}]
    set top [expr {[dict get $ys -1] + $height}]
    set right [expr {[dict get $xs $cols] + $width}]

    set plan [dict create cell $cell ports {} instances {} rects {} labels {} devices {} macros {} \
        pins {} subplans {}]
    foreach name $names {
        dict lappend plan ports ${name}_top ${name}_bottom
    }
    dict lappend plan ports $dummy b

    # units and their devices
    set model [dict get $nevis::leaf::mim model]
    set params [list w [format %g $w] l [format %g $l]]
    set tracks [dict create]
    set centres [dict create]
    set dummies 0
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set x [dict get $xs $col]
            set y [dict get $ys $row]
            dict lappend plan instances [dict create cell $leaf x $x y $y]
            set class -1
            if {$row >= 0 && $row < $rows && $col >= 0 && $col < $cols} {
                set class [lindex $classes [expr {$row * $cols + $col}]]
                dict lappend centres $class [list [expr {$x + ($capx0 + $capx1) / 2.0}] [expr {$y + ($capy0 + $capy1) / 2.0}]]
            }
            if {$class < 0} {
                incr dummies
                dict lappend plan devices [dict create model $model terminals [list $dummy $dummy] \
                    params $params prefix C]

                # pad to the plate through a via3 in the lower margin, and
                # pad to the shield at the column's left edge (or, in the
                # left ring column, at column 0's)
                set viax [expr {$x + $padx1 - 320}]
                dict lappend plan rects [list via3 $viax $y [expr {$viax + 320}] [expr {$y + 320}]]
                dict lappend plan rects [list metal4 [expr {$viax - 5}] [expr {$y - 5}] [expr {$x + $padx1 + 5}] [expr {$y + $pady0}]]
                set middle [expr {$y + $padmiddle}]
                if {$col < 0} {
                    set to [expr {[dict get $xs 0] + $shieldover}]
                    dict lappend plan rects [list metal4 [expr {$x + $padx0}] [expr {$middle - 150}] $to [expr {$middle + 150}]]
                } else {
                    set from [expr {$x + $shieldover - $shield}]
                    dict lappend plan rects [list metal4 $from [expr {$middle - 150}] [expr {$x + $padx1}] [expr {$middle + 150}]]
                }
                continue
            }
            set name [lindex $names $class]
            dict lappend plan devices [dict create model $model terminals [list ${name}_top ${name}_bottom] \
                params $params prefix C]

            # top: stub from the pad to the unit's track in the channel
            set trackx [expr {$x + $width + $trackgap + $row * $trackpitch}]
            set middle [expr {$y + $padmiddle}]
            dict lappend plan rects [list metal4 [expr {$x + $padx0}] [expr {$middle - 150}] \
                [expr {$trackx + $track}] [expr {$middle + 150}]]
            dict lappend tracks top,$class [list $trackx $middle]

            # bottom: via2 on the plate's lower margin, track down from it
            set lowerx [expr {$x + $lowerstart + $row * $lowerpitch + $lower / 2}]
            dict lappend plan rects [list via2 [expr {$lowerx - 140}] [expr {$y + 30}] \
                [expr {$lowerx + 140}] [expr {$y + 310}]]
            dict lappend tracks bottom,$class [list $lowerx [expr {$y + 355}]]
        }
    }

    # shields, joined by a bar under the ring
    set bary [expr {-$capy0 - $bar}]
    set lefts {}
    for {set col 0} {$col <= $cols} {incr col} {
        set x [expr {[dict get $xs $col] + $shieldover}]
        lappend lefts [expr {$x - $shield}]
        dict lappend plan rects [list metal4 [expr {$x - $shield}] $bary $x $top]
    }
    set barx0 [lindex $lefts 0]
    set barx1 [expr {[lindex $lefts end] + $shield}]
    dict lappend plan rects [list metal4 $barx0 $bary $barx1 [expr {$bary + $bar}]]
    set labels [list [list $dummy metal4 $barx0 $bary [expr {$barx0 + $bus}] [expr {$bary + $bar}]]]

    # top buses above the ring, each track up to its own bus
    set base [expr {[dict get $ys -1] + $capy1 + $clearance}]
    foreach name $names class [lsearch -all $names *] {
        set busy [expr {$base + $class * $buspitch}]
        set middle [expr {$busy + $bus / 2}]
        set ends {}
        foreach item [dict get $tracks top,$class] {
            lassign $item trackx from
            set centre [expr {$trackx + $track / 2}]
            lappend ends $centre
            dict lappend plan rects [list metal4 $trackx [expr {$from - 150}] [expr {$trackx + $track}] [expr {$middle + 165}]]
            dict lappend plan rects [list via3 [expr {$centre - 160}] [expr {$middle - 160}] [expr {$centre + 160}] [expr {$middle + 160}]]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$ends] - 250}]
        set x1 [expr {[tcl::mathfunc::max {*}$ends] + 250}]
        dict lappend plan rects [list metal3 $x0 $busy $x1 [expr {$busy + $bus}]]
        lappend labels [list ${name}_top metal3 $x0 $busy [expr {$x0 + $bus}] [expr {$busy + $bus}]]
    }
    set ceiling [expr {$base + ([llength $names] - 1) * $buspitch + $bus}]

    # bottom buses below the bar, each track down to its own bus
    set base [expr {$capy0 - $clearance}]
    foreach name $names class [lsearch -all $names *] {
        set busy [expr {$base - $bus - $class * $buspitch}]
        set middle [expr {$busy + $bus / 2}]
        set ends {}
        foreach item [dict get $tracks bottom,$class] {
            lassign $item lowerx from
            lappend ends $lowerx
            dict lappend plan rects [list metal2 [expr {$lowerx - $lower / 2}] [expr {$middle - 185}] \
                [expr {$lowerx + $lower / 2}] $from]
            dict lappend plan rects [list via2 [expr {$lowerx - 140}] [expr {$middle - 140}] \
                [expr {$lowerx + 140}] [expr {$middle + 140}]]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$ends] - 250}]
        set x1 [expr {[tcl::mathfunc::max {*}$ends] + 250}]
        dict lappend plan rects [list metal3 $x0 $busy $x1 [expr {$busy + $bus}]]
        lappend labels [list ${name}_bottom metal3 $x0 $busy [expr {$x0 + $bus}] [expr {$busy + $bus}]]
    }
    set floor [expr {$base - $bus - ([llength $names] - 1) * $buspitch}]

    # the substrate: a ring around everything, or a small tie beside it
    if {$ring} {
        set around [list [expr {-$margin}] [expr {$floor - $margin}] [expr {$right + $margin}] [expr {$ceiling + $margin}]]
        set ringplan [nevis::guardring::plan ${cell}_ring $around p b]
    } else {
        set around [list [expr {-$margin - 1000}] $floor [expr {-$margin}] [expr {$floor + 1000}]]
        set ringplan [nevis::guardring::plan ${cell}_tie $around p b]
    }
    dict lappend plan subplans $ringplan
    dict lappend plan instances [dict create cell [dict get $ringplan cell] x 0 y 0]
    lassign [lindex [dict get $ringplan labels] 0] - - bx0 by0 bx1 by1
    dict lappend plan rects [list metal1 $bx0 $by0 $bx1 $by1]
    lappend labels [list b metal1 $bx0 $by0 $bx1 $by1]
    lassign [dict get $ringplan bbox] rx0 ry0 rx1 ry1
    dict set plan bbox [list [expr {min($rx0, 0)}] [expr {min($ry0, $floor)}] \
        [expr {max($rx1, $right)}] [expr {max($ry1, $ceiling)}]]

    dict set plan labels $labels
    foreach item $labels {
        lassign $item net - x0 y0 x1 y1
        dict set plan pins $net [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }

    # centroids against the centre of the active places, in nm
    set middlex [expr {([dict get $xs 0] + [dict get $xs [expr {$cols - 1}]] + $capx0 + $capx1) / 2.0}]
    set middley [expr {([dict get $ys 0] + [dict get $ys [expr {$rows - 1}]] + $capy0 + $capy1) / 2.0}]
    set report {}
    foreach name $names class [lsearch -all $names *] {
        set points [dict get $centres $class]
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set n [llength $points]
        lappend report $name [list [expr {$sx / $n - $middlex}] [expr {$sy / $n - $middley}]]
    }
    dict set plan centroids $report
    dict set plan dummies $dummies
    dict set plan grid [list $rows $cols $classes]
    dict set plan pitch [list $pitchx $pitchy]
    return $plan
}

proc nevis::caparray {prefix args} {
    set options [nevis::options nevis::caparray {caps -required- w -required- l -required- dummy dummy ring 0} $args]
    set plan [caparray::plan $prefix $options]
    set cell [dict get $plan cell]
    emit $plan
    report $cell [dict get $plan centroids] [dict get $plan dummies]
    return [dict create cell $cell pins [dict get $plan pins] plan $plan]
}

# the options back from an array's cell name, for block scripts that start
# from a schematic; the name holds the unit counts but not the capacitor names

proc nevis::caparray::parse {name} {
    if {![regexp {^(.+)_w([0-9p]+)_l([0-9p]+)_([0-9]+(?:_[0-9]+)*)$} $name -> prefix w l counts]} {
        error "'$name' is not a capacitor array cell name"
    }
    set options [dict create prefix $prefix w [string map {p .} $w] l [string map {p .} $l] counts [split $counts _]]
    dict with options {
        set again [name $prefix $w $l $counts]
    }
    if {$again ne $name} {
        error "'$name' is not a capacitor array cell name; the tiler would call it '$again'"
    }
    return $options
}
