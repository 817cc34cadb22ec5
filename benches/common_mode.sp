Seven comparators at ota3's output common mode: flip point of each about its threshold
.include blocks/comparator/comparator.spice

* integration as in the quantizer's static search; KLU solves the seven comparators' matrix
* about a fifth faster than the default solver, with the same flip points
.option method=gear klu

* cmshift is ota3's output common mode above VDD/2 from the operating point of its
* integrator; comparator k is searched over plus and minus window about threshold tk
.param cmshift=0 window=0.128 halvings=7
.param t1=-0.3375 t2=-0.225 t3=-0.1125 t4=0 t5=0.1125 t6=0.225 t7=0.3375
.csparam supply={vdd}
.csparam window={window}
.csparam halvings={halvings}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam t7={t7}

* supplies
Vsupply vdd 0 {vdd}
Vcm cm 0 {vdd/2 + cmshift}
Vmid mid 0 {vdd/2}

* clock, first rise at 5 ns
Vclock clk 0 PULSE(0 {vdd} 5n 0.2n 0.2n 100u 200u)

* comparator k: its own differential input about the common mode, references at the
* ladder's ideal taps either side of VDD/2
Vdiff1 diff1 0 0
Einp1 inp1 cm diff1 0 0.5
Einn1 inn1 cm diff1 0 -0.5
Vrefp1 refp1 mid {t1/2}
Vrefn1 refn1 mid {-t1/2}
Xcompare1 inp1 inn1 refp1 refn1 clk outp1 outn1 vdd 0 comparator

Vdiff2 diff2 0 0
Einp2 inp2 cm diff2 0 0.5
Einn2 inn2 cm diff2 0 -0.5
Vrefp2 refp2 mid {t2/2}
Vrefn2 refn2 mid {-t2/2}
Xcompare2 inp2 inn2 refp2 refn2 clk outp2 outn2 vdd 0 comparator

Vdiff3 diff3 0 0
Einp3 inp3 cm diff3 0 0.5
Einn3 inn3 cm diff3 0 -0.5
Vrefp3 refp3 mid {t3/2}
Vrefn3 refn3 mid {-t3/2}
Xcompare3 inp3 inn3 refp3 refn3 clk outp3 outn3 vdd 0 comparator

Vdiff4 diff4 0 0
Einp4 inp4 cm diff4 0 0.5
Einn4 inn4 cm diff4 0 -0.5
Vrefp4 refp4 mid {t4/2}
Vrefn4 refn4 mid {-t4/2}
Xcompare4 inp4 inn4 refp4 refn4 clk outp4 outn4 vdd 0 comparator

Vdiff5 diff5 0 0
Einp5 inp5 cm diff5 0 0.5
Einn5 inn5 cm diff5 0 -0.5
Vrefp5 refp5 mid {t5/2}
Vrefn5 refn5 mid {-t5/2}
Xcompare5 inp5 inn5 refp5 refn5 clk outp5 outn5 vdd 0 comparator

Vdiff6 diff6 0 0
Einp6 inp6 cm diff6 0 0.5
Einn6 inn6 cm diff6 0 -0.5
Vrefp6 refp6 mid {t6/2}
Vrefn6 refn6 mid {-t6/2}
Xcompare6 inp6 inn6 refp6 refn6 clk outp6 outn6 vdd 0 comparator

Vdiff7 diff7 0 0
Einp7 inp7 cm diff7 0 0.5
Einn7 inn7 cm diff7 0 -0.5
Vrefp7 refp7 mid {t7/2}
Vrefn7 refn7 mid {-t7/2}
Xcompare7 inp7 inn7 refp7 refn7 clk outp7 outn7 vdd 0 comparator

* held state before each decision: every OUTP low
.nodeset v(outp1)=0 v(outp2)=0 v(outp3)=0 v(outp4)=0 v(outp5)=0 v(outp6)=0 v(outp7)=0
.nodeset v(outn1)={vdd} v(outn2)={vdd} v(outn3)={vdd} v(outn4)={vdd} v(outn5)={vdd} v(outn6)={vdd} v(outn7)={vdd}

.control
set num_threads=1

* the seven searches run together, one halving each a transient
foreach k 1 2 3 4 5 6 7
  let low$k = t$k - window
  let high$k = t$k + window
  let broken$k = 0
end

* each step is one decision from the operating point with CLK low; a step whose latch
* is still open 25 ns after the clock edge is run again to 95 ns on the same time steps
repeat $&halvings
  foreach k 1 2 3 4 5 6 7
    let middle = (low$k + high$k)/2
    alter vdiff$k dc = middle
  end
  foreach stop 30n 100n
    tran 0.2n $stop 0 0.2n
    set runplot = "$curplot"
    setplot const
    let last = length({$runplot}.v(outp1)) - 1
    let open = 0
    foreach k 1 2 3 4 5 6 7
      let finalp = {$runplot}.v(outp$k)[last]
      let finaln = {$runplot}.v(outn$k)[last]
      let won$k = (finalp gt 0.8*supply) and (finaln lt 0.2*supply)
      let lost$k = (finaln gt 0.8*supply) and (finalp lt 0.2*supply)
      let open = open + ((won$k or lost$k) eq 0)
    end
    destroy all
    if open eq 0
      break
    end
  end
  foreach k 1 2 3 4 5 6 7
    let middle = (low$k + high$k)/2
    if (won$k or lost$k) eq 0
      let broken$k = 1
    end
    if won$k
      let high$k = middle
    else
      let low$k = middle
    end
  end
end

* a search that ends on the edge of its window, or that met an open latch, has no figure
foreach k 1 2 3 4 5 6 7
  let flip = (low$k + high$k)/2*1000
  if (low$k eq t$k - window) or (high$k eq t$k + window) or broken$k
    echo "flip_mv_$k = nan"
  else
    echo "flip_mv_$k = $&flip"
  end
end
.endc

.end
