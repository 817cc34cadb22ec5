capacitance of every tile_caparray capacitor between its terminals and at each terminal, at 1 MHz
.include blocks/tiles/tile_caparray.spice

* every port on its own source at AC ground, plates at VCM = vdd/2 as in the
* integrators; alter drives one port at a time
Vc1top c1_top 0 dc {vdd/2} ac 0
Vc1bottom c1_bottom 0 dc {vdd/2} ac 0
Vc2top c2_top 0 dc {vdd/2} ac 0
Vc2bottom c2_bottom 0 dc {vdd/2} ac 0
Vc3top c3_top 0 dc {vdd/2} ac 0
Vc3bottom c3_bottom 0 dc {vdd/2} ac 0
Vc4top c4_top 0 dc {vdd/2} ac 0
Vc4bottom c4_bottom 0 dc {vdd/2} ac 0
Vdummy dummy 0 dc 0 ac 0
Vb b 0 dc 0 ac 0

Xdut c1_top c1_bottom c2_top c2_bottom c3_top c3_bottom c4_top c4_bottom dummy b tile_caparray

.control
set num_threads=1
set numdgt=12
let omega = 2*pi*1e6

foreach cap c1 c2 c3 c4
  * top driven: current into the bottom and out of the top
  * The signs are kept, so a current of the wrong sense reads as a negative
  * capacitance, which the post script refuses.
  alter @v{$cap}top[acmag] = 1
  ac lin 1 1e6 1e6
  let {$cap}_terminal_farads = imag(i(v{$cap}bottom))/omega
  let {$cap}_top_farads = -imag(i(v{$cap}top))/omega
  print {$cap}_terminal_farads
  print {$cap}_top_farads
  alter @v{$cap}top[acmag] = 0

  * bottom driven
  alter @v{$cap}bottom[acmag] = 1
  ac lin 1 1e6 1e6
  let {$cap}_bottom_farads = -imag(i(v{$cap}bottom))/omega
  print {$cap}_bottom_farads
  alter @v{$cap}bottom[acmag] = 0
end
.endc

.end
