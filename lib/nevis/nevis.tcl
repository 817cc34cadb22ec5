namespace eval nevis {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable out [file join $root build]
    variable leafdir [file join $root leaf]
    namespace export diffpair mirror guardring gate resarray caparray moscap spice draw
}

# lengths are integer nanometres on the 5 nm grid

proc nevis::nm {um} {
    if {![string is double -strict $um]} {
        error "not a length: '$um'"
    }
    set value [expr {round($um * 1000.0)}]
    if {$value % 5 != 0} {
        error "length $um um is off the 5 nm grid"
    }
    return $value
}

proc nevis::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# size spelling in cell names: 0.5 -> 0p5, 2.0 -> 2

proc nevis::spell {um} {
    set text [string trimright [string trimright [format %.3f $um] 0] .]
    return [string map {. p} $text]
}

proc nevis::configure {args} {
    variable out
    variable leafdir
    foreach {option value} $args {
        switch -- $option {
            -out { set out [file normalize $value] }
            -leaf { set leafdir [file normalize $value] }
            default { error "nevis::configure: unknown option '$option'" }
        }
    }
}

# option parsing shared by the tilers: every option must be known and,
# unless it has a default, given

proc nevis::options {command spec arguments} {
    set result [dict create]
    foreach {name default} $spec {
        if {$default ne "-required-"} {
            dict set result $name $default
        }
    }
    if {[llength $arguments] % 2 != 0} {
        error "$command: option '[lindex $arguments end]' has no value"
    }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $spec $name]} {
            error "$command: unknown option '$option'"
        }
        dict set result $name $value
    }
    foreach {name default} $spec {
        if {![dict exists $result $name]} {
            error "$command: missing option '-$name'"
        }
    }
    return $result
}

proc nevis::choose {command option value allowed} {
    if {$value ni $allowed} {
        error "$command: option '-$option' must be one of [join $allowed {, }], not '$value'"
    }
}

proc nevis::positive {command option value {integer 0}} {
    set ok [expr {$integer ? [string is integer -strict $value] : [string is double -strict $value]}]
    if {!$ok || $value <= 0} {
        error "$command: option '-$option' must be a positive [expr {$integer ? {integer} : {number}}], not '$value'"
    }
}

# what a tiler prints of its pattern: each element's centroid, {x y} in nm
# from the array centre, and the count of dummies

proc nevis::report {cell centroids dummies} {
    dict for {element offset} $centroids {
        lassign $offset x y

        # adding zero prints -0.0 as 0.000
        puts [format "%s: %s centroid %.3f %.3f um" $cell $element [expr {$x / 1000.0 + 0.0}] [expr {$y / 1000.0 + 0.0}]]
    }
    puts "$cell: $dummies dummies"
}

# files written for a cell, so a failed call can take them back

proc nevis::outputs {cell} {
    variable out
    return [list \
        [file join $out mag $cell.mag] \
        [file join $out gds $cell.gds] \
        [file join $out spice $cell.spice]]
}

proc nevis::discard {cell} {
    foreach path [outputs $cell] {
        file delete -force $path
    }
}
