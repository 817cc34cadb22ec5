namespace eval nevis::mirror {
    variable patterns {centroid interdigitated}
}

# order of n items spread by their ideal positions: item k of count c
# wants slots (i + 1/2) n / c, ties going to the lower index

proc nevis::mirror::spread {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set wanted {}
    set index 0
    foreach count $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend wanted [list [expr {($i + 0.5) * $total / $count}] $index]
        }
        incr index
    }
    return [lmap item [lsort -real -index 0 [lsort -integer -index 1 $wanted]] { lindex $item 1 }]
}

# device index of every unit in each row: a centroid row is a palindrome
# with the one odd count in the middle, an interdigitated row is spread
# whole and every second row runs the other way

proc nevis::mirror::rowpattern {pattern ratios rows} {
    set command nevis::mirror
    set counts [lmap ratio $ratios { expr {$ratio / $rows} }]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$pattern eq "interdigitated"} {
            set units [spread $counts]
            if {$row % 2} {
                set units [lreverse $units]
            }
        } else {
            set middle [lsearch -all [lmap count $counts { expr {$count % 2} }] 1]
            if {[llength $middle] > 1} {
                error "$command: option '-ratios' leaves [llength $middle] devices with an odd count of units in a row, and a centroid row can centre only one"
            }
            set half [spread [lmap count $counts { expr {$count / 2} }]]
            set units [concat $half $middle [lreverse $half]]
        }
        lappend result $units
    }
    return $result
}

# diffusion and gate nets of a row: each unit is fingers/2 pairs of
# fingers around its own drain, with the common source between units

proc nevis::mirror::sequence {units drains fingers gate} {
    set nets [list s]
    foreach unit $units {
        for {set pair 0} {$pair < $fingers / 2} {incr pair} {
            lappend nets $gate [lindex $drains $unit] $gate s
        }
    }
    return $nets
}

proc nevis::mirror::name {prefix type w l ratios fingers rows pattern diode {dummies 1}} {
    set name "${prefix}_[nevis::leaf::mosname $type $w $l]_m[join $ratios _]_f$fingers"
    if {!$diode} {
        append name _g
    }
    if {$pattern eq "interdigitated"} {
        append name _i
    }
    if {$dummies != 1} {
        append name _d$dummies
    }
    if {$rows > 1} {
        append name _r$rows
    }
    return $name
}

proc nevis::mirror::plan {prefix options} {
    set command nevis::mirror
    dict with options {}
    nevis::choose $command pattern $pattern $nevis::mirror::patterns
    nevis::choose $command ring $ring {0 1}
    nevis::choose $command diode $diode {0 1}
    nevis::positive $command fingers $fingers 1
    nevis::positive $command rows $rows 1
    nevis::positive $command dummies $dummies 1
    if {$fingers % 2} {
        error "$command: option '-fingers' must be even, as each unit's fingers pair around its drain, not $fingers"
    }
    if {[llength $ratios] < 2} {
        error "$command: option '-ratios' needs the reference and at least one output, not '$ratios'"
    }
    foreach ratio $ratios {
        if {![string is integer -strict $ratio] || $ratio <= 0} {
            error "$command: option '-ratios' must hold positive integers, not '$ratio'"
        }
        if {$ratio % $rows} {
            error "$command: option '-ratios' {$ratios} does not tile $rows rows: $ratio units"
        }
    }
    set leaf [nevis::leaf::finger $command $type $w $l]

    set drains [list ref]
    for {set k 1} {$k < [llength $ratios]} {incr k} {
        lappend drains out$k
    }
    # a diode-connected reference has its drain for the common gate
    set gate [expr {$diode ? "ref" : "g"}]
    set cell [name $prefix $type $w $l $ratios $fingers $rows $pattern $diode $dummies]
    set ends [lrepeat [expr {2 * $dummies}] b]
    set layout {}
    foreach units [rowpattern $pattern $ratios $rows] {
        set nets [concat $ends [sequence $units $drains $fingers $gate] $ends]
        lappend layout [dict create kind device type $type bulk b tap 1 \
            segments [list [dict create leaf $leaf nets $nets]]]
    }
    set ringspec {}
    if {$ring} {
        set ringspec [dict create type [expr {$type eq "nmos" ? "p" : "n"}] net b]
    }
    set ports [concat [expr {$diode ? {} : "g"}] $drains s b]
    set plan [nevis::rows::build $cell $layout $ports $ringspec]
    dict set plan elements $drains
    return $plan
}

# the device of a finger by its drain, or nothing for a dummy

proc nevis::mirror::element {device} {
    if {[dict get $device g] eq "b"} {
        return ""
    }
    return [expr {[dict get $device d] eq "s" ? [dict get $device s] : [dict get $device d]}]
}

proc nevis::mirror {prefix args} {
    set options [nevis::options nevis::mirror \
        {type nmos w -required- l -required- ratios -required- fingers 2 pattern centroid rows 1 diode 1 dummies 1 ring 0} $args]
    set plan [mirror::plan $prefix $options]
    emit $plan
    report [dict get $plan cell] {*}[rows::centroids $plan nevis::mirror::element]
    return [dict create cell [dict get $plan cell] pins [dict get $plan pins] plan $plan]
}

# the options back from a mirror's cell name, for block scripts that start
# from a schematic

proc nevis::mirror::parse {name} {
    if {![regexp {^(.+)_([a-z]+_w[0-9p]+_l[0-9p]+)_m([0-9]+(?:_[0-9]+)+)_f([0-9]+)(_g)?(_i)?(?:_d([0-9]+))?(?:_r([0-9]+))?$} \
            $name -> prefix leaf ratios fingers free interdigitated dummies rows]
            || [catch {nevis::leaf::parse $leaf} info]} {
        error "'$name' is not a mirror cell name"
    }
    set options [dict create prefix $prefix type [dict get $info type] w [dict get $info w] l [dict get $info l] \
        ratios [split $ratios _] fingers $fingers \
        pattern [expr {$interdigitated eq "" ? "centroid" : "interdigitated"}] \
        rows [expr {$rows eq "" ? 1 : $rows}] diode [expr {$free eq ""}] \
        dummies [expr {$dummies eq "" ? 1 : $dummies}]]
    dict with options {
        set again [name $prefix $type $w $l $ratios $fingers $rows $pattern $diode $dummies]
    }
    if {$again ne $name} {
        error "'$name' is not a mirror cell name; the tiler would call it '$again'"
    }
    return $options
}
