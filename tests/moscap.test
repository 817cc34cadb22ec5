package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis
set out [file join $root build test moscap]
file delete -force $out
nevis::configure -out $out

proc mosfiles {} {
    glob -nocomplain -directory $::out -tails */bad_*
}

proc moserror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

proc mosplan {args} {
    nevis::moscap::plan tile [dict merge [dict create w 7.5 l 8 columns 3 rows 6 mim 1 ring 0] $args]
}

# devices of a plan by model, each with its nets and sizes

proc moskinds {plan} {
    set kinds [dict create]
    foreach device [dict get $plan devices] {
        if {[dict exists $device terminals]} {
            dict lappend kinds [dict get $device model] [list [dict get $device terminals] [dict get $device params]]
        } else {
            dict lappend kinds [dict get $device model] [list [dict get $device d] [dict get $device g] \
                [dict get $device s] [dict get $device b] [dict get $device w] [dict get $device l]]
        }
    }
    return $kinds
}

proc moscount {plan layer} {
    llength [lsearch -all -index 0 [dict get $plan rects] $layer]
}

# names

test mosname-1 {the name spells every option} {
    nevis::moscap::name store 7.5 8 3 6 1
} store_w7p5_l8_c3_r6_m1

test mosparse-1 {every field comes back} {
    set options [nevis::moscap::parse store_w7p5_l8_c3_r6_m1]
    lmap key {prefix w l columns rows mim} { dict get $options $key }
} {store 7.5 8 3 6 1}

test mosparse-2 {a prefix with underscores and no mim} {
    set options [nevis::moscap::parse tile_store_w5_l4p5_c2_r10_m0]
    lmap key {prefix w l columns rows mim} { dict get $options $key }
} {tile_store 5 4.5 2 10 0}

test mosparse-3 {a name without rows is refused by name} {
    moserror { nevis::moscap::parse store_w7p5_l8_c3_m1 }
} {1 {'store_w7p5_l8_c3_m1' is not a MOS capacitor cell name}}

test mosparse-4 {a name that the tiler would spell otherwise is refused} {
    moserror { nevis::moscap::parse store_w7p50_l8_c3_r6_m1 }
} {1 {'store_w7p50_l8_c3_r6_m1' is not a MOS capacitor cell name; the tiler would call it 'store_w7p5_l8_c3_r6_m1'}}

test mosparse-5 {a leading zero in a count, or a mim flag of 2, is refused} {
    list [moserror { nevis::moscap::parse store_w7p5_l8_c03_r6_m1 }] [moserror { nevis::moscap::parse store_w7p5_l8_c3_r6_m2 }]
} {{1 {'store_w7p5_l8_c03_r6_m1' is not a MOS capacitor cell name}} {1 {'store_w7p5_l8_c3_r6_m2' is not a MOS capacitor cell name}}}

# plan

test mosplan-1 {one finger and one mim square for each place, every nfet from top to bottom} -body {
    set kinds [moskinds [mosplan]]
    list [dict keys $kinds] \
        [llength [dict get $kinds sky130_fd_pr__nfet_01v8]] [lsort -unique [dict get $kinds sky130_fd_pr__nfet_01v8]] \
        [llength [dict get $kinds sky130_fd_pr__cap_mim_m3_1]] [lsort -unique [dict get $kinds sky130_fd_pr__cap_mim_m3_1]]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__cap_mim_m3_1} 18 {{bottom top bottom bottom 7.5 8}} 18 {{{bottom top} {w 7.59 l 7.59}}}}

test mosplan-2 {instances, mimcaps and their contacts follow the counts} -body {
    set plan [mosplan columns 2 rows 4]
    list [llength [dict get $plan instances]] [moscount $plan mimcap] [moscount $plan mimcc] \
        [dict get $plan fingers] [dict get $plan gate]
} -result {8 8 8 8 480.0}

test mosplan-3 {without mim plates: fingers only, no metal3 or metal4} -body {
    set plan [mosplan mim 0]
    list [dict keys [moskinds $plan]] [llength [dict get $plan devices]] \
        [moscount $plan mimcap] [moscount $plan metal3] [moscount $plan metal4]
} -result {sky130_fd_pr__nfet_01v8 18 0 0 0}

