bias reference: start from the zero-current state with VDD already up
.include blocks/bias/bias.spice

* Trapezoidal steps leave the load current alternating by about 3 % from step to step
* after the release, so the integration is gear.
.option method=gear

.param release=1u
.param span=40u

* supply at its corner value from the start
Vpower vdd 0 {vdd}
Vsupply vdd vddbias 0
Xdut ib1 ib2 ib3 vddbias 0 bias

* op-amp inputs: diode-connected pfet_01v8 of two fingers per unit
Xload1 gate1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
Xload2 gate2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2
Xload3 gate3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2
Vhold1 gate1 ib1 0
Vhold2 gate2 ib2 0
Vhold3 gate3 ib3 0

* zero-current state until the release: pgate on VDD and ngate on VSS
* Open, the switches pass 2 fA at most, far below the leakage of the devices on those nets,
* so the start after the release rests on the start-up device or on that leakage alone.
Vrelease hold 0 PWL(0 1 {release} 1 {release+1n} 0)
Spgate vdd xdut.pgate hold 0 hold
Sngate xdut.ngate 0 hold 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

.csparam released={release}
.csparam stop={release+span}

.control
set num_threads=1
tran 10n $&stop 0 20n

* unit current at IB2 for the post script; under a tenth of its design it has not started
let unit = i(vhold2)*1e6
wrdata unit_current unit
echo "release_s = $&released"
echo "floor_ua = 0.025"
.endc

.end
