namespace eval nevis::gate {
    variable gates {
        inv {
            ports {A Y VDD VSS}
            nmos {leaf nmos_w0p5_l0p15 nets {Y A VSS}}
            pmos {leaf pmos_w1_l0p15 nets {Y A VDD}}
        }
        nand2 {
            ports {A B Y VDD VSS}
            nmos {leaf nmos_w1_l0p15 nets {Y A mid B VSS}}
            pmos {leaf pmos_w1_l0p15 nets {VDD A Y B VDD}}
        }
    }
}

proc nevis::gate::plan {name} {
    variable gates
    nevis::choose nevis::gate name $name [dict keys $gates]
    set gate [dict get $gates $name]
    set rows [list \
        [dict create kind device type nmos bulk VSS tap 1 segments [list [dict get $gate nmos]]] \
        [dict create kind device type pmos bulk VDD tap 1 segments [list [dict get $gate pmos]]]]
    return [nevis::rows::build $name $rows [dict get $gate ports]]
}

proc nevis::gate {name} {
    set plan [gate::plan $name]
    emit $plan
    return [dict create cell $name pins [dict get $plan pins] plan $plan]
}