test mosplan-4 {mim squares 0.84 um apart, the island 1.34 um from the last} -body {
    set plan [mosplan columns 2 rows 2]
    set caps [lsearch -all -inline -index 0 [dict get $plan rects] mimcap]
    set xs [lsort -integer -unique [lmap rect $caps { lindex $rect 1 }]]
    set ys [lsort -integer -unique [lmap rect $caps { lindex $rect 2 }]]
    set side [expr {[lindex $caps 0 3] - [lindex $caps 0 1]}]
    set islands [lsearch -all -inline -index 0 [dict get $plan rects] metal3]
    set island [lindex $islands end]
    set right [tcl::mathfunc::max {*}[lmap rect $caps { lindex $rect 3 }]]
    list $side [expr {[lindex $xs 1] - [lindex $xs 0] - $side}] [expr {[lindex $ys 1] - [lindex $ys 0] - $side >= 840}] \
        [expr {[lindex $island 1] - $right >= 1340}]
} -result {7590 840 1 1}

test mosplan-5 {ports and pins: the gate on its spine, the bottom on the ring} -body {
    set plan [mosplan ring 1]
    list [dict get $plan ports] [lsort [dict keys [dict get $plan pins]]] \
        [lmap label [dict get $plan labels] { lrange $label 0 1 }] [llength [dict get $plan subplans]]
} -result {{top bottom} {bottom top} {{top metal1} {bottom metal1}} 1}

test mosplan-6 {without a ring the bottom port sits on the tap spine} -body {
    set plan [mosplan]
    list [llength [dict get $plan subplans]] [lmap label [dict get $plan labels] { lrange $label 0 1 }]
} -result {0 {{top metal1} {bottom metal1}}}

# written subcircuit

test mosspice-1 {device lines of the subcircuit follow the plan} -body {
    set result [nevis::moscap tile -w 7.5 -l 8 -columns 2 -rows 2 -mim 1]
    set channel [open [file join $out spice [dict get $result cell].spice]]
    set text [read $channel]
    close $channel
    list [dict get $result cell] \
        [regexp -all -line {^XM\d+ bottom top bottom bottom sky130_fd_pr__nfet_01v8 w=7.5 l=8$} $text] \
        [regexp -all -line {^XC\d+ bottom top sky130_fd_pr__cap_mim_m3_1 w=7.59 l=7.59$} $text] \
        [regexp -line {^\.subckt tile_w7p5_l8_c2_r2_m1 top bottom$} $text] \
        [lmap path [nevis::outputs tile_w7p5_l8_c2_r2_m1] { file exists $path }]
} -result {tile_w7p5_l8_c2_r2_m1 4 4 1 {1 1 1}} -match glob -output "*tile_w7p5_l8_c2_r2_m1: 4 fingers, 240.0 um2 of gate, mim squares of 7.59 um\n"

# bad options name the option and leave nothing behind

test mosbad-1 {a finger size with no leaf} -body {
    list [moserror { nevis::moscap bad -w 6 -l 8 -columns 2 -rows 2 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: option '-w' asks for leaf 'moscap_w6_l8', which is not in leaf/"] {}]

test mosbad-2 {a column count that is no positive integer} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8 -columns 0 -rows 2 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: option '-columns' must be a positive integer, not '0'"] {}]

test mosbad-3 {a row count that is no integer} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8 -columns 2 -rows 2.5 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: option '-rows' must be a positive integer, not '2.5'"] {}]

test mosbad-4 {mim neither 0 nor 1} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8 -columns 2 -rows 2 -mim 2 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: option '-mim' must be one of 0, 1, not '2'"] {}]

test mosbad-5 {a ring that is neither 0 nor 1} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8 -columns 2 -rows 2 -ring yes }] [mosfiles]
} -result [list [list 1 "nevis::moscap: option '-ring' must be one of 0, 1, not 'yes'"] {}]

test mosbad-6 {a length off the grid} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8.002 -columns 2 -rows 2 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: option '-w' or '-l': length 8.002 um is off the 5 nm grid"] {}]

test mosbad-7 {no rows given} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8 -columns 2 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: missing option '-rows'"] {}]

test mosbad-8 {an unknown option} -body {
    list [moserror { nevis::moscap bad -w 7.5 -l 8 -columns 2 -rows 2 -fingers 4 }] [mosfiles]
} -result [list [list 1 "nevis::moscap: unknown option '-fingers'"] {}]

cleanupTests
