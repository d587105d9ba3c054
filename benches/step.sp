* shadowband step: 10 mV input step at each code
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
* 10 mV step, 1 ns edge
vsig sig 0 dc {vdd/2} pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2+0.01})
rsig sig vin 1k

* PINS
vpd pdr 0 dc 0
rpd pdr pd 1k
vc0 c0r 0 dc 0
rc0 c0r code0 1k
vc1 c1r 0 dc 0
rc1 c1r code1 1k
* mode TUNE = 0, the clock held low
vclk clkr 0 dc 0
rclk clkr clk 1k
vtun tunr 0 dc 0
rtun tunr tune 1k

* KLU: at tt 49 s of user time against 53 s with the default solver, every settling the
* same to the printed digits (runs of both on the deck of 0d93b2a)
.option klu

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
save vout vdd vdd#branch
op
let high = v(vdd)
set vh = "$&high"
foreach code 0 1 2 3
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  let c0v = $vh*b0
  let c1v = $vh*b1
  alter vc0 dc = $&c0v
  alter vc1 dc = $&c1v
  * step limit 2 ns (25 points a period at 20 MHz): settling at code 0, tt, read 0.2413 us
  * against 0.2406 us at 0.5 ns (run on the sign-off deck of b97811e), for a quarter of the time.
  * Record 1.3 us: the slowest settling is 0.36 us after the step; every code and corner of
  * b97811e's sign-off records and of the tuned deck's at 888cc17, cut at 1.3 us, reads the
  * same settling to 0.1 ns as at 2.3 us
  tran 0.1n 1.3u 0 2n
  wrdata step_c{$code}.txt v(vout)
end
.endc
.end
