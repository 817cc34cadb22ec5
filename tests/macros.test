package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis

proc macroerror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

# a 4 x 4 um macro with the given pins {PORT {X Y} ...} and labels {PORT LAYER ...}

proc block {pins {layers {}}} {
    set labels {}
    foreach {port layer} $layers {
        lassign [dict get $pins $port] x y
        lappend labels [list $port $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]
    }
    dict create cell block ports [dict keys $pins] pins $pins labels $labels bbox {0 0 4000 4000} \
        instances {} rects {} devices {} macros {} subplans {}
}

# places one macro of the block in a row at the origin

proc place {sub nets args} {
    set row [dict create kind macro macros [list [dict merge [dict create plan $sub name x nets $nets] $args]]]
    nevis::rows::macro [dict create cell t instances {} rects {} macros {}] $row 0 0
}

proc channelnets {channels} {
    lmap channel $channels { dict get $channel nets }
}

proc termxs {channel} {
    lmap term [dict get $channel terms] { lindex $term 1 }
}

test turn-1 {quarter turns are clockwise, as Magic's orientations} {
    lmap orient {0 90 180 270} { nevis::rows::turn $orient 1 2 }
} {{1 2} {2 -1} {-1 -2} {-2 1}}

test turn-2 {an orientation off the quarter turns is refused} {
    macroerror { nevis::rows::turn 45 1 2 }
} {1 {orientation '45' must be 0, 90, 180 or 270}}

test macro-1 {pins on the top edge on met2 add one channel above and no shapes} -body {
    lassign [place [block {a {1000 4000} b {3000 4000}}] {a n1 b n2}] plan channels top
    list [channelnets $channels] [dict get $plan rects] [dict get [lindex $channels 0] base] $top
} -result {{{n1 n2}} {} 4730 5620}

test macro-2 {a pin in the lower half goes to a channel below the macros} -body {
    lassign [place [block {a {1000 4000} b {3000 0}}] {a n1 b n2}] plan channels
    set instance [lindex [dict get $plan instances] 0]
    list [channelnets $channels] [dict get [lindex $channels 1] base] [dict get [lindex $channels 1] step] \
        [dict get $instance y]
} -result {{n1 n2} 430 -460 860}

test macro-3 {a half turn sends the top pins down and the bottom pins up} -body {
    lassign [place [block {a {1000 4000} b {3000 0}}] {a n1 b n2} orient 180] plan channels
    set instance [lindex [dict get $plan instances] 0]
    list [channelnets $channels] [termxs [lindex $channels 0]] [termxs [lindex $channels 1]] \
        [dict get $instance x] [dict get $instance orient]
} -result {{n2 n1} 1000 3000 4000 180}

test macro-4 {a quarter turn puts the pins on a side, each on its own lane, the highest nearest} -body {
    lassign [place [block {a {1000 4000} c {3000 4000}}] {a n1 c n3} orient 90] plan channels top extent
    set pieces [lmap rect [dict get $plan rects] { lindex $rect 0 }]
    list [channelnets $channels] [termxs [lindex $channels 0]] $pieces $extent
} -result {{{n1 n3}} {4430 4890} {metal2 metal2} {0 5320}}

test macro-5 {a quarter turn the other way puts the lanes on the left} -body {
    lassign [place [block {a {1000 4000} c {3000 4000}}] {a n1 c n3} orient 270] plan channels top extent
    set instance [lindex [dict get $plan instances] 0]
    list [termxs [lindex $channels 0]] [dict get $instance x] $extent
} -result {{430 890} 5320 {0 5320}}

test macro-6 {pins on met1 and met3 get their via, a met4 pin drops out of the macro} -body {
    set sub [block {a {1000 3500} b {2000 500} d {3000 500}} {a metal1 b metal3 d metal4}]
    lassign [place $sub {a n1 b n2 d n4}] plan channels
    set bottom [dict get [lindex [dict get $plan instances] 0] y]
    set strip [lsearch -inline -index 0 [dict get $plan rects] metal4]
    set via3 [lsearch -inline -index 0 [dict get $plan rects] via3]
    list [lmap rect [dict get $plan rects] { lindex $rect 0 }] $bottom [lindex $strip 2] [lindex $via3 2] \
        [dict get [lindex $channels 1] base]
} -result {{via1 via2 metal2 metal4 metal4 via3 metal3 via2 metal2} 1790 1340 1180 890}

test macro-7 {a pin on a layer that no stub reaches is refused} -body {
    macroerror { place [block {a {1000 4000}} {a locali}] {a n1} }
} -result {1 {t: macro 'x' has port 'a' on locali, which no stub reaches}}

test macro-8 {a met4 pin turned to a side is refused} -body {
    macroerror { place [block {a {1000 500}} {a metal4}] {a n1} orient 90 }
} -result {1 {t: macro 'x' turns its met4 port 'a' to a side, where no lane reaches it}}

test macro-9 {a mirrored cell refuses a turned macro} -body {
    set row [dict create kind macro macros [list [dict create plan [block {a {1000 4000}}] name x nets {a n1} orient 90]]]
    macroerror { nevis::rows::build t [list $row] {n1} {} {n1 n2 n2 n1} }
} -result {1 {t: macro 'x' cannot be turned in a mirrored cell}}

test macro-10 {a turned macro in a built cell reaches its port column} -body {
    set row [dict create kind macro macros [list [dict create plan [block {a {1000 4000} c {3000 4000}}] \
        name x nets {a n1 c n3} orient 90]]]
    set plan [nevis::rows::build t [list $row] {n1 n3}]
    lsort [dict keys [dict get $plan pins]]
} -result {n1 n3}

test macro-11 {a met1 pin turned to a side gets a met2 pad that covers its via by 85 nm along y} -body {
    lassign [place [block {a {1000 4000}} {a metal1}] {a n1} orient 90] plan
    set via [lsearch -inline -index 0 [dict get $plan rects] via1]
    set pads [lsearch -all -inline -index 0 [dict get $plan rects] metal2]
    lassign $via - vx0 vy0 vx1 vy1
    set covered 0
    foreach pad $pads {
        lassign $pad - x0 y0 x1 y1
        if {$x0 <= $vx0 && $x1 >= $vx1 && $vy0 - $y0 >= 30 && $y1 - $vy1 >= 30} {
            incr covered
        }
    }
    set covered
} -result 1

cleanupTests
