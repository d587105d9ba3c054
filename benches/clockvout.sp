* shadowband clock at VOUT in TUNE = 1: after the hand-over, VOUT at each code with the input at rest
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
save vout xdut.selt
* step limit 5 ns: at tt the worst tone read 15.06 uV against 14.56 uV at 2 ns (each code's
* tones within 2 uV of the finer run's), in 581 CPU-s against 1,115 s of wall time in a CI
* run of d18cbe0
tran 1n 27.5u 0 5n
wrdata clockvout.txt v(vout) v(xdut.selt)
.endc
.end
