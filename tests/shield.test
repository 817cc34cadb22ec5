package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis

proc shielderror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

# a 4 x 4 um macro with two pins on its top edge

proc shieldblock {} {
    dict create cell sblock ports {p1 p2} pins {p1 {1000 4000} p2 {3000 4000}} labels {} \
        bbox {0 0 4000 4000} instances {} rects {} devices {} macros {} subplans {}
}

# one row: s joins pin 2 of a to pin 1 of b, n leaves a's pin 2 across the
# track of s, and the ground net g comes from b's pin 1

proc shieldrow {} {
    set sub [shieldblock]
    dict create kind macro macros [list \
        [dict create plan $sub name a nets {p1 s p2 n}] \
        [dict create plan $sub name b nets {p1 g p2 s}]]
}

proc hasrect {plan rect} {
    expr {$rect in [dict get $plan rects]}
}

proc metal1at {plan y} {
    lmap rect [dict get $plan rects] {
        lassign $rect layer x0 y0 x1 y1
        expr {$layer eq "metal1" && $y0 == $y - 130 && $y1 == $y + 130 ? [list $x0 $x1] : [continue]}
    }
}

test shield-1 {a shielded net takes the first track of its channel between two ground tracks} -body {
    set row [shieldrow]
    dict set row shield s
    set result [nevis::rows::layout t [list $row] {n g} {} {} 0 {} {} {nets s ground g}]
    lmap channel [dict get $result channels] { dict get $channel nets }
} -result {{{shield 0} s {shield 1} n g}}

test shield-2 {ground tracks run a pitch past the shielded track and join the ground stub} -body {
    set plan [nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield s -ground g]
    list [metal1at $plan 4730] [metal1at $plan 5650] \
        [hasrect $plan {via1 6270 4600 6530 4860}] [hasrect $plan {via1 6270 5520 6530 5780}]
} -result {{{310 9090}} {{310 9090}} 1 1}

test shield-3 {a crossing wire gets a ground bridge and the shielded net passes beneath on li} -body {
    set plan [nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield s -ground g]
    list [metal1at $plan 5190] [hasrect $plan {metal1 2840 4730 3160 5650}] \
        [hasrect $plan {locali 2470 5105 3530 5275}] \
        [hasrect $plan {mcon 2470 5105 2640 5275}] [hasrect $plan {mcon 3360 5105 3530 5275}]
} -result {{{770 2700} {3300 8630}} 1 1 1 1}

test shield-4 {the ground stub crosses the shielded track without a bridge} -body {
    set plan [nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield s -ground g]
    llength [lmap rect [dict get $plan rects] { expr {[lindex $rect 0] eq "locali" ? 1 : [continue]} }]
} -result 1

test shield-5 {a net not opted in keeps one unbroken track, and no shield leaves the plan as it was} -body {
    set shielded [nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield s -ground g]
    set plain [nevis::rows::build t [list [shieldrow]] {n g}]
    set empty [nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield {}]
    list [metal1at $shielded 6110] [metal1at $plain 5190] [expr {$plain eq $empty}] \
        [lsearch -all -inline -index 0 [dict get $plain rects] locali]
} -result {{{2770 3230}} {{2770 3230}} 1 {}}

test shield-6 {a shielded column has a ground column a pitch either side, as long and a pitch longer} -body {
    set sub [shieldblock]
    set rows [list [dict create kind macro macros [list [dict create plan $sub name c nets {p1 s p2 n}]]] [shieldrow]]
    set result [nevis::rows::layout t [lmap row $rows { dict set row shield s }] {n g} {} {} 0 {} {} {nets s ground g}]
    set x [dict get $result columnx right s]
    set plan [dict get $result plan]
    lmap dx {-460 0 460} {
        set cx [expr {$x + $dx}]
        lmap rect [dict get $plan rects] {
            lassign $rect layer x0 y0 x1 y1
            expr {$layer eq "metal2" && $x0 == $cx - 130 ? [list $y0 $y1] : [continue]}
        }
    }
} -result {{{4500 12420}} {{4960 11960}} {{4500 12420}}}

test shield-7 {the narrowest shielded net is stacked nearest the row, so no stub crosses a track below} -body {
    nevis::rows::stack {wide narrow} {wide {0 10000} narrow {4000 5000}}
} -result {narrow wide}

