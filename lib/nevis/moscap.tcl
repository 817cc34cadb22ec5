namespace eval nevis::moscap {
    # spines in nm: the gate bars join on a metal1 spine left of the rows and
    # the tap bars on one to the right, each spine beyond the row ends by gap
    variable spine 400
    variable gap 700
    variable space 300

    # mim plates: squares 0.84 um apart (capm.2a) on one metal3 plate that
    # reaches 0.42 um past them; the metal3 island of the top plate's drop
    # keeps the 1.34 um of capm.11 from every mimcap
    variable platespace 840
    variable reach 420
    variable clearance 1340
    variable island 250
    variable contact 1200
    variable strap 1600
    variable climb 600

    variable margin 600
}

proc nevis::moscap::name {prefix w l columns rows mim} {
    return "${prefix}_w[nevis::spell $w]_l[nevis::spell $l]_c${columns}_r${rows}_m$mim"
}

# options checked before anything is written

proc nevis::moscap::check {options} {
    set command nevis::moscap
    dict with options {}
    nevis::positive $command w $w
    nevis::positive $command l $l
    if {[catch {nevis::nm $w; nevis::nm $l} problem]} {
        error "$command: option '-w' or '-l': $problem"
    }
    nevis::positive $command columns $columns 1
    nevis::positive $command rows $rows 1
    nevis::choose $command mim $mim {0 1}
    nevis::choose $command ring $ring {0 1}
    nevis::leaf::require $command w [nevis::leaf::moscapname $w $l]
    set side [expr {min([nevis::nm $w] + $nevis::leaf::rowextra, $nevis::leaf::sd + [nevis::nm $l]) - 840}]
    if {$mim && $side < [dict get $nevis::leaf::mim least]} {
        error "$command: option '-mim' needs a finger pitch of at least [nevis::um [expr {[dict get $nevis::leaf::mim least] + 840}]] um, and w $w, l $l leave a mimcap of [nevis::um $side] um"
    }
}

