resistor strings of the test array, resistance per unit at equal volts per unit
.include blocks/tiles/tile_resarray.spice

* The body term of res_xhigh_po follows each unit's potential to the substrate.
* Every string carries vdd/36 per unit (50 mV at tt) with its ends placed either
* side of 0 V, so each string's units sit symmetrically about the body at 0 V.
.param unit={vdd/36}
.csparam unit={unit}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* strings, dummies and body
Vr4a r4a 0 {2*unit}
Vr4b r4b 0 {-2*unit}
Vr8a r8a 0 {4*unit}
Vr8b r8b 0 {-4*unit}
Vr12a r12a 0 {6*unit}
Vr12b r12b 0 {-6*unit}
Vdummy dummy 0 0
Vbody body 0 0

Xdut r4a r4b r8a r8b r12a r12b dummy body tile_resarray

.control
set num_threads=1
set numdgt=12
op
let ohms_r4 = 4*unit/(-i(vr4a))
let ohms_r8 = 8*unit/(-i(vr8a))
let ohms_r12 = 12*unit/(-i(vr12a))
print ohms_r4
print ohms_r8
print ohms_r12
.endc

.end