test shield-8 {a wire that crosses beside the net's own via is refused} -body {
    shielderror { nevis::rows::bridged {rects {}} t s 0 {0 10000} {5000} {5200} }
} -result {1 {t: a wire crosses 's' at x 5000 y 0 beside its own via}}

test shield-9 {a shielded net that reaches no device is refused} -body {
    shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield {s x} -ground g }
} -result {1 {t: shielded net 'x' reaches no device}}

test shield-10 {a port, the ground net or a repeated net cannot be shielded} -body {
    lmap nets {n g {s s}} {
        lindex [shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield $nets -ground g }] 1
    }
} -result {{t: net 'n' cannot be shielded, as it is the ground net, a port or named twice} {t: net 'g' cannot be shielded, as it is the ground net, a port or named twice} {t: net 's' cannot be shielded, as it is the ground net, a port or named twice}}

test shield-11 {the ground net must be a port, and comes from -ground or the ring} -body {
    list [shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield s -ground s2 }] \
        [shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {} -shield s }] \
        [shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {} -ground g }]
} -result {{1 {t: ground net 's2' must be a port}} {1 {t: option '-shield' needs '-ground' or a ring}} {1 {t: option '-ground' needs '-shield'}}}

test shield-12 {shields work neither in a mirrored cell nor with packed tracks} -body {
    list [shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {n n} -shield s -ground g }] \
        [shielderror { nevis::rows::build t [list [shieldrow]] {n g} {} {} -pack 1 -shield s -ground g }]
} -result {{1 {t: option '-shield' works neither in a mirrored cell nor with -pack 1}} {1 {t: option '-shield' works neither in a mirrored cell nor with -pack 1}}}

test shield-13 {local interconnect that crosses a shielded track is refused} -body {
    shielderror {
        set row [dict create kind device type nmos bulk g tap 1 \
            segments {{leaf nmos_w1_l0p15 nets {s n s}} {leaf nmos_w1_l0p15 nets {d n s}}}]
        nevis::rows::build t [list $row] {n g d} {} {} -shield s -ground g
    }
} -match glob -result {1 {t: 'd' crosses the track of 's'*}}

test shield-14 {crossings 0.92 um apart keep a piece of track between their bridges, 0.46 um apart share one} -body {
    set plan [nevis::rows::bridged {rects {}} t s 0 {0 10000} {0 10000} {3000 3920 6000 6460}]
    list [lsearch -all -inline -index 0 [dict get $plan rects] locali] \
        [lmap rect [dict get $plan rects] { expr {[lindex $rect 0] eq "metal1" && [lindex $rect 2] == -460 ? $rect : [continue]} }]
} -result {{{locali 2470 -85 3530 85} {locali 3390 -85 4450 85} {locali 5470 -85 6990 85}} {{metal1 2840 -460 3160 460} {metal1 3760 -460 4080 460} {metal1 5840 -460 6620 460}}}

test shield-15 {a shielded side pin's lane has a ground lane either side that rises to the ground track} -body {
    set sub [dict create cell sblock ports {a c d} pins {a {1000 4000} c {3000 4000} d {2000 4000}} labels {} \
        bbox {0 0 4000 4000} instances {} rects {} devices {} macros {} subplans {}]
    set row [dict create kind macro macros [list [dict create plan $sub name x nets {a s c n d g} orient 90]]]
    set shielded [nevis::rows::build t [list $row] {n g} {} {} -shield s -ground g]
    set plain [nevis::rows::build t [list $row] {n g}]
    list [hasrect $shielded {metal2 4300 3760 4560 6800}] [hasrect $shielded {metal2 4760 3170 5020 5420}] \
        [hasrect $shielded {metal2 5220 2760 5480 6800}] [hasrect $plain {metal2 4300 3170 4560 4960}]
} -result {1 1 1 1}

test shield-16 {the ground lanes of a turned macro stand a pitch either side of the shielded pin's lane} -body {
    set sub [dict create cell sblock ports {a c} pins {a {1000 4000} c {3000 4000}} labels {} \
        bbox {0 0 4000 4000} instances {} rects {} devices {} macros {} subplans {}]
    set row [dict create kind macro shield s ground g macros [list [dict create plan $sub name x nets {a s c g} orient 90]]]
    lassign [nevis::rows::macro [dict create cell t instances {} rects {} macros {}] $row 0 0] plan channels
    lmap term [dict get [lindex $channels 0] terms] { lrange $term 0 1 }
} -result {{s 4890} {g 5810} {g 4430} {g 5350}}

cleanupTests
