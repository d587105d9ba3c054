* shadowband mode changes in TUNE = 1: TUNE 1 to 0 and 0 to 1 at two clock phases, then CLK stopped for 5 us and resumed
.include benches/fixture.spice
.param fclk = 16e6
.param tck = {1/fclk}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* a wake at 0.5 us; code 0
vpd pdr 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pdr pd 1k
vc0 c0r 0 dc 0
rc0 c0r code0 1k
vc1 c1r 0 dc 0
rc1 c1r code1 1k
* TUNE, 1 ns edges: 1 to 0 at 20 us, 1 ns after a CLK rise (320 periods); 0 to 1 at
* 22.03125 us + 1 ns, just after a CLK fall; 1 to 0 at 24.03125 us + 1 ns, after a fall;
* 0 to 1 at 26 us + 1 ns, after a rise
vtun tunr 0 pwl(0 {vdd} 20.001u {vdd} 20.002u 0 22.0323u 0 22.0333u {vdd} 24.0323u {vdd}
+ 24.0333u 0 26.001u 0 26.002u {vdd})
rtun tunr tune 1k
* CLK at fclk, 0.5 ns edges, through 1 kOhm; stopped low from 28.04 us to 33.04 us (the
* test set's clock gated while low, so no edge is cut), then running again
vclk clkf 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
vgate gate 0 pwl(0 1 28.04u 1 28.0401u 0 33.04u 0 33.0401u 1)
bclk clkr 0 v = v(clkf)*v(gate)
rclk clkr clk 1k

* KLU: a quarter faster on the whole macro's transient (the noise bench keeps the default)
.option klu

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
save vout xdut.vbn xdut.seli xdut.selt xdut.mclk
* step limit 5 ns: at tt every figure as at 2 ns within 0.1 % (VBN's lowest average 0.91648
* against 0.91655 of its settled level, the fallback 0.9367 against 0.9358 us, 4 of 4
* changes right), in 641 CPU-s against 1,148 s of wall time in a CI run of d18cbe0; 10 ns
* took longer than 5 (708 CPU-s)
tran 1n 36u 0 5n
wrdata modes.txt v(xdut.vbn) v(xdut.seli) v(xdut.selt) v(xdut.mclk) v(vout)
.endc
.end
