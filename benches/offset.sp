strongARM comparator offset, decision time and supply charge
.include blocks/comparator/comparator.spice

* integration
* Trapezoidal steps longer than the latch time constant flip the latch at every step,
* and long gear steps damp it into a false balance, hence gear with short step limits.
.option method=gear

.param period=1.5625u
.csparam supply={vdd}
.csparam halfperiod={period/2}
.csparam sampling={period/2}
.csparam mismatch={MC_MM_SWITCH}

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* inputs and references, set by alter below
* Vpriorp and Vpriorn add the input of a first decision, and stay at zero otherwise.
Vinp inp priorp {vdd/2}
Vinn inn priorn {vdd/2}
Vpriorp priorp 0 0
Vpriorn priorn 0 0
Vrefp refp 0 {vdd/2}
Vrefn refn 0 {vdd/2}

* clock, first rise at 5 ns
* Vsecond adds the judged decision's clock edge in the histories below, and stays at zero otherwise.
Vclock clk second PULSE(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
Vsecond second 0 0

Xdut inp inn refp refn clk outp outn vdd vss comparator

* held state before each decision
* Every run starts with OUTP low; from its balanced state the set-reset latch would decide by itself.
.nodeset v(outp)=0 v(outn)={vdd}

* next stage
Cloadp outp 0 2f
Cloadn outn 0 2f

* supply charge meter, 1 mV per fC
* Integrated with the circuit, so the coarse steps keep the charge of the latch edges.
Fmeter 0 meter Vsupply 1
Cmeter meter 0 1p
.ic v(meter)=0

.control
set num_threads=1
let half = supply/2
let level = 6/7*supply/2
set half = "$&half"
set level = "$&level"

* histories
* History 1 decides once from the operating point, with every node at its DC state under CLK low.
* Histories 2 and 3 decide first with the input 50 mV below or above the threshold, then hold CLK
* low for the clock's full sampling phase while the input moves to the step's level, and judge
* the second decision.
* The mismatch samples keep history 1 alone, because CI time is tight.
if mismatch eq 0
  set histories = ( 1 2 3 )
else
  set histories = ( 1 )
end

* flip point search
* Alter on the sources avoids a reset, which would expand the model parameters again at every step.
* Eleven halvings of the 120 mV window leave 0.06 mV, so the reported midpoint lies within 0.03 mV
* of the flip point, small against the 20 mV bar and the 2 to 5 mV sigma over the samples.
foreach history $histories
  let prior = ($history eq 3) - ($history eq 2)

  * short window first
  * The latch settles by 21 ns at tt and by 34 ns at ss within 0.01 mV of the flip point.
  * A step still open 25 ns after its clock edge is run again to 95 ns, on the same time steps.
  if prior eq 0
    set windows = ( 30n 100n )
  else
    let edge = 30n + sampling
    let shortwindow = edge + 25n
    let longwindow = edge + 95n
    set windows = ( $&shortwindow $&longwindow )
  end

  * sampling phase between the two decisions
  * CLK falls at 30 ns and rises again a sampling phase of period/2 later, at 811.25 ns at 640 kHz,
  * so the sampled inputs track for the clock's full low phase, as in use, and stays high to the end
  * of the long window. The first decision is given 25 ns of CLK high, against period/2 in use,
  * while the sampling switches are open.
  if prior ne 0
    alter @vclock[pulse] = [ 0 $&supply 5n 0.2n 0.2n 24.8n 1 ]
    alter @vsecond[pulse] = [ 0 $&supply $&edge 0.2n 0.2n 1 2 ]
  end

  set index = 1
  foreach threshold 0 $level -$level
    set broken = 0
    let plus = $half + ($threshold)/2
    let minus = $half - ($threshold)/2
    alter vrefp dc = $&plus
    alter vrefn dc = $&minus
    let low = ($threshold) - 0.06
    let high = ($threshold) + 0.06
    set low = "$&low"
    set high = "$&high"
    set first = "$low"
    set last = "$high"
    repeat 11
      let middle = (($low) + ($high))/2
      set middle = "$&middle"
      let plus = $half + ($middle)/2
      let minus = $half - ($middle)/2
      alter vinp dc = $&plus
      alter vinn dc = $&minus

      * input of the first decision, which moves to the step's level as CLK falls
      if prior ne 0
        let shift = (($threshold) + 0.05*prior - ($middle))/2
        let unshift = -shift
        alter @vpriorp[pulse] = [ $&shift 0 30n 0.2n 0.2n 1 2 ]
        alter @vpriorn[pulse] = [ $&unshift 0 30n 0.2n 0.2n 1 2 ]
      end

      foreach window $windows
        tran 0.1n $window 0 0.1n
        let lastpoint = length(v(outp)) - 1
        let sidex = v(xdut.latx)[lastpoint]
        let sidey = v(xdut.laty)[lastpoint]
        let finalp = v(outp)[lastpoint]
        let finaln = v(outn)[lastpoint]
        let won = (sidex lt 0.2*supply) and (sidey gt 0.8*supply) and (finalp gt 0.8*supply) and (finaln lt 0.2*supply)
        let lost = (sidey lt 0.2*supply) and (sidex gt 0.8*supply) and (finaln gt 0.8*supply) and (finalp lt 0.2*supply)
        let settled = won or lost

        * first decision, read 0.1 ns before CLK falls
        if prior ne 0
          let early = vecmax((time le 29.9n)*vector(length(time)))
          let sidex = v(xdut.latx)[early]
          let sidey = v(xdut.laty)[early]
          let finalp = v(outp)[early]
          let finaln = v(outn)[early]
          let firstwon = (sidex lt 0.2*supply) and (sidey gt 0.8*supply) and (finalp gt 0.8*supply) and (finaln lt 0.2*supply)
          let firstlost = (sidey lt 0.2*supply) and (sidex gt 0.8*supply) and (finaln gt 0.8*supply) and (finalp lt 0.2*supply)
          let primed = (prior gt 0 and firstwon) or (prior lt 0 and firstlost)
          set primed = "$&primed"
          if $primed eq 0
            set broken = 1
          end
        end

        set won = "$&won"
        set settled = "$&settled"
        destroy all
        if $settled
          break
        end
      end

      * a step whose latch has not settled by the long window decides nothing
      if $settled eq 0
        set broken = 1
      end
      if $won
        set high = $middle
      else
        set low = $middle
      end
    end
    let offset = ((($low) + ($high))/2 - ($threshold))*1000
    set offset$history$index = "$&offset"
    * a flip point at the edge of the window lies outside it
    if ($low eq $first) or ($high eq $last)
      set broken = 1
    end
    if $broken
      set offset$history$index = nan
    end
    let next = $index + 1
    set index = "$&next"
  end
end

* flip points
* The nominal runs print every history, and the post script takes the worse of histories 2 and 3.
if mismatch eq 0
  echo "offset_zero_start_mv = $offset11"
  echo "offset_top_start_mv = $offset12"
  echo "offset_bottom_start_mv = $offset13"
  echo "offset_zero_low_mv = $offset21"
  echo "offset_top_low_mv = $offset22"
  echo "offset_bottom_low_mv = $offset23"
  echo "offset_zero_high_mv = $offset31"
  echo "offset_top_high_mv = $offset32"
  echo "offset_bottom_high_mv = $offset33"
else
  echo "offset_zero_mv = $offset11"
  echo "offset_top_mv = $offset12"
  echo "offset_bottom_mv = $offset13"
end

* decision time and charge, which no row reads with mismatch, are left out of the samples
if mismatch eq 0
* one decision from the operating point again
* Pulses of zero that start after the last run leave its time steps as they were.
let highphase = halfperiod - 0.2n
let clockperiod = 2*halfperiod
alter @vclock[pulse] = [ 0 $&supply 5n 0.2n 0.2n $&highphase $&clockperiod ]
alter @vsecond[pulse] = [ 0 0 1 0.2n 0.2n 1 2 ]
alter @vpriorp[pulse] = [ 0 0 1 0.2n 0.2n 1 2 ]
alter @vpriorn[pulse] = [ 0 0 1 0.2n 0.2n 1 2 ]

* decision time, 1 mV over the zero reference flip point from the operating point
alter vrefp dc = $half
alter vrefn dc = $half
let plus = $half + ($offset11*1e-3 + 1e-3)/2
let minus = $half - ($offset11*1e-3 + 1e-3)/2
alter vinp dc = $&plus
alter vinn dc = $&minus
tran 0.1n 50n 0 0.02n
let tdec = -1
let tup = -1
let tdown = -1
meas tran tclock when v(clk)=$half rise=1
meas tran tup when v(outp)=$half rise=1
meas tran tdown when v(outn)=$half fall=1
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
destroy all

* static current and charge over one period
* The decision flips the held state. A latch left hanging by the step control would read as static current, so it voids the figures.
tran 0.1n 1.5625u 0 0.2n
meas tran ilow find i(vsupply) at=1.56u
meas tran ihigh find i(vsupply) at=0.78u
meas tran qend find v(meter) at=1.5625u
meas tran outphigh find v(outp) at=0.78u
meas tran outnhigh find v(outn) at=0.78u
let idd_low = -ilow*1e9
let idd_high = -ihigh*1e9
let qdd = -qend*1e3
if outphigh gt 0.9*supply and outnhigh lt 0.1*supply
  echo "idd_clk_low_na = $&idd_low"
  echo "idd_clk_high_na = $&idd_high"
  echo "charge_fc = $&qdd"
else
  echo "idd_clk_low_na = nan"
  echo "idd_clk_high_na = nan"
  echo "charge_fc = nan"
end
end
.endc

.end
