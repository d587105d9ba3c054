* shadowband power: code 3 running, then power-down
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* power-down from 3 us in the transient; the operating point after it takes the dc level,
* PD high
vpd pdr 0 dc {vdd} pwl(0 0 3u 0 3.001u {vdd})
rpd pdr pd 1k
vc0 c0r 0 dc {vdd}
rc0 c0r code0 1k
vc1 c1r 0 dc {vdd}
rc1 c1r code1 1k
* mode TUNE = 0, the clock held low
vclk clkr 0 dc 0
rclk clkr clk 1k
vtun tunr 0 dc 0
rtun tunr tune 1k

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
save vout vdd#branch viref#branch
* step limit 20 ns: the record is static apart from PD's edge, a breakpoint; at tt the
* power-down current read 1.60 nA against 1.87 nA at 5 ns (the two windows' slow decay,
* three decades under the limit), the supply current alike (run on the sign-off deck of
* b97811e), in two fifths of the time
tran 1n 63u 0 20n
* RUNNING, CODE 3
meas tran idd_run avg i(vdd) from=2u to=3u
meas tran iref_run avg i(viref) from=2u to=3u
let idd_c3_ma = -idd_run*1e3
let iref_ua = iref_run*1e6
echo "idd_c3_ma = $&idd_c3_ma"
echo "iref_ua = $&iref_ua"
* POWER-DOWN
* PD rises at 3 us; two 15 us windows, 30 to 45 us and 45 to 60 us after it: the figure is
* the later one. Diode-connected nodes creep to their rails with a current falling as 1/t,
* which at tt is still 0.5 nA of 4.5 nA at 30 us; at ff_hot the leakage hides it
let ipd = i(viref) - i(vdd)
meas tran ipd_w1 avg ipd from=33u to=48u
meas tran ipd_w2 avg ipd from=48u to=63u
meas tran idd_pd avg i(vdd) from=48u to=63u
meas tran iref_pd avg i(viref) from=48u to=63u
let t = ipd_w1*1e6
echo "ipd_w1_ua = $&t"
let t = ipd_w2*1e6
echo "ipd_w2_ua = $&t"
let t = 100*(ipd_w1 - ipd_w2)/ipd_w2
echo "ipd_settle_pct = $&t"
let t = ipd_w2*1e6
echo "ipd_ua = $&t"
let t = -idd_pd*1e6
echo "ipd_vdd_ua = $&t"
let t = iref_pd*1e6
echo "ipd_iref_ua = $&t"
* remembered for the comparison with the operating point below
set ipd_tran = $&ipd_w2

* THE OPERATING POINT WITH PD HIGH
* from the sources alone; in the transient, devices on at near-zero VDS read nA of solver
* error (a pull-up read 4.7 nA against 30 pA in the operating point, ff_hot). The split by
* branch reads devices inside the blocks, so it is a schematic run of its own
* (benches/power_breakdown.sp, make breakdown)
op
let ipd_op = i(viref) - i(vdd)
let t = ipd_op*1e6
echo "ipd_op_ua = $&t"
let t = 100*(ipd_op - $ipd_tran)/$ipd_tran
echo "ipd_op_vs_w2_pct = $&t"
.endc
.end
