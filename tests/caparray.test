package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis
set out [file join $root build test caparray]
file delete -force $out
nevis::configure -out $out

proc capwritten {cell} {
    lmap path [nevis::outputs $cell] { file exists $path }
}

# files left by the bad-option tests, whose cells are all named bad_*

proc badfiles {} {
    glob -nocomplain -directory $::out -tails */bad_*
}

proc caperror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

# unit places of every net, from the plan's devices and the instances
# drawn for them in the same order

proc capunits {plan} {
    set units [dict create]
    set instances [dict get $plan instances]
    foreach device [dict get $plan devices] instance [lrange $instances 0 [llength [dict get $plan devices]]-1] {
        set net [regsub {_top$} [lindex [dict get $device terminals] 0] ""]
        dict lappend units $net [list [dict get $instance x] [dict get $instance y]]
    }
    return $units
}

proc capmean {points} {
    set x 0.0
    set y 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
        set y [expr {$y + [lindex $point 1]}]
    }
    list [expr {$x / [llength $points]}] [expr {$y / [llength $points]}]
}

proc capplan {caps args} {
    nevis::caparray::plan tile [dict merge [dict create caps $caps w 10 l 10 dummy dummy ring 0] $args]
}

set large [capplan {c1 8 c2 8 c3 16 c4 32}]

# pattern

test capgrid-1 {active grids: square, the fewest spares, odd sides for an odd count} {
    list [nevis::caparray::grid 64 0] [nevis::caparray::grid 8 0] [nevis::caparray::grid 5 1] [nevis::caparray::grid 4 0]
} {{8 8} {3 3} {3 3} {2 2}}

test capcentroid-1 {every capacitor's centroid lies within one pitch of the array centre} -body {
    set units [capunits $large]
    set active [concat {*}[dict values [dict remove $units dummy]]]
    lassign [capmean $active] cx cy
    set pitch [tcl::mathfunc::min {*}[dict get $large pitch]]
    set far {}
    foreach net {c1 c2 c3 c4} {
        lassign [capmean [dict get $units $net]] x y
        if {hypot($x - $cx, $y - $cy) >= $pitch} {
            lappend far $net
        }
    }
    list [lsort [dict keys $units]] $far
} -result {{c1 c2 c3 c4 dummy} {}}

test capcentroid-2 {an odd count takes the centre place, spares go in pairs} -body {
    set plan [capplan {a 3 c 2}]
    set units [capunits $plan]
    set active [concat [dict get $units a] [dict get $units c]]
    lassign [capmean $active] cx cy
    set distances {}
    foreach net {a c} {
        lassign [capmean [dict get $units $net]] x y
        lappend distances [expr {round(hypot($x - $cx, $y - $cy))}]
    }
    list [lrange [dict get $plan grid] 0 1] $distances [dict get $plan dummies]
} -result {{3 3} {0 0} 20}

test cappattern-1 {image through the centre, no capacitor beside itself, the same mix in every row and column} -body {
    lassign [dict get $large grid] rows cols classes
    set broken 0
    set touching 0
    for {set place 0} {$place < $rows * $cols} {incr place} {
        set class [lindex $classes $place]
        if {[lindex $classes end-$place] != $class} {
            incr broken
        }
        if {$place % $cols < $cols - 1 && [lindex $classes $place+1] == $class} {
            incr touching
        }
        if {$place + $cols < $rows * $cols && [lindex $classes $place+$cols] == $class} {
            incr touching
        }
    }
    set mixes {}
    for {set line 0} {$line < $rows} {incr line} {
        set row [lrange $classes [expr {$line * $cols}] [expr {$line * $cols + $cols - 1}]]
        set column [lmap index [lsearch -all $classes *] { expr {$index % $cols == $line ? [lindex $classes $index] : [continue]} }]
        foreach group [list $row $column] {
            set mix [lmap class {0 1 2 3} { llength [lsearch -all $group $class] }]
            if {$mix ni $mixes} {
                lappend mixes $mix
            }
        }
    }
    list $broken $touching $mixes
} -result {0 0 {{1 1 2 4}}}

test capdummy-1 {a ring of dummy units around the active units} -body {
    set small [capplan {c1 2 c2 2} w 5 l 5]
    list [dict get $large dummies] [llength [dict get [capunits $large] dummy]] \
        [dict get $small dummies] [llength [dict get [capunits $small] dummy]]
} -result {36 36 12 12}

