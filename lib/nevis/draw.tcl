# drawing backend: paints a plan into Magic and writes .mag and GDS

proc nevis::box {x0 y0 x1 y1} {
    magic::box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
}

variable nevis::layers {ndiff pdiff psd nsd ndiffc pdiffc psc nsc nfet pfet pfetlvt poly polycont
    uhrpoly xpc locali mcon metal1 via1 metal2 via2 metal3 mimcap mimcc via3 metal4 nwell}

proc nevis::draw {plan} {
    variable out
    variable leafdir
    variable layers
    foreach sub [dict get $plan subplans] {
        draw $sub
    }
    file mkdir [file join $out mag] [file join $out gds]
    magic::addpath $leafdir
    magic::addpath [file join $out mag]

    set cell [dict get $plan cell]
    foreach instance [dict get $plan instances] {
        set name [dict get $instance cell]
        if {[magic::cellname list exists $name] eq 0
                && ![file exists [file join $leafdir $name.mag]]
                && ![file exists [file join $out mag $name.mag]]} {
            error "$cell: no layout for cell '$name'"
        }
    }
    foreach rect [dict get $plan rects] {
        if {[lindex $rect 0] ni $layers} {
            error "$cell: unknown layer '[lindex $rect 0]'"
        }
    }
    if {[magic::cellname list exists $cell] ne 0} {
        magic::cellname delete $cell
    }
    magic::load $cell -silent

    # leaves, tiles and rings
    foreach instance [dict get $plan instances] {
        set x [um [dict get $instance x]]um
        set y [um [dict get $instance y]]um
        magic::box values $x $y $x $y
        if {[dict exists $instance flip] && [dict get $instance flip]} {
            magic::getcell [dict get $instance cell] h child 0 0 parent $x $y
        } elseif {[dict exists $instance orient]} {
            magic::getcell [dict get $instance cell] [dict get $instance orient] child 0 0 parent $x $y
        } else {
            magic::getcell [dict get $instance cell] child 0 0 parent $x $y
        }
        if {[dict exists $instance name]} {
            magic::identify [dict get $instance name]
        }
    }

    # wires, wells and contacts
    foreach rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        magic::paint $layer
    }

    # port labels on metal
    foreach item [dict get $plan labels] {
        lassign $item net layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        magic::label $net FreeSans 0.1um 0 0 0 c $layer
        set position [lsearch -exact [dict get $plan ports] $net]
        if {$position >= 0} {
            magic::port make [expr {$position + 1}]
        }
    }

    magic::select clear
    magic::cellname filepath $cell [file join $out mag]
    magic::save

    # Magic 8.3.629 loses the URPM implant of a resistor leaf that it writes a
    # second time in one session, so every leaf is read again before a write.
    foreach name [magic::cellname list allcells] {
        if {[file exists [file join $leafdir $name.mag]]} {
            magic::flush $name
        }
    }
    magic::gds write [file join $out gds $cell.gds]
}

# every tiler ends here: a plan becomes layout and subcircuit together, or
# neither when anything fails

proc nevis::emit {plan} {
    set cell [dict get $plan cell]
    if {[catch {
        discard $cell
        spice $plan
        if {[info commands ::magic::getcell] ne ""} {
            draw $plan
        }
    } problem]} {
        discard $cell
        error $problem
    }
}

# a top cell that holds one tiled cell and repeats its port labels, so a
# test structure has its ports labelled in the top cell

proc nevis::wrap {cell plan} {
    set labels {}
    foreach port [dict get $plan ports] {
        set found [lsearch -exact -index 0 -inline [dict get $plan labels] $port]
        if {$found eq ""} {
            error "$cell: [dict get $plan cell] has no label for port '$port'"
        }
        lappend labels $found
    }
    return [dict create cell $cell ports [dict get $plan ports] \
        instances [list [dict create cell [dict get $plan cell] x 0 y 0 name tile]] \
        rects {} labels $labels devices {} macros {} pins [dict get $plan pins] subplans {} \
        bbox [dict get $plan bbox]]
}
