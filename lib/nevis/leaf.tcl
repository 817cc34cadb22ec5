namespace eval nevis::leaf {
    # finger geometry in nm: a source or drain region is sd wide with its
    # contact column in the middle, and fingers abut at a pitch of sd + l
    variable sd 430
    variable contact 170
    variable well 180
    variable endcap 130

    variable devices {
        nmos {model sky130_fd_pr__nfet_01v8 diff ndiff contact ndiffc gate nfet well {}}
        pmos {model sky130_fd_pr__pfet_01v8 diff pdiff contact pdiffc gate pfet well nwell}
        pmoslvt {model sky130_fd_pr__pfet_01v8_lvt diff pdiff contact pdiffc gate pfetlvt well nwell}
    }
    variable taps {
        ptap {diff psd contact psc well {}}
        ntap {diff nsd contact nsc well nwell}
    }

    # res_xhigh_po units in nm: an xpc head at each end holds one licon slot
    # of 0.19 x 2.0 um, and units sit one poly spacing apart in both directions
    variable head 2160
    variable resgap 210
    variable reswidths {0.35 0.69 1.41}

    # Magic extracts l as the drawn body plus 0.16 um, and the kit model
    # takes that l, so leaves are named by it
    variable headextra 160

    # mim unit geometry in nm: metal3 surrounds the mimcap by the least
    # enclosure on three sides and by room for a via2 or via3 on the bottom
    variable mim {
        model sky130_fd_pr__cap_mim_m3_1
        enclosure 140
        bottom 410
        contact 1200
        inset 80
        least 2000
    }
}

proc nevis::leaf::mosname {type w l} {
    return "${type}_w[nevis::spell $w]_l[nevis::spell $l]"
}

proc nevis::leaf::tapname {type w} {
    return "${type}_w[nevis::spell $w]"
}

proc nevis::leaf::resname {w l} {
    return "res_w[nevis::spell $w]_l[nevis::spell $l]"
}

# name -> dict of type, model, w and l (um), or an error for a name that
# is no finger leaf

proc nevis::leaf::parse {name} {
    variable devices
    if {![regexp {^([a-z]+)_w([0-9p]+)_l([0-9p]+)$} $name -> type w l]
            || ![dict exists $devices $type]} {
        error "'$name' is not a transistor leaf name"
    }
    set w [string map {p .} $w]
    set l [string map {p .} $l]
    return [dict create type $type model [dict get $devices $type model] w $w l $l]
}

proc nevis::leaf::resparse {name} {
    if {![regexp {^res_w([0-9p]+)_l([0-9p]+)$} $name -> w l]} {
        error "'$name' is not a resistor leaf name"
    }
    return [dict create model sky130_fd_pr__res_xhigh_po_$w w [string map {p .} $w] l [string map {p .} $l]]
}

proc nevis::leaf::path {name} {
    return [file join $nevis::leafdir $name.mag]
}

proc nevis::leaf::require {command option name} {
    if {![file exists [path $name]]} {
        error "$command: option '-$option' asks for leaf '$name', which is not in leaf/"
    }
}

# the finger leaf of a tiler's -type, -w and -l, which must exist with the
# row tie of its width

proc nevis::leaf::finger {command type w l} {
    nevis::choose $command type $type [dict keys $nevis::leaf::devices]
    nevis::positive $command w $w
    nevis::positive $command l $l
    if {[catch {nevis::nm $w; nevis::nm $l} problem]} {
        error "$command: option '-w' or '-l': $problem"
    }
    set leaf [mosname $type $w $l]
    require $command w $leaf
    require $command w [tapname [expr {$type eq "nmos" ? "ptap" : "ntap"}] $w]
    return $leaf
}

proc nevis::leaf::pitch {l} {
    variable sd
    return [expr {$sd + [nevis::nm $l]}]
}

# outline of a finger leaf relative to its origin, the lower left corner
# of its left diffusion region

proc nevis::leaf::mosbox {name} {
    variable sd
    set info [parse $name]
    set w [nevis::nm [dict get $info w]]
    set l [nevis::nm [dict get $info l]]
    return [list 0 0 [expr {2 * $sd + $l}] $w]
}

# paint scripts, run inside Magic

proc nevis::leaf::rect {layer x0 y0 x1 y1} {
    nevis::box $x0 $y0 $x1 $y1
    magic::paint $layer
}

