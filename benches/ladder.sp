threshold ladder: each comparator's reference difference against its ideal threshold
.include blocks/quantizer/quantizer.spice

* gain is g of system/coefficients.toml
.param gain=0.21875
.csparam supply={vdd}
.csparam gain={gain}

* supplies, references and inputs, the clock held low
Vsupply vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Vclock clk 0 0

Xdut inp inn clk vrefp 0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn1 outn2 outn3 outn4 outn5 outn6 outn7 vdd 0 quantizer

.control
set num_threads=1
op

* comparator k takes REFP from tap k - 1 and REFN from tap 7 - k
foreach k 1 2 3 4 5 6 7
  let upper = $k - 1
  let lower = 7 - $k
  set upper = "$&upper"
  set lower = "$&lower"
  let error = (v(xdut.tap$upper) - v(xdut.tap$lower) - (2*$k - 8)/7*gain*supply)*1000
  echo "ladder_error_mv_$k = $&error"
end
let ladder = -i(vrefp)*1e6
echo "ladder_ua = $&ladder"
.endc

.end
