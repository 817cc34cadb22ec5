package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis
set out [file join $root build test resarray]
file delete -force $out
nevis::configure -out $out

proc resfiles {cell} {
    lmap path [nevis::outputs $cell] { file exists $path }
}

proc refused {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

proc resplan {strings rows {l 8.5}} {
    nevis::resarray::plan t [dict create strings $strings w 0.35 l $l rows $rows dummy dummy ring 0]
}

# centroid of each string's unit bodies from the array centre in nm, from
# the placed instances and the leaf outline
proc unitcentroids {plan} {
    set info [nevis::leaf::resparse [dict get [lindex [dict get $plan instances] 0] cell]]
    set halfwidth [expr {[nevis::nm [dict get $info w]] / 2.0}]
    set halfheight [expr {[nevis::leaf::resheight [dict get $info l]] / 2.0}]
    set xs {}
    set ys {}
    set places [dict create]
    foreach instance [dict get $plan instances] {
        set x [expr {[dict get $instance x] + $halfwidth}]
        set y [expr {[dict get $instance y] + $halfheight}]
        lappend xs $x
        lappend ys $y
        if {[regexp {^unit_(.+)_[0-9]+$} [dict get $instance name] -> string]} {
            dict lappend places $string [list $x $y]
        }
    }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set result [dict create]
    dict for {string points} $places {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set result $string [list [expr {$sx / [llength $points] - $cx}] [expr {$sy / [llength $points] - $cy}] [llength $points]]
    }
    return $result
}

proc readspice {cell} {
    set channel [open [file join $::out spice $cell.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# leaf names and sizes

test resleaf-1 {resistor leaf names carry the model length} {
    list [nevis::leaf::resname 0.35 8.5] [nevis::leaf::resname 0.35 34] [dict get [nevis::leaf::resparse res_w1p41_l34] model]
} {res_w0p35_l8p5 res_w0p35_l34 sky130_fd_pr__res_xhigh_po_1p41}

test resleaf-2 {unit height is two heads and the drawn body, l less 0.16 um} {
    list [nevis::leaf::resheight 8.5] [nevis::leaf::respitch 0.35] [nevis::leaf::respitch 1.41]
} {12660 560 1620}

test resleaf-3 {a transistor name is no resistor leaf} -body {
    nevis::leaf::resparse nmos_w1_l0p15
} -returnCodes error -result {'nmos_w1_l0p15' is not a resistor leaf name}

# pattern

test respattern-1 {every place has its image through the array centre in the same string} -body {
    set bad {}
    foreach {counts rows} {{4 8 12} 1 {4 8 12} 2 {28 28 28 28 28 28 28} 4 {3 4 2} 3 {5 4} 1 {6 2} 2 {2 2 2 2 2 2 2 2 2 2} 5} {
        set grid [nevis::resarray::pattern $counts $rows]
        set columns [llength [lindex $grid 0]]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $grid $row $column] != [lindex $grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]} {
                    lappend bad [list $counts $rows $row $column]
                }
            }
        }
    }
    set bad
} -result {}

test respattern-2 {each string gets its count of places} -body {
    set grid [nevis::resarray::pattern {3 4 2} 3]
    set found [dict create]
    foreach row $grid {
        foreach index $row {
            dict incr found $index
        }
    }
    list $grid [lsort -stride 2 -integer -index 0 $found]
} -result {{{0 1 2} {1 0 1} {2 1 0}} {0 3 1 4 2 2}}

test respattern-3 {lower-half rows share each string out in proportion} -body {
    nevis::resarray::pattern {4 8 12} 4
} -result {{0 1 1 2 2 2} {0 1 1 2 2 2} {2 2 2 1 1 0} {2 2 2 1 1 0}}

# centroids and dummies