proc nevis::leaf::drawmos {type w l} {
    variable devices
    variable sd
    variable contact
    variable well
    variable endcap
    set layers [dict get $devices $type]
    set name [mosname $type $w $l]
    set w [nevis::nm $w]
    set l [nevis::nm $l]
    set inset [expr {($sd - $contact) / 2}]

    magic::load $name -silent
    magic::select top cell
    magic::erase *

    # diffusion and gate
    rect [dict get $layers diff] 0 0 [expr {2 * $sd + $l}] $w
    rect [dict get $layers gate] $sd 0 [expr {$sd + $l}] $w
    rect poly $sd -$endcap [expr {$sd + $l}] [expr {$w + $endcap}]

    # source and drain contacts with li1
    foreach x [list 0 [expr {$sd + $l}]] {
        set x0 [expr {$x + $inset}]
        set x1 [expr {$x0 + $contact}]
        rect [dict get $layers contact] $x0 60 $x1 [expr {$w - 60}]
        rect locali $x0 -20 $x1 [expr {$w + 20}]
    }

    # well
    if {[dict get $layers well] ne ""} {
        rect [dict get $layers well] -$well -$well [expr {2 * $sd + $l + $well}] [expr {$w + $well}]
    }

    magic::property generator "leaf/make_leaves.tcl"
    magic::cellname filepath $name $nevis::leafdir
    magic::save
    return $name
}

proc nevis::leaf::drawtap {type w} {
    variable taps
    variable sd
    variable contact
    variable well
    set layers [dict get $taps $type]
    set name [tapname $type $w]
    set w [nevis::nm $w]
    set inset [expr {($sd - $contact) / 2}]

    magic::load $name -silent
    magic::select top cell
    magic::erase *

    rect [dict get $layers diff] 0 0 $sd $w
    rect [dict get $layers contact] $inset 60 [expr {$inset + $contact}] [expr {$w - 60}]
    rect locali $inset -20 [expr {$inset + $contact}] [expr {$w + 20}]
    if {[dict get $layers well] ne ""} {
        rect [dict get $layers well] -$well -$well [expr {$sd + $well}] [expr {$w + $well}]
    }

    magic::property generator "leaf/make_leaves.tcl"
    magic::cellname filepath $name $nevis::leafdir
    magic::save
    return $name
}

# unit outline: bottom head, body and top head stacked from the origin

proc nevis::leaf::resheight {l} {
    variable head
    variable headextra
    return [expr {2 * $head + [nevis::nm $l] - $headextra}]
}

proc nevis::leaf::respitch {w} {
    variable resgap
    return [expr {[nevis::nm $w] + $resgap}]
}

proc nevis::leaf::drawres {w l} {
    variable head
    variable reswidths
    if {$w ni $reswidths} {
        error "res_xhigh_po has no $w um width; use one of [join $reswidths {, }]"
    }
    set name [resname $w $l]
    set width [nevis::nm $w]
    set height [resheight $l]
    if {$height <= 2 * $head} {
        error "res_xhigh_po unit of $l um has no body"
    }

    magic::load $name -silent
    magic::select top cell
    magic::erase *

    rect xpc 0 0 $width $head
    rect uhrpoly 0 $head $width [expr {$height - $head}]
    rect xpc 0 [expr {$height - $head}] $width $height

    magic::property generator "leaf/make_leaves.tcl"
    magic::cellname filepath $name $nevis::leafdir
    magic::save
    return $name
}

proc nevis::leaf::mimname {w l} {
    return "mim_w[nevis::spell $w]_l[nevis::spell $l]"
}

proc nevis::leaf::mimparse {name} {
    if {![regexp {^mim_w([0-9p]+)_l([0-9p]+)$} $name -> w l]} {
        error "'$name' is not a mim leaf name"
    }
    return [dict create w [string map {p .} $w] l [string map {p .} $l]]
}

# boxes of a mim leaf relative to its origin, the lower left corner of the
# bottom plate: plate (metal3), cap (mimcap), contact (mimcc) in the upper
# right corner and pad (metal4) over it

