mirror ratio: output currents of the 1:2:4 test mirror against the reference at equal drain voltages
.include blocks/tiles/tile_mirror.spice

* bench-only reference current, one unit's worth
.param iref=10u

Vsupply vdd 0 {vdd}
Iref vdd ref {iref}
Xdut ref out1 out2 0 0 tile_mirror

* outputs held at the reference drain voltage, current into each drain sensed
Ehold1 hold1 0 ref 0 1
Ehold2 hold2 0 ref 0 1
Vsense1 hold1 out1 0
Vsense2 hold2 out2 0

.control
set num_threads=1
op
let error1 = (i(vsense1)/(2*@iref[dc]) - 1)*100
let error2 = (i(vsense2)/(4*@iref[dc]) - 1)*100
echo "error_out1_pct = $&error1"
echo "error_out2_pct = $&error2"
.endc
.end
