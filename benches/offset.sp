strongARM comparator offset, decision time and supply charge
.include blocks/comparator/comparator.spice

* the latch regenerates in tens of ps: trapezoidal steps past that flip its sign
* at every step, and gear without a tight truncation limit damps it to a false balance
.option method=gear

.param period=1.5625u
.csparam supply={vdd}

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* input and reference levels are set by alter in the control block
Vinp inp stepp {vdd/2}
Vinn inn stepn {vdd/2}
Vrefp refp 0 {vdd/2}
Vrefn refn 0 {vdd/2}

* 20 mV differential step after the first period, for the decision time run
Vstepp stepp 0 PWL(0 0 1.55u 0 1.56u 10m)
Vstepn stepn 0 PWL(0 0 1.55u 0 1.56u -10m)

* clock rises at 5 ns, 50 % duty at 640 kHz
Vclock clk 0 PULSE(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})

Xdut inp inn refp refn clk outp outn vdd vss comparator

* every decision starts from OUTP low; the balanced state of the set-reset latch would decide by itself
.nodeset v(outp)=0 v(outn)={vdd}

* next stage
Cloadp outp 0 2f
Cloadn outn 0 2f

.control
set num_threads=1
let half = supply/2
let level = 6/7*supply/2
set half = "$&half"
set level = "$&level"

* flip point search at each reference level
* alter on the sources avoids a reset, which would expand the model parameters again at every step
set index = 1
foreach threshold 0 $level -$level
  let plus = $half + ($threshold)/2
  let minus = $half - ($threshold)/2
  alter vrefp dc = $&plus
  alter vrefn dc = $&minus
  let low = ($threshold) - 0.06
  let high = ($threshold) + 0.06
  set low = "$&low"
  set high = "$&high"
  repeat 14
    let middle = (($low) + ($high))/2
    set middle = "$&middle"
    let plus = $half + ($middle)/2
    let minus = $half - ($middle)/2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 0.1n 20n 0 0.1n
    let decision = v(outp)[length(v(outp))-1]
    if decision gt $half
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let offset = ((($low) + ($high))/2 - ($threshold))*1000
  set offset$index = "$&offset"
  let next = $index + 1
  set index = "$&next"
end

echo "offset_zero_mv = $offset1"
echo "offset_top_mv = $offset2"
echo "offset_bottom_mv = $offset3"

* decision time at 1 mV overdrive over the zero reference flip point, after a decision at -19 mV
* static current and charge over the second period
alter vrefp dc = $half
alter vrefn dc = $half
let plus = $half + ($offset1*1e-3 - 19e-3)/2
let minus = $half - ($offset1*1e-3 - 19e-3)/2
alter vinp dc = $&plus
alter vinn dc = $&minus
tran 0.1n 3.128u 0 1n
let tdec = -1
let tup = -1
let tdown = -1
meas tran tclock when v(clk)=$half rise=2
meas tran tup when v(outp)=$half rise=1 td=1.5625u
meas tran tdown when v(outn)=$half fall=1 td=1.5625u
if tup gt 0
  let tdec = (tup - tclock)*1e9
end
if tdown gt 0
  if tdec lt 0
    let tdec = (tdown - tclock)*1e9
  end
  if (tdown - tclock)*1e9 lt tdec
    let tdec = (tdown - tclock)*1e9
  end
end
if tdec lt 0
  echo "tdec_ns = nan"
else
  echo "tdec_ns = $&tdec"
end
meas tran ilow find i(vsupply) at=1.545u
meas tran ihigh find i(vsupply) at=2.33u
meas tran charge integ i(vsupply) from=1.5625u to=3.125u
let idd_low = -ilow*1e9
let idd_high = -ihigh*1e9
let qdd = -charge*1e15
echo "idd_clk_low_na = $&idd_low"
echo "idd_clk_high_na = $&idd_high"
echo "charge_fc = $&qdd"
.endc

.end
