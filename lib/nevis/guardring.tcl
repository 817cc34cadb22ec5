namespace eval nevis::guardring {
    variable width 430
    variable well 840
    variable contact 170
    variable kinds {
        p {diff psd contact psc well {}}
        n {diff nsd contact nsc well nwell}
    }
}

# ring plan around an inner box {x0 y0 x1 y1} in nm: tap, li1 and met1
# on the same closed band, with contact strips along its middle

proc nevis::guardring::plan {cell around type net {fill 0}} {
    variable width
    variable contact
    variable kinds
    variable well
    lassign $around x0 y0 x1 y1
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1
    set layers [dict get $kinds $type]
    set inset [expr {($width - $contact) / 2}]

    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] \
        [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] \
        [list $x1 $y0 $ox1 $y1]]
    set strips [list \
        [list [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$ox1 - $inset}] [expr {$y0 - $inset}]] \
        [list [expr {$ox0 + $inset}] [expr {$y1 + $inset}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]] \
        [list [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$x0 - $inset}] [expr {$oy1 - $inset}]] \
        [list [expr {$x1 + $inset}] [expr {$oy0 + $inset}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]]]

    set rects {}
    foreach side $sides {
        foreach layer [list [dict get $layers diff] locali metal1] {
            lappend rects [list $layer {*}$side]
        }
    }
    foreach strip $strips {
        lappend rects [list [dict get $layers contact] {*}$strip]
        lappend rects [list mcon {*}$strip]
    }

    # an n ring sits in its own closed well band, at least the well's
    # least width, or in one well that fills the inside for p devices
    set bbox $outer
    if {[dict get $layers well] ne ""} {
        set grow [expr {max($nevis::leaf::well, (($well - $width) / 2 + 4) / 5 * 5)}]
        lassign [list [expr {$ox0 - $grow}] [expr {$oy0 - $grow}] [expr {$ox1 + $grow}] [expr {$oy1 + $grow}]] wx0 wy0 wx1 wy1
        if {$fill} {
            lappend rects [list nwell $wx0 $wy0 $wx1 $wy1]
        } else {
            lassign [list [expr {$x0 + $grow}] [expr {$y0 + $grow}] [expr {$x1 - $grow}] [expr {$y1 - $grow}]] ix0 iy0 ix1 iy1
            lappend rects [list nwell $wx0 $wy0 $wx1 $iy0] [list nwell $wx0 $iy1 $wx1 $wy1] \
                [list nwell $wx0 $iy0 $ix0 $iy1] [list nwell $ix1 $iy0 $wx1 $iy1]
        }
        set bbox [list $wx0 $wy0 $wx1 $wy1]
    }

    set middle [expr {($x0 + $x1) / 2}]
    set side [expr {$y1 + $width / 2}]
    set label [list $net metal1 [expr {$middle - 100}] [expr {$side - 100}] [expr {$middle + 100}] [expr {$side + 100}]]
    return [dict create cell $cell ports [list $net] instances {} rects $rects labels [list $label] \
        devices {} macros {} pins [dict create $net [list $middle $side]] subplans {} \
        bbox $bbox side $side]
}

# the tiler: a ring alone around a box given in um

proc nevis::guardring {cell args} {
    set command nevis::guardring
    set options [nevis::options $command {around -required- type p net VSS fill 0} $args]
    nevis::choose $command type [dict get $options type] {p n}
    nevis::choose $command fill [dict get $options fill] {0 1}
    set around [dict get $options around]
    if {[llength $around] != 4} {
        error "$command: option '-around' must be four numbers x0 y0 x1 y1, not '$around'"
    }
    if {[catch {set inner [lmap value $around { nevis::nm $value }]} problem]} {
        error "$command: option '-around': $problem"
    }
    lassign $inner x0 y0 x1 y1
    if {$x1 - $x0 < 1000 || $y1 - $y0 < 1000} {
        error "$command: option '-around' must enclose at least 1 x 1 um"
    }
    set plan [guardring::plan $cell $inner [dict get $options type] [dict get $options net] [dict get $options fill]]
    nevis::emit $plan
    return [dict get $plan pins]
}
