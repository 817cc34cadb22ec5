pair offset: differential input that balances the drain currents of the common-centroid test pair
.include blocks/tiles/tile_diffpair.spice

* bench-only tail source and loads
.param itail=20u rload=50k

* supplies and inputs about VDD/2, vid = v(ga) - v(gb)
Vsupply vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vid id 0 0
Ega ga cm id 0 0.5
Egb gb cm id 0 -0.5

Itail vdd s {itail}
Xdut da db ga gb s vdd tile_diffpair

* loads with current sense
Vsensea da la 0
Vsenseb db lb 0
Rloada la 0 {rload}
Rloadb lb 0 {rload}

* current difference, 1 V per 100 nA
Bdiff diff 0 V = 1e7*(i(vsensea) - i(vsenseb))

.control
set num_threads=1
dc vid -10m 10m 10u
meas dc balance when v(diff)=0
let offset = balance*1e6
echo "offset_uv = $&offset"
.endc
.end