proc nevis::moscap::plan {prefix options} {
    variable spine
    variable gap
    variable space
    variable platespace
    variable reach
    variable clearance
    variable island
    variable contact
    variable strap
    variable climb
    variable margin

    check $options
    dict with options {}
    set cell [name $prefix $w $l $columns $rows $mim]
    set leaf [nevis::leaf::moscapname $w $l]
    set sd $nevis::leaf::sd
    set width [nevis::nm $w]
    set length [nevis::nm $l]
    set pitchx [expr {$sd + $length}]
    set pitchy [expr {$width + $nevis::leaf::rowextra}]
    set below $nevis::leaf::capbelow
    set above $nevis::leaf::capabove
    set right [expr {$columns * $pitchx + $sd}]
    set top [expr {($rows - 1) * $pitchy + $width + $above}]

    set plan [dict create cell $cell ports {top bottom} instances {} rects {} labels {} devices {} \
        macros {} pins {} subplans {}]

    # fingers, a mim square centred over each
    set side [expr {min($pitchx, $pitchy) - $platespace}]
    set middlex [expr {($sd + $length / 2) / 5 * 5}]
    set middley [expr {(($width + $above - $below) / 2) / 5 * 5}]
    set capx0 [expr {$middlex - $side / 2 / 5 * 5}]
    set capy0 [expr {$middley - $side / 2 / 5 * 5}]
    set params [list w [format %g [nevis::um $side]] l [format %g [nevis::um $side]]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitchx}]
            set y [expr {$row * $pitchy}]
            dict lappend plan instances [dict create cell $leaf x $x y $y]
            dict lappend plan devices [dict create model sky130_fd_pr__nfet_01v8 \
                d bottom g top s bottom b bottom w [format %g $w] l [format %g $l]]
            if {!$mim} {
                continue
            }

            # the top plate is the bottom net, so the kit's first terminal is bottom
            dict lappend plan devices [dict create model sky130_fd_pr__cap_mim_m3_1 \
                terminals {bottom top} params $params prefix C]
            set x0 [expr {$x + $capx0}]
            set y0 [expr {$y + $capy0}]
            dict lappend plan rects [list mimcap $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]]
            set cx [expr {$x + $middlex}]
            set cy [expr {$y + $middley}]
            set half [expr {$contact / 2}]
            dict lappend plan rects [list mimcc [expr {$cx - $half}] [expr {$cy - $half}] \
                [expr {$cx + $half}] [expr {$cy + $half}]]
        }
    }

    # gate spine on the left, every row's gate bar run out to it
    set leftx1 [expr {-$gap}]
    set leftx0 [expr {$leftx1 - $spine}]
    set bottomy [expr {-$below}]
    set ceiling $top
    set platetop $top
    if {$mim} {
        set platetop [expr {($rows - 1) * $pitchy + $capy0 + $side + $reach}]
        set ceiling [expr {max($top, $platetop)}]
    }
    set topy [expr {$ceiling + $margin}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitchy}]
        dict lappend plan rects [list metal1 $leftx0 [expr {$y - $below}] 0 [expr {$y - 185}]]
    }
    dict lappend plan rects [list metal1 $leftx0 $bottomy $leftx1 $topy]

    # tap spine on the right; with mim plates it stands clear of them by
    # the island's clearance, as the top plate drops to it
    set rightx0 [expr {$right + $space}]
    if {$mim} {
        set lastcap [expr {($columns - 1) * $pitchx + $capx0 + $side}]
        set rightx0 [expr {max($rightx0, $lastcap + $clearance + $island - $spine / 2)}]
        set rightx0 [expr {($rightx0 + 4) / 5 * 5}]
    }
    set rightx1 [expr {$rightx0 + $spine}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitchy + $width + $nevis::leaf::captap}]
        dict lappend plan rects [list metal1 $right [expr {$y + 70}] $rightx1 [expr {$y + 360}]]
    }
    set edge $rightx1

    if {$mim} {
        # one bottom plate over every square, tied to the gate spine by a
        # metal3 tab in the first row
        set platex0 [expr {$capx0 - $reach}]
        set platey0 [expr {$capy0 - $reach}]
        set platex1 [expr {($columns - 1) * $pitchx + $capx0 + $side + $reach}]
        dict lappend plan rects [list metal3 $platex0 $platey0 $platex1 $platetop]
        set spinex [expr {($leftx0 + $leftx1) / 2}]
        set tiey [expr {$middley}]
        dict lappend plan rects \
            [list metal3 [expr {$spinex - 250}] [expr {$tiey - 250}] [expr {$platex0 + 10}] [expr {$tiey + 250}]] \
            [list via2 [expr {$spinex - 140}] [expr {$tiey - 140}] [expr {$spinex + 140}] [expr {$tiey + 140}]] \
            [list metal2 [expr {$spinex - 150}] [expr {$tiey - $climb - 160}] [expr {$spinex + 150}] [expr {$tiey + 230}]] \
            [list via1 [expr {$spinex - 130}] [expr {$tiey - $climb - 130}] [expr {$spinex + 130}] [expr {$tiey - $climb + 130}]]

        # top plates: a metal4 strap along each row to a bar over the tap
        # spine, which drops there to metal1
        set dropx [expr {($rightx0 + $rightx1) / 2}]
        set barx0 [expr {$dropx - 300}]
        set barx1 [expr {$dropx + 300}]
        set halfstrap [expr {$strap / 2}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$row * $pitchy + $middley}]
            dict lappend plan rects [list metal4 [expr {$capx0 + $side / 2 - $halfstrap}] [expr {$cy - $halfstrap}] \
                $barx1 [expr {$cy + $halfstrap}]]
        }
        set firsty [expr {$middley - $halfstrap}]
        set lasty [expr {($rows - 1) * $pitchy + $middley + $halfstrap}]
        dict lappend plan rects [list metal4 $barx0 $firsty $barx1 $lasty]
        set dropy [expr {$middley}]
        dict lappend plan rects \
            [list via3 [expr {$dropx - 160}] [expr {$dropy - 160}] [expr {$dropx + 160}] [expr {$dropy + 160}]] \
            [list metal3 [expr {$dropx - $island}] [expr {$dropy - $island}] [expr {$dropx + $island}] [expr {$dropy + $island}]] \
            [list via2 [expr {$dropx - 140}] [expr {$dropy - 140}] [expr {$dropx + 140}] [expr {$dropy + 140}]] \
            [list metal2 [expr {$dropx - 150}] [expr {$dropy - $climb - 160}] [expr {$dropx + 150}] [expr {$dropy + 230}]] \
            [list via1 [expr {$dropx - 130}] [expr {$dropy - $climb - 130}] [expr {$dropx + 130}] [expr {$dropy - $climb + 130}]]
        set edge [expr {max($edge, $barx1)}]
    }

    # the gate port at the top of its spine; the taps reach the ring or
    # carry the bottom port at the top of their own spine
    set label [list top metal1 $leftx0 [expr {$topy - 400}] $leftx1 $topy]
    set labels [list $label]
    set inner [list $leftx0 $bottomy $edge $topy]
    if {$ring} {
        lassign $inner x0 y0 x1 y1
        set around [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
        set ringplan [nevis::guardring::plan ${cell}_ring $around p bottom]
        dict lappend plan subplans $ringplan
        dict lappend plan instances [dict create cell [dict get $ringplan cell] x 0 y 0]
        dict lappend plan rects [list metal1 $rightx0 [lindex $around 1] $rightx1 [lindex $around 3]]
        lassign [lindex [dict get $ringplan labels] 0] - - bx0 by0 bx1 by1
        dict lappend plan rects [list metal1 $bx0 $by0 $bx1 $by1]
        lappend labels [list bottom metal1 $bx0 $by0 $bx1 $by1]
        dict set plan bbox [dict get $ringplan bbox]
    } else {
        dict lappend plan rects [list metal1 $rightx0 $bottomy $rightx1 $topy]
        lappend labels [list bottom metal1 $rightx0 [expr {$topy - 400}] $rightx1 $topy]
        dict set plan bbox $inner
    }
    dict set plan labels $labels
    foreach item $labels {
        lassign $item net - x0 y0 x1 y1
        dict set plan pins $net [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }

    # gate and mim areas in um2, for the report and the tests
    dict set plan fingers [expr {$columns * $rows}]
    dict set plan gate [expr {$columns * $rows * $w * $l}]
    dict set plan mimside [nevis::um $side]
    return $plan
}

proc nevis::moscap {prefix args} {
    set options [nevis::options nevis::moscap {w -required- l -required- columns -required- rows -required- mim 1 ring 0} $args]
    set plan [moscap::plan $prefix $options]
    set cell [dict get $plan cell]
    emit $plan
    puts [format "%s: %d fingers, %.1f um2 of gate%s" $cell [dict get $plan fingers] [dict get $plan gate] \
        [expr {[dict get $options mim] ? ", mim squares of [format %g [dict get $plan mimside]] um" : ""}]]
    return [dict create cell $cell pins [dict get $plan pins] plan $plan]
}

# the options back from a capacitor's cell name, for block scripts that
# start from a schematic

proc nevis::moscap::parse {name} {
    if {![regexp {^(.+)_w([0-9p]+)_l([0-9p]+)_c([1-9][0-9]*)_r([1-9][0-9]*)_m([01])$} $name -> prefix w l columns rows mim]} {
        error "'$name' is not a MOS capacitor cell name"
    }
    set options [dict create prefix $prefix w [string map {p .} $w] l [string map {p .} $l] \
        columns $columns rows $rows mim $mim]
    dict with options {
        set again [name $prefix $w $l $columns $rows $mim]
    }
    if {$again ne $name} {
        error "'$name' is not a MOS capacitor cell name; the tiler would call it '$again'"
    }
    return $options
}
