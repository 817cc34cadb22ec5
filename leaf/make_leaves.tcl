lappend auto_path [file join [file dirname [info script]] .. lib]
package require nevis

# transistor fingers
foreach {type w l} {
    nmos 0.42 1
    nmos 1 16
    nmos 0.5 0.15
    nmos 1 0.15
    nmos 1 0.3
    nmos 2 1
    nmos 3 0.8
    nmos 4.2 10
    nmos 7.5 8
    pmos 0.5 0.15
    pmos 1 0.15
    pmos 1 0.3
    pmos 2 1
    pmos 4 2
    pmoslvt 0.5 0.35
    pmoslvt 1 0.5
    pmoslvt 2 1
    pmoslvt 4 2
} {
    nevis::leaf::drawmos $type $w $l
}

# row ties
foreach {type w} {
    ptap 0.42
    ptap 0.5
    ptap 1
    ptap 3
    ptap 4.2
    ntap 0.5
    ntap 1
    ptap 2
    ntap 2
    ntap 4
} {
    nevis::leaf::drawtap $type $w
}

# res_xhigh_po units, named by the length that the model sees
foreach {w l} {
    0.35 8.5
    0.35 34
} {
    nevis::leaf::drawres $w $l
}

# mim capacitor units, capm size in um
foreach {w l} {
    10 10
    5 5
} {
    nevis::leaf::drawmim $w $l
}

# nfet capacitor fingers
foreach {w l} {
    7.5 8
} {
    nevis::leaf::drawmoscap $w $l
}

quit -noprompt
