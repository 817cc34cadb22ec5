package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require nevis

proc parseerror {script} {
    set failed [catch {uplevel 1 $script} message]
    return [list $failed $message]
}

proc fields {options keys} {
    lmap key $keys { dict get $options $key }
}

# mirror names

test mirrorparse-1 {every field of an interdigitated mirror comes back} {
    fields [nevis::mirror::parse sources_pmos_w2_l1_m1_1_2_1_5_5_f2_i] {prefix type w l ratios fingers pattern rows diode}
} {sources pmos 2 1 {1 1 2 1 5 5} 2 interdigitated 1 1}

test mirrorparse-2 {free gate, two rows and a centroid pattern} {
    fields [nevis::mirror::parse tile_mirror_pmoslvt_w0p5_l0p15_m2_4_f4_g_r2] {prefix type w l ratios fingers pattern rows diode}
} {tile_mirror pmoslvt 0.5 0.15 {2 4} 4 centroid 2 0}

test mirrorparse-3 {the options give the tiler's name back} {
    set options [nevis::mirror::parse loads_nmos_w1_l16_m1_1_1_f2_i]
    dict with options {
        nevis::mirror::name $prefix $type $w $l $ratios $fingers $rows $pattern $diode
    }
} loads_nmos_w1_l16_m1_1_1_f2_i

test mirrorparse-4 {a reference without outputs is refused by name} {
    parseerror { nevis::mirror::parse loads_nmos_w1_l16_m1_f2_i }
} {1 {'loads_nmos_w1_l16_m1_f2_i' is not a mirror cell name}}

test mirrorparse-5 {a name that the tiler would spell otherwise is refused} {
    parseerror { nevis::mirror::parse loads_nmos_w1p0_l16_m1_1_1_f2_i_r1 }
} {1 {'loads_nmos_w1p0_l16_m1_1_1_f2_i_r1' is not a mirror cell name; the tiler would call it 'loads_nmos_w1_l16_m1_1_1_f2_i'}}

test mirrorparse-6 {a device type with no leaf is refused} {
    parseerror { nevis::mirror::parse loads_xmos_w1_l16_m1_1_f2 }
} {1 {'loads_xmos_w1_l16_m1_1_f2' is not a mirror cell name}}

# resistor array names

test resparse-1 {every field of a one-row array comes back} {
    fields [nevis::resarray::parse sense_w0p35_l34_8_8] {prefix w l counts rows}
} {sense 0.35 34 {8 8} 1}

test resparse-2 {rows and odd lengths} {
    fields [nevis::resarray::parse tile_dac_w0p35_l8p5_28_28_4_r4] {prefix w l counts rows}
} {tile_dac 0.35 8.5 {28 28 4} 4}

test resparse-3 {the options give the tiler's name back} {
    set options [nevis::resarray::parse sense_w0p35_l34_8_8]
    dict with options {
        nevis::resarray::name $prefix $w $l $counts $rows
    }
} sense_w0p35_l34_8_8

test resparse-4 {a name without counts is refused by name} {
    parseerror { nevis::resarray::parse sense_w0p35_l34 }
} {1 {'sense_w0p35_l34' is not a resistor array cell name}}

test resparse-5 {one row written out is not the tiler's spelling} {
    parseerror { nevis::resarray::parse sense_w0p35_l34_8_8_r1 }
} {1 {'sense_w0p35_l34_8_8_r1' is not a resistor array cell name; the tiler would call it 'sense_w0p35_l34_8_8'}}

# capacitor array names

test capparse-1 {every field comes back} {
    fields [nevis::caparray::parse miller_w5_l5_8_8] {prefix w l counts}
} {miller 5 5 {8 8}}

test capparse-2 {four capacitors of odd sizes} {
    fields [nevis::caparray::parse tile_array_w10_l7p5_8_8_16_32] {prefix w l counts}
} {tile_array 10 7.5 {8 8 16 32}}

test capparse-3 {the options give the tiler's name back} {
    set options [nevis::caparray::parse miller_w5_l5_8_8]
    dict with options {
        nevis::caparray::name $prefix $w $l $counts
    }
} miller_w5_l5_8_8

test capparse-4 {an array takes no rows, so a row suffix is refused by name} {
    parseerror { nevis::caparray::parse miller_w5_l5_8_8_r2 }
} {1 {'miller_w5_l5_8_8_r2' is not a capacitor array cell name}}

test capparse-5 {a leading zero is not the tiler's spelling} {
    parseerror { nevis::caparray::parse miller_w05_l5_8_8 }
} {1 {'miller_w05_l5_8_8' is not a capacitor array cell name; the tiler would call it 'miller_w5_l5_8_8'}}

# pair names

test pairparse-1 {a garbled pair name is refused by name} {
    parseerror { nevis::diffpair::parse input_pmoslvt_w4_l2_r2 }
} {1 {'input_pmoslvt_w4_l2_r2' is not a pair cell name}}

cleanupTests
