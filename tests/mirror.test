package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis
set out [file join $root build test]
nevis::configure -out $out

proc written {cell} {
    lmap path [nevis::outputs $cell] { file exists $path }
}

proc tilererror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

proc mirrorplan {args} {
    set options [dict merge {type nmos w 1 l 0.15 ratios {1 2 4} fingers 2 pattern centroid rows 1 diode 1 dummies 1 ring 0} $args]
    nevis::mirror::plan m $options
}

# patterns

test spread-1 {units spread by their ideal positions, ties to the lower index} {
    nevis::mirror::spread {1 2 4}
} {2 1 2 0 2 1 2}

test spread-2 {equal counts alternate} {
    nevis::mirror::spread {2 2}
} {0 1 0 1}

test rowpattern-1 {a centroid row is a palindrome with the odd count in the middle} {
    nevis::mirror::rowpattern centroid {1 2 4} 1
} {{2 1 2 0 2 1 2}}

test rowpattern-2 {every second interdigitated row runs the other way} {
    nevis::mirror::rowpattern interdigitated {1 3} 1
} {{1 0 1 1}}

test rowpattern-3 {two interdigitated rows} {
    nevis::mirror::rowpattern interdigitated {2 6} 2
} {{1 0 1 1} {1 1 0 1}}

test sequence-1 {a unit's fingers pair around its drain, units share the source} {
    nevis::mirror::sequence {1 0} {ref out1} 2 ref
} {s ref out1 ref s ref ref ref s}

# plans

test mirror-1 {every device's centroid on the array centre, two dummies in a row} -body {
    lassign [nevis::rows::centroids [mirrorplan] nevis::mirror::element] result dummies
    list $result $dummies
} -result {{out1 {0.0 0.0 4} out2 {0.0 0.0 8} ref {0.0 0.0 2}} 2}

test mirror-2 {an interdigitated pattern off centre is reported as it is} -body {
    lassign [nevis::rows::centroids [mirrorplan ratios {1 3} pattern interdigitated] nevis::mirror::element] result dummies
    set pitch [expr {430 + 150}]
    # units of two fingers at -1.5, -0.5, 0.5 and 1.5 unit pitches: ref at the second, out1 at the rest
    list [format %.3f [expr {[lindex [dict get $result ref] 0] / $pitch}]] \
        [format %.3f [expr {[lindex [dict get $result out1] 0] / $pitch}]] $dummies
} -result {-1.000 0.333 2}

test mirror-3 {two rows: every centroid within one finger pitch, four dummies} -body {
    lassign [nevis::rows::centroids [mirrorplan ratios {2 2 4 4} rows 2 pattern interdigitated] nevis::mirror::element] result dummies
    set far 0
    dict for {drain item} $result {
        lassign $item x y
        if {abs($x) > 580 || abs($y) > 580} {
            incr far
        }
    }
    list $far $dummies
} -result {0 4}

test mirror-4 {dummies share the end source, gate and outer diffusion on b} -body {
    set devices [dict get [mirrorplan] devices]
    set first [lindex $devices 0]
    set last [lindex $devices end]
    list [dict get $first d] [dict get $first g] [dict get $first s] [dict get $last d] [dict get $last g] [dict get $last s]
} -result {b b s s b b}

test mirror-4a {three dummies at each row end, the inner one on the end source} -body {
    set devices [dict get [mirrorplan dummies 3] devices]
    set nets [lmap device $devices { list [dict get $device d] [dict get $device g] [dict get $device s] }]
    list [lrange $nets 0 3] [lrange $nets end-3 end] [nevis::mirror::name m nmos 1 0.15 {1 2 4} 2 1 centroid 1 3]
} -result {{{b b b} {b b b} {b b s} {s ref out2}} {{out2 ref s} {s b b} {b b b} {b b b}} m_nmos_w1_l0p15_m1_2_4_f2_d3}

test mirror-5 {a diode-connected mirror has no gate port, a free one has} -body {
    list [dict get [mirrorplan] ports] [dict get [mirrorplan diode 0] ports]
} -result {{ref out1 out2 s b} {g ref out1 out2 s b}}

test mirror-6 {subcircuit holds every finger with its drain} -body {
    nevis::mirror mtest -type nmos -w 1 -l 0.15 -ratios {1 2 4}
    set channel [open [file join $out spice mtest_nmos_w1_l0p15_m1_2_4_f2.spice]]
    set text [read $channel]
    close $channel
    set counts {}
    foreach net {ref out1 out2} {
        lappend counts [regexp -all -line "^XM\\d+ (${net} ref s|s ref ${net}) b sky130_fd_pr__nfet_01v8 w=1 l=0.15\$" $text]
    }
    list $counts [regexp -all -line {^XM\d+ } $text] \
        [regexp -line {^\.subckt mtest_nmos_w1_l0p15_m1_2_4_f2 ref out1 out2 s b$} $text] \
        [written mtest_nmos_w1_l0p15_m1_2_4_f2]
} -result {{2 4 8} 16 1 {1 1 1}}

test mirror-7 {a p mirror in a ring shares the ring's well} -body {
    set plan [mirrorplan type pmos w 1 ring 1]
    set ring [lindex [dict get $plan subplans] 0]
    llength [lsearch -all -index 0 [dict get $ring rects] nwell]
} -result 1