test rescentroid-1 {every string's centroid lies within one unit pitch of the array centre} -body {
    set far {}
    foreach {strings rows l} {
        {r4 4 r8 8 r12 12} 1 8.5
        {d1 28 d2 28 d3 28 d4 28 d5 28 d6 28 d7 28} 4 34
        {a 3 b 4 c 2} 3 8.5
        {a 5 b 4} 1 8.5
        {a 6 b 2 c 4} 2 8.5
    } {
        dict for {string centroid} [unitcentroids [resplan $strings $rows $l]] {
            lassign $centroid dx dy count
            if {abs($dx) >= 560 || abs($dy) >= 560 || $count != [dict get $strings $string]} {
                lappend far [list $strings $string $dx $dy $count]
            }
        }
    }
    set far
} -result {}

test rescentroid-2 {the tiler's own centroids agree with the placed units} -body {
    set plan [resplan {a 3 b 4 c 2} 3]
    set own [nevis::resarray::centroids $plan]
    set units [unitcentroids $plan]
    lmap string {a b c} {
        expr {abs([lindex [dict get $own $string] 0] - [lindex [dict get $units $string] 0]) < 1
            && abs([lindex [dict get $own $string] 1] - [lindex [dict get $units $string] 1]) < 1}
    }
} -result {1 1 1}

test resdummy-1 {a dummy at each row end and each column end} -body {
    lmap {strings rows} {{r4 4 r8 8 r12 12} 1 {a 3 b 4 c 2} 3 {a 6 b 2 c 4} 2} {
        set plan [resplan $strings $rows]
        set dummies 0
        foreach instance [dict get $plan instances] {
            if {[string match dummy_* [dict get $instance name]]} {
                incr dummies
            }
        }
        list $dummies [dict get $plan dummies]
    }
} -result {{54 54} {16 16} {20 20}}

test resdummy-2 {dummy units have both heads on the dummy net} -body {
    set plan [nevis::resarray::plan t {strings {a 2 b 4} w 0.35 l 8.5 rows 1 dummy quiet ring 0}]
    set nets {}
    foreach device [dict get $plan devices] {
        if {[lindex [dict get $device terminals] 0] eq "quiet"} {
            lappend nets [dict get $device terminals]
        }
    }
    list [llength $nets] [lsort -unique $nets]
} -result {18 {{quiet quiet b}}}

# tiler output

test restiler-1 {the tiler prints each string's centroid and the dummy count} -body {
    nevis::resarray printed -strings {a 2 b 4} -w 0.35 -l 8.5
    return
} -match regexp -output {printed_w0p35_l8p5_2_4: a centroid 0\.000 0\.000 um
printed_w0p35_l8p5_2_4: b centroid 0\.000 0\.000 um
printed_w0p35_l8p5_2_4: 18 dummies
$} -result {}

test restiler-2 {subcircuit lines follow the plan's devices} -body {
    set result [nevis::resarray lines -strings {r4 4 r8 8 r12 12} -w 0.35 -l 8.5 -ring 1]
    set text [readspice [dict get $result cell]]
    set plan [dict get $result plan]
    set devices [dict get $plan devices]
    set lines [regexp -all -inline -line {^XR\d+ .*$} $text]
    set mismatched 0
    foreach line $lines device $devices {
        set words [split $line]
        if {[lrange $words 1 3] ne [dict get $device terminals]
                || [lindex $words 4] ne "sky130_fd_pr__res_xhigh_po_0p35"
                || [lindex $words 5] ne "l=8.5" || [llength $words] != 6} {
            incr mismatched
        }
    }
    list [dict get $result cell] [llength $lines] [llength $devices] $mismatched \
        [regexp -line {^\.subckt lines_w0p35_l8p5_4_8_12 r4_a r4_b r8_a r8_b r12_a r12_b dummy b$} $text] \
        [resfiles lines_w0p35_l8p5_4_8_12]
} -result {lines_w0p35_l8p5_4_8_12 78 78 0 1 {1 1 1}}

