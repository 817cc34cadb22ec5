namespace eval nevis::diffpair {
    variable patterns {abba}
}

# diffusion nets of one row of fingers that share diffusion: each finger
# joins its drain and the common source, so the row alternates them

proc nevis::diffpair::sequence {fingers} {
    set drain [dict create A da B db]
    set regions [list [dict get $drain [lindex $fingers 0]]]
    set nets {}
    foreach finger $fingers {
        set here [lindex $regions end]
        set own [dict get $drain $finger]
        if {$here eq $own} {
            set next s
        } elseif {$here eq "s"} {
            set next $own
        } else {
            error "finger $finger cannot share diffusion '$here'"
        }
        lappend nets $here [expr {$finger eq "A" ? "ga" : "gb"}]
        lappend regions $next
    }
    lappend nets [lindex $regions end]
    return $nets
}

proc nevis::diffpair::rowpattern {pattern fingers rows} {
    set unit [string toupper $pattern]
    set repeat [expr {$fingers / $rows / 2}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set text [string repeat $unit $repeat]
        # the second row swaps the devices, so the pair is cross-coupled
        if {$row % 2} {
            set text [string map {A B B A} $text]
        }
        lappend result [split $text ""]
    }
    return $result
}

# the device of a finger by its gate, or nothing for a dummy

proc nevis::diffpair::element {device} {
    return [dict get {ga A gb B b {}} [dict get $device g]]
}

proc nevis::diffpair::name {prefix type w l fingers rows} {
    set name "${prefix}_[nevis::leaf::mosname $type $w $l]_f$fingers"
    if {$rows > 1} {
        append name _r$rows
    }
    return $name
}

proc nevis::diffpair::plan {prefix options} {
    set command nevis::diffpair
    dict with options {}
    nevis::choose $command pattern $pattern $nevis::diffpair::patterns
    nevis::choose $command rows $rows {1 2}
    nevis::choose $command ring $ring {0 1}
    nevis::positive $command fingers $fingers 1
    if {$fingers % (2 * $rows) != 0} {
        error "$command: option '-fingers' must be a multiple of [expr {2 * $rows}] for $rows row(s) of $pattern, not $fingers"
    }
    set leaf [nevis::leaf::finger $command $type $w $l]

    set cell [name $prefix $type $w $l $fingers $rows]
    set layout {}
    foreach fingerrow [rowpattern $pattern $fingers $rows] {
        set nets [concat {b b} [sequence $fingerrow] {b b}]
        lappend layout [dict create kind device type $type bulk b tap 1 \
            segments [list [dict create leaf $leaf nets $nets]]]
    }
    set ringspec {}
    if {$ring} {
        set ringspec [dict create type [expr {$type eq "nmos" ? "p" : "n"}] net b]
    }
    return [nevis::rows::build $cell $layout {da db ga gb s b} $ringspec]
}

proc nevis::diffpair {prefix args} {
    set options [nevis::options nevis::diffpair \
        {type nmos w -required- l -required- fingers 2 pattern abba rows 1 ring 0} $args]
    set plan [diffpair::plan $prefix $options]
    emit $plan
    report [dict get $plan cell] {*}[rows::centroids $plan nevis::diffpair::element]
    return [dict create cell [dict get $plan cell] pins [dict get $plan pins] plan $plan]
}

# the options back from a pair's cell name, for block scripts that start
# from a schematic

proc nevis::diffpair::parse {name} {
    if {![regexp {^(.+)_([a-z]+_w[0-9p]+_l[0-9p]+)_f([0-9]+)(?:_r([0-9]+))?$} $name -> prefix leaf fingers rows]} {
        error "'$name' is not a pair cell name"
    }
    if {$rows eq ""} {
        set rows 1
    }
    set info [nevis::leaf::parse $leaf]
    return [dict create prefix $prefix type [dict get $info type] w [dict get $info w] l [dict get $info l] \
        fingers $fingers rows $rows]
}
