* shadowband power-down current in TUNE = 1 with CLK running
.include benches/fixture.spice
.param fclk = 16e6

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* power-down throughout (the operating point is the power-down state); code 3
vpd pdr 0 dc {vdd}
rpd pdr pd 1k
vc0 c0r 0 dc {vdd}
rc0 c0r code0 1k
vc1 c1r 0 dc {vdd}
rc1 c1r code1 1k
* mode TUNE = 1; CLK at fclk, 0.5 ns edges, through 1 kOhm, running in power-down too
vtun tunr 0 dc {vdd}
rtun tunr tune 1k
vclk clkr 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
rclk clkr clk 1k

* KLU: a quarter faster on the whole macro's transient (the noise bench keeps the default)
.option klu

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
save vout vdd#branch viref#branch
tran 1n 3u 0 5n
* POWER-DOWN, CLK RUNNING
let ipd = i(viref) - i(vdd)
* two 1 us windows: the record starts at the power-down operating point
meas tran ipd_w1 avg ipd from=1u to=2u
meas tran ipd_w2 avg ipd from=2u to=3u
let t = ipd_w2*1e6
echo "ipd_ua = $&t"
let t = 100*(ipd_w1 - ipd_w2)/ipd_w2
echo "ipd_settle_pct = $&t"
.endc
.end
