capacitance of tile_moscap from its gate to its bottom net at 1 MHz, gate at the quantizer's middle and outer taps
.include blocks/tiles/tile_moscap.spice

* the ladder from 0 to vdd puts tap0, tap3 and tap6 at 26, 32 and 38 of its
* 64 units (0.73, 0.9 and 1.07 V at tt); tap3 at vdd/2 is the figure of the row
Vtop top 0 dc {vdd/2} ac 1
Vbottom bottom 0 dc 0 ac 0
Vlowtop lowtop 0 dc {vdd*26/64} ac 1
Vlowbottom lowbottom 0 dc 0 ac 0
Vhightop hightop 0 dc {vdd*38/64} ac 1
Vhighbottom highbottom 0 dc 0 ac 0

Xdut top bottom tile_moscap
Xlow lowtop lowbottom tile_moscap
Xhigh hightop highbottom tile_moscap

.control
set num_threads=1
set numdgt=12
let omega = 2*pi*1e6

* current into each bottom net; a current of the wrong sense reads as a
* negative capacitance, which the post script refuses
ac lin 1 1e6 1e6
let farads = imag(i(vbottom))/omega
let low_farads = imag(i(vlowbottom))/omega
let high_farads = imag(i(vhighbottom))/omega
print farads
print low_farads
print high_farads
.endc

.end