test restiler-3 {each string is one series path of its count from a to b, on the body} -body {
    set plan [resplan {a 3 b 4 c 2} 3]
    set found {}
    foreach string {a b c} {
        set node ${string}_a
        set steps 0
        set bodies {}
        set used {}
        while {$node ne "${string}_b" && $steps < 100} {
            set next {}
            set index 0
            foreach device [dict get $plan devices] {
                lassign [dict get $device terminals] one two body
                if {$index ni $used && ($one eq $node || $two eq $node)} {
                    set next [expr {$one eq $node ? $two : $one}]
                    lappend used $index
                    lappend bodies $body
                    break
                }
                incr index
            }
            if {$next eq ""} {
                break
            }
            set node $next
            incr steps
        }
        lappend found $string $steps [lsort -unique $bodies]
    }
    set found
} -result {a 3 b b 4 b c 2 b}

test restiler-4 {rows and counts are in the cell name} -body {
    dict get [resplan {a 6 b 2 c 4} 2] cell
} -result {t_w0p35_l8p5_6_2_4_r2}

test restiler-5 {ports in the order of the strings, then the dummy net and the body} -body {
    set result [nevis::resarray ported -strings {x 2 y 4} -w 0.35 -l 8.5 -dummy quiet -ring 1]
    set plan [dict get $result plan]
    list [dict get $plan ports] [lsort [dict keys [dict get $result pins]]] \
        [lsort -unique [lmap label [dict get $plan labels] { lindex $label 0 }]]
} -result {{x_a x_b y_a y_b quiet b} {b quiet x_a x_b y_a y_b} {b quiet x_a x_b y_a y_b}}

test restiler-6 {without a ring the body has a tie of its own with the pin} -body {
    set result [nevis::resarray tied -strings {x 2 y 2} -w 0.35 -l 8.5 -ring 0]
    set plan [dict get $result plan]
    list [lmap sub [dict get $plan subplans] { dict get $sub cell }] [dict exists $plan pins b] \
        [expr {[lindex [dict get $plan pins b] 0] < 0}]
} -result {tied_w0p35_l8p5_2_2_tie 1 1}

# bad options leave nothing behind

test resbad-1 {an odd count in an even array} -body {
    list [refused { nevis::resarray bad -strings {a 3 b 5} -w 0.35 -l 8.5 }] [resfiles bad_w0p35_l8p5_3_5]
} -result [list [list 1 "nevis::resarray: option '-strings' gives 'a' an odd count in an even array; point symmetry allows one odd count, and only in an array of odd rows and odd columns"] {0 0 0}]

test resbad-2 {two odd counts in an odd array} -body {
    list [refused { nevis::resarray bad -strings {a 3 b 3 c 3} -w 0.35 -l 8.5 -rows 3 }] [resfiles bad_w0p35_l8p5_3_3_3_r3]
} -result [list [list 1 "nevis::resarray: option '-strings' gives 'a' and 'b' and 'c' odd counts; point symmetry allows only one"] {0 0 0}]

test resbad-3 {counts that do not fill the rows} -body {
    list [refused { nevis::resarray bad -strings {a 4 b 8} -w 0.35 -l 8.5 -rows 5 }] [resfiles bad_w0p35_l8p5_4_8_r5]
} -result [list [list 1 "nevis::resarray: option '-rows' must divide the 12 units of -strings, not 5"] {0 0 0}]

test resbad-4 {a width with no model} -body {
    list [refused { nevis::resarray bad -strings {a 4} -w 0.5 -l 8.5 }] [resfiles bad_w0p5_l8p5_4]
} -result [list [list 1 "nevis::resarray: option '-w' must be one of 0.35, 0.69, 1.41, not '0.5'"] {0 0 0}]

test resbad-5 {a length with no leaf} -body {
    list [refused { nevis::resarray bad -strings {a 4} -w 0.35 -l 9 }] [resfiles bad_w0p35_l9_4]
} -result [list [list 1 "nevis::resarray: option '-l' asks for leaf 'res_w0p35_l9', which is not in leaf/"] {0 0 0}]

test resbad-6 {a string named twice} -body {
    list [refused { nevis::resarray bad -strings {a 4 a 8} -w 0.35 -l 8.5 }] [resfiles bad_w0p35_l8p5_4_8]
} -result [list [list 1 "nevis::resarray: option '-strings' names 'a' twice"] {0 0 0}]