proc nevis::leaf::mimgeometry {w l} {
    variable mim
    dict with mim {}
    set w [nevis::nm $w]
    set l [nevis::nm $l]
    if {$w < $least || $l < $least} {
        error "mim leaf $w x $l nm is under [nevis::um $least] um on a side"
    }
    set x1 [expr {$enclosure + $w - $inset}]
    set y1 [expr {$bottom + $l - $inset}]
    set x0 [expr {$x1 - $contact}]
    set y0 [expr {$y1 - $contact}]
    return [dict create \
        plate [list 0 0 [expr {$w + 2 * $enclosure}] [expr {$l + $bottom + $enclosure}]] \
        cap [list $enclosure $bottom [expr {$enclosure + $w}] [expr {$bottom + $l}]] \
        contact [list $x0 $y0 $x1 $y1] \
        pad [list [expr {$x0 - 5}] [expr {$y0 - 5}] [expr {$x1 + 5}] [expr {$y1 + 5}]]]
}

proc nevis::leaf::drawmim {w l} {
    set name [mimname $w $l]
    set geometry [mimgeometry $w $l]

    magic::load $name -silent
    magic::select top cell
    magic::erase *

    # plates, then the contact inside its metal4 pad
    rect metal3 {*}[dict get $geometry plate]
    rect mimcap {*}[dict get $geometry cap]
    rect metal4 {*}[dict get $geometry pad]
    rect mimcc {*}[dict get $geometry contact]

    magic::property generator "leaf/make_leaves.tcl"
    magic::cellname filepath $name $nevis::leafdir
    magic::save
    return $name
}

# nfet capacitor finger in nm: the gate reaches a poly contact strip below
# the diffusion and a p tap strip runs above it, so a finger abuts its
# neighbours at sd + l and the next row at w + rowextra
namespace eval nevis::leaf {
    variable capbelow 475
    variable captap 400
    variable capabove 830
    variable rowextra 1480
}

proc nevis::leaf::moscapname {w l} {
    return "moscap_w[nevis::spell $w]_l[nevis::spell $l]"
}

proc nevis::leaf::moscapparse {name} {
    if {![regexp {^moscap_w([0-9p]+)_l([0-9p]+)$} $name -> w l]} {
        error "'$name' is not a capacitor finger leaf name"
    }
    return [dict create model sky130_fd_pr__nfet_01v8 w [string map {p .} $w] l [string map {p .} $l]]
}

proc nevis::leaf::drawmoscap {w l} {
    variable sd
    variable contact
    variable endcap
    variable capbelow
    variable captap
    variable capabove
    set name [moscapname $w $l]
    set w [nevis::nm $w]
    set l [nevis::nm $l]
    set right [expr {2 * $sd + $l}]
    set inset [expr {($sd - $contact) / 2}]

    magic::load $name -silent
    magic::select top cell
    magic::erase *

    # diffusion and gate, the gate carried down to its contact strip
    rect ndiff 0 0 $right $w
    rect nfet $sd 0 [expr {$sd + $l}] $w
    rect poly $sd -$capbelow [expr {$sd + $l}] [expr {$w + $endcap}]
    rect polycont [expr {$sd + 80}] -395 [expr {$sd + $l - 80}] -225
    rect locali 0 -$capbelow $right -190
    foreach x [list $inset [expr {$sd + $l + $inset}]] {
        rect mcon $x -415 [expr {$x + $contact}] -245
    }
    rect metal1 0 -$capbelow $right -185

    # source and drain columns up to the tap strip
    foreach x [list $inset [expr {$sd + $l + $inset}]] {
        rect ndiffc $x 60 [expr {$x + $contact}] [expr {$w - 60}]
        rect locali $x -20 [expr {$x + $contact}] [expr {$w + $capabove}]
    }

    # tap strip with its metal1 bar; the contacts stop short of the next
    # finger's, whose cuts Magic places apart
    set tap [expr {$w + $captap}]
    set top [expr {$w + $capabove}]
    set last [expr {$sd + $l - $inset}]
    rect psd 0 $tap $right $top
    rect psc $inset [expr {$tap + 130}] $last [expr {$top - 130}]
    rect locali 0 $tap $right $top
    rect mcon $inset [expr {$tap + 130}] $last [expr {$top - 130}]
    rect metal1 0 [expr {$tap + 70}] $right [expr {$top - 70}]

    magic::property generator "leaf/make_leaves.tcl"
    magic::cellname filepath $name $nevis::leafdir
    magic::save
    return $name
}
