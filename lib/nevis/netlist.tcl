# reads the instances of one subcircuit of a hand-written SPICE file, so a
# block's layout script takes its device sizes from its schematic

proc nevis::netlist {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $first eq ".include"} {
            continue
        }
        if {[string index $first 0] ne "x"} {
            error "$path: $cell holds '[lindex $words 0]', which is no subcircuit instance"
        }
        set nets {}
        set params [dict create m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set target [lindex $nets end]
        if {[dict exists $found [lindex $words 0]]} {
            error "$path: $cell holds '[lindex $words 0]' twice"
        }
        dict set found [lindex $words 0] [dict create nets [lrange $nets 0 end-1] target $target params $params]
    }
    if {[dict size $found] == 0} {
        error "$path: no instances of subcircuit '$cell'"
    }
    return $found
}

# a kit transistor of the schematic as one row segment of m fingers that
# share diffusion, drain and source alternating

proc nevis::segment {instance} {
    lassign [dict get $instance nets] d g s b
    set model [dict get $instance target]
    set type {}
    dict for {name layers} $nevis::leaf::devices {
        if {[dict get $layers model] eq $model} {
            set type $name
        }
    }
    if {$type eq ""} {
        error "no finger leaf for model '$model'"
    }
    set params [dict get $instance params]
    set leaf [nevis::leaf::mosname $type [dict get $params w] [dict get $params l]]
    set nets {}
    for {set k 0} {$k < [dict get $params m]} {incr k} {
        lappend nets [expr {$k % 2 ? $s : $d}] $g
    }
    lappend nets [expr {[dict get $params m] % 2 ? $s : $d}]
    return [dict create leaf $leaf nets $nets]
}