# written subcircuit

test capspice-1 {device lines of the subcircuit follow the plan} -body {
    set result [nevis::caparray tile -caps {c1 2 c2 2} -w 5 -l 5 -ring 1]
    set plan [dict get $result plan]
    set channel [open [file join $out spice [dict get $result cell].spice]]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^XC\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=5 l=5$} $line -> top bottom]} {
            lappend lines [list $top $bottom]
        }
    }
    set planned [lmap device [dict get $plan devices] { dict get $device terminals }]
    list [dict get $result cell] [expr {$lines eq $planned}] [llength $lines] \
        [regexp -line {^\.subckt tile_w5_l5_2_2 c1_top c1_bottom c2_top c2_bottom dummy b$} $text] \
        [capwritten tile_w5_l5_2_2]
} -result {tile_w5_l5_2_2 1 16 1 {1 1 1}}

test capprint-1 {centroids and the dummy count are printed} -body {
    nevis::caparray printed -caps {c1 2 c2 2} -w 5 -l 5
    return
} -match glob -output "*printed_w5_l5_2_2: c1 centroid 0.000 0.000 um\nprinted_w5_l5_2_2: c2 centroid 0.000 0.000 um\nprinted_w5_l5_2_2: 12 dummies\n"

test capports-1 {ports: each capacitor's top and bottom in order, the dummy net, then b} -body {
    set plan [capplan {x 2 y 2} w 5 l 5 dummy quiet ring 1]
    list [dict get $plan ports] [lsort [dict keys [dict get $plan pins]]] [dict get $plan cell]
} -result {{x_top x_bottom y_top y_bottom quiet b} {b quiet x_bottom x_top y_bottom y_top} tile_w5_l5_2_2}

# bad options name the option and leave nothing behind

test capbad-1 {two odd counts fit no common centroid} -body {
    list [caperror { nevis::caparray bad -caps {a 3 c 3} -w 10 -l 10 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-caps' gives a, c odd counts; a common centroid takes at most one"] {}]

test capbad-2 {a unit size with no leaf} -body {
    list [caperror { nevis::caparray bad -caps {a 2 c 2} -w 7 -l 7 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-w' asks for leaf 'mim_w7_l7', which is not in leaf/"] {}]

test capbad-3 {a capacitor named twice} -body {
    list [caperror { nevis::caparray bad -caps {a 2 a 2} -w 10 -l 10 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-caps' names capacitor 'a' twice"] {}]

test capbad-4 {a count that is no positive integer} -body {
    list [caperror { nevis::caparray bad -caps {a 2 c 0} -w 10 -l 10 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-caps' gives 'c' 0 units; a count must be a positive integer"] {}]

test capbad-5 {a name without its count} -body {
    list [caperror { nevis::caparray bad -caps {a 2 c} -w 10 -l 10 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-caps' must be pairs of a name and a count, not 'a 2 c'"] {}]

test capbad-6 {the substrate's name is taken} -body {
    list [caperror { nevis::caparray bad -caps {b 2 c 2} -w 10 -l 10 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-caps' names a capacitor 'b'; use a plain name other than 'b'"] {}]

test capbad-7 {a dummy net that is a capacitor's port} -body {
    list [caperror { nevis::caparray bad -caps {a 2 c 2} -w 10 -l 10 -dummy a_top }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-dummy' must be a plain net name other than 'b', not 'a_top'"] {}]

test capbad-8 {no capacitors given} -body {
    list [caperror { nevis::caparray bad -w 10 -l 10 }] [badfiles]
} -result [list [list 1 "nevis::caparray: missing option '-caps'"] {}]

test capbad-9 {a ring that is neither 0 nor 1} -body {
    list [caperror { nevis::caparray bad -caps {a 2 c 2} -w 10 -l 10 -ring 2 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-ring' must be one of 0, 1, not '2'"] {}]

test capbad-10 {more rows than the small plate has room for bottom tracks} -body {
    list [caperror { nevis::caparray bad -caps {a 100 c 100} -w 5 -l 5 }] [badfiles]
} -result [list [list 1 "nevis::caparray: option '-w' of 5 um leaves no room under a plate for the bottom tracks of 14 rows"] {}]

cleanupTests
