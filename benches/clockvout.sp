* shadowband clock at VOUT in TUNE = 1: after the hand-over, VOUT at each code with the input at rest, and the supply current on ITUNE at code 3
.include benches/fixture.spice
.param fclk = 16e6

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT at rest, through 1 kOhm
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* a wake at 0.5 us; code 0 until 20 us, then 1, 2 at 22.5 us and 3 at 25 us (1 ns edges)
vpd pdr 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pdr pd 1k
vc0 c0r 0 pwl(0 0 20u 0 20.001u {vdd} 22.5u {vdd} 22.501u 0 25u 0 25.001u {vdd})
rc0 c0r code0 1k
vc1 c1r 0 pwl(0 0 22.5u 0 22.501u {vdd})
rc1 c1r code1 1k
* mode TUNE = 1; CLK at fclk, 0.5 ns edges, through 1 kOhm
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
save vout xdut.selt vdd#branch viref#branch
* step limit 5 ns: at tt the worst tone read 15.06 uV against 14.56 uV at 2 ns (each code's
* tones within 2 uV of the finer run's), in 581 CPU-s against 1,115 s of wall time in a CI
* run of d18cbe0
tran 1n 27.5u 0 5n
wrdata clockvout.txt v(vout) v(xdut.selt)
* RUNNING ON ITUNE, CODE 3: the lock counter hands over 256 periods (16 us) after the wake,
* at about 16.6 us; code 3 from 25 us, its current over the record's last microsecond (the
* slowest step settles in 0.36 us)
meas tran idd_run avg i(vdd) from=26.5u to=27.5u
meas tran iref_run avg i(viref) from=26.5u to=27.5u
meas tran selt_at when v(xdut.selt)=0.9 rise=1
let t = -idd_run*1e3
echo "idd_c3_ma = $&t"
let t = iref_run*1e6
echo "iref_on_itune_ua = $&t"
let t = (selt_at - 0.5u)*1e6
echo "handover_us = $&t"
.endc
.end