# bad options leave nothing behind

test mirrorbad-1 {ratios that do not tile the rows} -body {
    list [tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1 2 4} -rows 2 }] [written bad_nmos_w1_l0p15_m1_2_4_f2_r2]
} -result [list [list 1 "nevis::mirror: option '-ratios' {1 2 4} does not tile 2 rows: 1 units"] {0 0 0}]

test mirrorbad-2 {two odd counts cannot share one centroid row} -body {
    list [tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1 3 4} }] [written bad_nmos_w1_l0p15_m1_3_4_f2]
} -result [list [list 1 "nevis::mirror: option '-ratios' leaves 2 devices with an odd count of units in a row, and a centroid row can centre only one"] {0 0 0}]

test mirrorbad-3 {odd fingers per unit} -body {
    tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1 2} -fingers 3 }
} -result [list 1 "nevis::mirror: option '-fingers' must be even, as each unit's fingers pair around its drain, not 3"]

test mirrorbad-4 {a ratio that is no positive integer} -body {
    tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1 2.5} }
} -result [list 1 "nevis::mirror: option '-ratios' must hold positive integers, not '2.5'"]

test mirrorbad-5 {a reference alone} -body {
    tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1} }
} -result [list 1 "nevis::mirror: option '-ratios' needs the reference and at least one output, not '1'"]

test mirrorbad-6 {size with no leaf} -body {
    list [tilererror { nevis::mirror bad -w 1.7 -l 0.15 -ratios {1 2} }] [written bad_nmos_w1p7_l0p15_m1_2_f2]
} -result [list [list 1 "nevis::mirror: option '-w' asks for leaf 'nmos_w1p7_l0p15', which is not in leaf/"] {0 0 0}]

test mirrorbad-8 {no dummies} -body {
    tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1 2} -dummies 0 }
} -result [list 1 "nevis::mirror: option '-dummies' must be a positive integer, not '0'"]

test mirrorbad-7 {unknown pattern} -body {
    tilererror { nevis::mirror bad -w 1 -l 0.15 -ratios {1 2} -pattern spiral }
} -result [list 1 "nevis::mirror: option '-pattern' must be one of centroid, interdigitated, not 'spiral'"]

test diffpair-centroid-1 {a cross-coupled pair centres both devices, four dummies} -body {
    set plan [nevis::diffpair::plan p {type nmos w 1 l 0.15 fingers 4 pattern abba rows 2 ring 0}]
    nevis::rows::centroids $plan nevis::diffpair::element
} -result {{A {0.0 0.0 4} B {0.0 0.0 4}} 4}

# wrapping a tiled cell

test wrap-1 {the top cell repeats every port label of the tiled cell} -body {
    set plan [mirrorplan]
    set top [nevis::wrap top $plan]
    list [lmap label [dict get $top labels] { lindex $label 0 }] [dict get [lindex [dict get $top instances] 0] cell]
} -result {{ref out1 out2 s b} m_nmos_w1_l0p15_m1_2_4_f2}

test wrap-2 {a port without a label fails} -body {
    set plan [mirrorplan]
    dict set plan labels {}
    tilererror { nevis::wrap top $plan }
} -result [list 1 "top: m_nmos_w1_l0p15_m1_2_4_f2 has no label for port 'ref'"]

test parse-1 {mirror options come back from the cell name} {
    nevis::mirror::parse bias_nmos_w2_l1_m2_4_2_2_f2_g_i_r2
} {prefix bias type nmos w 2 l 1 ratios {2 4 2 2} fingers 2 pattern interdigitated rows 2 diode 0 dummies 1}

test parse-1a {dummies per row end come back from the name} {
    dict get [nevis::mirror::parse bias_nmos_w2_l1_m2_4_2_2_f2_g_i_d3_r2] dummies
} 3

test parse-2 {a diode-connected centroid mirror of one row} {
    nevis::mirror::parse tile_mirror_pmos_w2_l1_m1_2_4_f4
} {prefix tile_mirror type pmos w 2 l 1 ratios {1 2 4} fingers 4 pattern centroid rows 1 diode 1 dummies 1}

test parse-3 {every option survives a round trip through the name} {
    set options [dict create type pmoslvt w 1 l 0.5 ratios {3 1 2} fingers 2 pattern interdigitated rows 1 diode 0 dummies 3]
    set parsed [nevis::mirror::parse [nevis::mirror::name p_q pmoslvt 1 0.5 {3 1 2} 2 1 interdigitated 0 3]]
    expr {[dict remove $parsed prefix] eq $options && [dict get $parsed prefix] eq "p_q"}
} 1

test parsebad-1 {a pair name is no mirror name} {
    tilererror { nevis::mirror::parse diffpair_nmos_w3_l0p8_f6 }
} {1 {'diffpair_nmos_w3_l0p8_f6' is not a mirror cell name}}

test parsebad-2 {a reference alone is no mirror name} {
    tilererror { nevis::mirror::parse m_nmos_w2_l1_m2_f2 }
} {1 {'m_nmos_w2_l1_m2_f2' is not a mirror cell name}}

cleanupTests
