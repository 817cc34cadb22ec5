3-bit flash quantizer: static flip point of each comparator on its ladder
.include blocks/quantizer/quantizer.spice

* integration as in the comparator's offset bench: gear with short step limits; KLU solves
* the quantizer's matrix a fifth faster than the default solver, with the same flip points
.option method=gear klu

* gain is g of system/coefficients.toml; cmshift is ota3's output common mode above VCM;
* comparator k is searched over plus and minus window about its ideal threshold plus shiftk
.param gain=0.21875 cmshift=1.3m window=0.3 halvings=10 settle=30n
.param shift1=0 shift2=0 shift3=0 shift4=0 shift5=0 shift6=0 shift7=0
.csparam supply={vdd}
.csparam window={window}
.csparam halvings={halvings}
.csparam settle={settle}
.csparam gain={gain}
.csparam shift1={shift1}
.csparam shift2={shift2}
.csparam shift3={shift3}
.csparam shift4={shift4}
.csparam shift5={shift5}
.csparam shift6={shift6}
.csparam shift7={shift7}

* supplies and references
Vsupply vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0

* input: a differential level about the common mode of ota3's outputs
Vcm cm 0 {vdd/2 + cmshift}
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

* clock, first rise at 1 ns
Vclock clk 0 PULSE(0 {vdd} 1n 0.2n 0.2n 100u 200u)

Xdut inp inn clk vrefp 0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 vdd 0 quantizer

* held state before each decision: every OUTP low
.nodeset v(outp1)=0 v(outp2)=0 v(outp3)=0 v(outp4)=0 v(outp5)=0 v(outp6)=0 v(outp7)=0
.nodeset v(outn1)={vdd} v(outn2)={vdd} v(outn3)={vdd} v(outn4)={vdd} v(outn5)={vdd} v(outn6)={vdd} v(outn7)={vdd}

.control
set num_threads=1

* flip point of comparator k by bisection; ten halvings of 600 mV leave 0.59 mV. A step
* whose latch has not settled when the run ends decides nothing and voids the comparator's
* figure, as does a search that ends on the edge of its window.
foreach k 1 2 3 4 5 6 7
  let ideal = (2*$k - 8)/7*gain*supply
  let low = ideal + shift$k - window
  let high = ideal + shift$k + window
  let first = low
  let last = high
  set broken = 0
  repeat $&halvings
    let middle = (low + high)/2
    alter vdiff dc = middle
    tran 0.2n $&settle 0 0.2n
    let lastpoint = length(v(outp$k)) - 1
    let finalp = v(outp$k)[lastpoint]
    let finaln = v(outn$k)[lastpoint]
    let won = (finalp gt 0.8*supply) and (finaln lt 0.2*supply)
    let lost = (finaln gt 0.8*supply) and (finalp lt 0.2*supply)
    let settled = won or lost
    set won = "$&won"
    set settled = "$&settled"
    destroy all
    if $settled eq 0
      set broken = 1
    end
    if $won
      let high = middle
    else
      let low = middle
    end
  end
  let flip = (low + high)/2*1000
  let error = flip - ideal*1000
  if (low eq first) or (high eq last)
    set broken = 1
  end
  if $broken
    echo "flip_mv_$k = nan"
    echo "error_mv_$k = nan"
  else
    echo "flip_mv_$k = $&flip"
    echo "error_mv_$k = $&error"
  end
end
.endc

.end