test resbad-7 {a string name that would run into another net's name} -body {
    refused { nevis::resarray bad -strings {a_1 4} -w 0.35 -l 8.5 }
} -result [list 1 "nevis::resarray: option '-strings' names a string 'a_1'; a name is a letter followed by letters or digits"]

test resbad-8 {a count that is no positive integer} -body {
    list [refused { nevis::resarray bad -strings {a 0} -w 0.35 -l 8.5 }] [refused { nevis::resarray bad -strings {a 2.5} -w 0.35 -l 8.5 }]
} -result [list [list 1 "nevis::resarray: option '-strings' gives 'a' 0 units; a count must be a positive integer"] \
    [list 1 "nevis::resarray: option '-strings' gives 'a' 2.5 units; a count must be a positive integer"]]

test resbad-9 {a name without a count} -body {
    refused { nevis::resarray bad -strings {a 4 b} -w 0.35 -l 8.5 }
} -result [list 1 "nevis::resarray: option '-strings' must be pairs of a name and a unit count, not 'a 4 b'"]

test resbad-10 {a dummy net that is another port} -body {
    list [refused { nevis::resarray bad -strings {a 4} -w 0.35 -l 8.5 -dummy a_b }] \
        [refused { nevis::resarray bad -strings {a 4} -w 0.35 -l 8.5 -dummy b }] [resfiles bad_w0p35_l8p5_4]
} -result [list [list 1 "nevis::resarray: option '-dummy' names 'a_b', which is another port"] \
    [list 1 "nevis::resarray: option '-dummy' names 'b', which is another port"] {0 0 0}]

test resbad-11 {strings missing} -body {
    refused { nevis::resarray bad -w 0.35 -l 8.5 }
} -result [list 1 "nevis::resarray: missing option '-strings'"]

test resbad-12 {an unknown option} -body {
    refused { nevis::resarray bad -strings {a 4} -w 0.35 -l 8.5 -pitch 0.83 }
} -result [list 1 "nevis::resarray: unknown option '-pitch'"]

test resbad-13 {ring and rows take their own values only} -body {
    list [refused { nevis::resarray bad -strings {a 4} -w 0.35 -l 8.5 -ring 2 }] \
        [refused { nevis::resarray bad -strings {a 4} -w 0.35 -l 8.5 -rows 0 }]
} -result [list [list 1 "nevis::resarray: option '-ring' must be one of 0, 1, not '2'"] \
    [list 1 "nevis::resarray: option '-rows' must be a positive integer, not '0'"]]

test resbad-14 {a pattern that needs more wires over a band than fit} -body {
    list [refused { nevis::resarray bad -strings {a 28 b 28 c 28 d 28 e 28 f 28 g 28} -w 0.35 -l 34 -rows 7 }] \
        [resfiles bad_w0p35_l34_28_28_28_28_28_28_28_r7]
} -result [list [list 1 "nevis::resarray: option '-strings' needs more than 4 met1 wires over the bottom heads of row 4; give fewer strings or more -rows"] {0 0 0}]

test parse-1 {array options come back from the cell name} {
    nevis::resarray::parse tile_dac_w0p35_l34_28_28_28_28_28_28_28_r4
} {prefix tile_dac w 0.35 l 34 counts {28 28 28 28 28 28 28} rows 4}

test parse-2 {one string in one row} {
    nevis::resarray::parse bias_w0p35_l8p5_5
} {prefix bias w 0.35 l 8.5 counts 5 rows 1}

test parse-3 {the name that the tiler gives parses back} {
    nevis::resarray::parse [nevis::resarray::name t_r 1.41 12.5 {4 8 12} 2]
} {prefix t_r w 1.41 l 12.5 counts {4 8 12} rows 2}

test parsebad-1 {a mirror name is no array name} {
    refused { nevis::resarray::parse bias_nmos_w2_l1_m2_4_f2 }
} {1 {'bias_nmos_w2_l1_m2_4_f2' is not a resistor array cell name}}

test parsebad-2 {an array name without counts} {
    refused { nevis::resarray::parse tile_res_w0p35_l8p5 }
} {1 {'tile_res_w0p35_l8p5' is not a resistor array cell name}}

cleanupTests
