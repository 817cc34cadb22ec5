bias reference: start-up on a slow VDD ramp, unit, supply and output currents, output compliance
.include blocks/bias/bias.spice

* supply from 0 V over 10 ms, then held for 2 ms
Vramp vdd 0 PWL(0 0 10m {vdd})
Vsupply vdd vddbias 0
Xdut ib1 ib2 ib3 vddbias 0 bias

* op-amp inputs: diode-connected pfet_01v8 of two fingers per unit
Xload1 gate1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
Xload2 gate2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2
Xload3 gate3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2

* output sweep after 12 ms: each output pulled below 0.2 V by 14 ms, then pushed past VDD - 0.4 V by 16 ms
Vhold1 gate1 ib1 PWL(0 0 12m 0 14m {vdd-0.9} 16m -0.7)
Vhold2 gate2 ib2 PWL(0 0 12m 0 14m {vdd-0.9} 16m -0.7)
Vhold3 gate3 ib3 PWL(0 0 12m 0 14m {vdd-0.9} 16m -0.7)

.csparam supply={vdd}

.control
set num_threads=1
tran 10u 16m 0 20u

* unit current at IB2, supply current of the bias alone, both at 12 ms
let unit = i(vhold2)*1e6
let drawn = i(vsupply)*1e6
meas tran iend find unit at=12m
meas tran idd find drawn at=12m
meas tran iout1 find i(vhold1) at=12m
meas tran iout2 find i(vhold2) at=12m
meas tran iout3 find i(vhold3) at=12m

* a unit current under a tenth of its design has not started
if iend lt 0.025
  echo "iref_ua = nan"
  echo "start_ms = nan"
else
  let level = 0.9*iend
  meas tran tstart when unit=$&level rise=1
  let startms = tstart*1e3
  echo "iref_ua = $&iend"
  echo "start_ms = $&startms"
end
let ib1ua = iout1*1e6
let ib2ua = iout2*1e6
let ib3ua = iout3*1e6
echo "supply_ua = $&idd"
echo "ib1_ua = $&ib1ua"
echo "ib2_ua = $&ib2ua"
echo "ib3_ua = $&ib3ua"

* IB1 and IB3 against their ratios to IB2
let ratio1 = (iout1/(2*iout2) - 1)*100
let ratio3 = (iout3/iout2 - 1)*100
echo "ratio_pct = $&ratio1"
echo "ratio_pct = $&ratio3"

* each output at 0.3 V and at VDD - 0.6 V against its current into the load
let top = supply - 0.6
foreach output 1 2 3
  meas tran low$output find i(vhold$output) when v(ib$output)=0.3 fall=1 from=12m
  meas tran high$output find i(vhold$output) when v(ib$output)=$&top rise=1 from=14m
  let low = (low$output/iout$output - 1)*100
  let high = (high$output/iout$output - 1)*100
  echo "hold_pct = $&low"
  echo "hold_pct = $&high"
end
.endc

.end
