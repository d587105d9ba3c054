* shadowband hop: wake from power-down, codes through the pins, a step at each
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
* 10 mV steps, 1 ns edges: up at 5 us, down at 6.5, up at 8, down at 9.5
vsig sig 0 pwl(0 {vdd/2} 5u {vdd/2} 5.001u {vdd/2+0.01} 6.5u {vdd/2+0.01} 6.501u {vdd/2}
+ 8u {vdd/2} 8.001u {vdd/2+0.01} 9.5u {vdd/2+0.01} 9.501u {vdd/2})
rsig sig vin 1k

* PINS
* power-down until 1 us
vpd pdr 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pdr pd 1k
* codes: 0, 1 at 6 us, 2 at 7.5 (code1 leads, through 3), 3 at 9, 1 at 10.5,
* 2 at 11 (code0 leads, through 0); 20 ns skew, 1 ns edges
vc0 c0r 0 pwl(0 0 6u 0 6.001u {vdd} 7.5u {vdd} 7.501u 0 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0)
rc0 c0r code0 1k
vc1 c1r 0 pwl(0 0 7.48u 0 7.481u {vdd} 10.5u {vdd} 10.501u 0 11.02u 0 11.021u {vdd})
rc1 c1r code1 1k
* mode TUNE = 0, the clock held low
vclk clkr 0 dc 0
rclk clkr clk 1k
vtun tunr 0 dc 0
rtun tunr tune 1k

* TIME-STEP GUIDES
* flat 0 V sources, each on a node of its own: their corners, every 30 ps for 4.9 ns from
* 0.2 ns after each pin edge, make ngspice step finely where the enable pairs switch, so
* that an EN and ENB overlap shorter than the 1 ns step elsewhere is resolved (the post
* script refuses a crossing it cannot resolve)
vg_wake g_wake 0 pulse(0 0 1.0002u 30p 30p 30p 90p 54)
vg_hop0 g_hop0 0 pulse(0 0 6.0002u 30p 30p 30p 90p 54)
vg_hop1a g_hop1a 0 pulse(0 0 7.4802u 30p 30p 30p 90p 54)
vg_hop1b g_hop1b 0 pulse(0 0 7.5002u 30p 30p 30p 90p 54)
vg_hop2 g_hop2 0 pulse(0 0 9.0002u 30p 30p 30p 90p 54)
vg_hop3 g_hop3 0 pulse(0 0 10.5002u 30p 30p 30p 90p 54)
vg_hop4a g_hop4a 0 pulse(0 0 11.0002u 30p 30p 30p 90p 54)
vg_hop4b g_hop4b 0 pulse(0 0 11.0202u 30p 30p 30p 90p 54)

* KLU: at tt 128 s of user time against 148 s with the default solver, every figure the
* same to the printed digits (runs of both on the deck of 0d93b2a)
.option klu

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
* xctrl's enable pairs, as the fbamp's switches see them, for their EN and ENB overlap
save vout xdut.vbn xdut.vbnu vdd#branch vdd xdut.en0 xdut.en1 xdut.en2 xdut.en3 xdut.enb0 xdut.enb1 xdut.enb2 xdut.enb3
* every node starts at VSS
* step limit 1 ns outside the guides: at tt the ring ratio read 2.0851 against 2.0875 at
* 0.5 ns, the rings' fn within 0.15 %, the overlaps and dead times alike (at 2 ns the rings
* read 0.7 % low: too coarse for the ring finder); runs on the sign-off deck of b97811e
tran 0.2n 12u 0 1n uic
wrdata hop.txt v(vout) v(xdut.vbn) v(xdut.vbnu)
wrdata hop_en.txt v(vdd) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3)
meas tran idd_pd avg i(vdd) from=0.5u to=1u
meas tran idd_c3 avg i(vdd) from=10u to=10.5u
.endc
.end
