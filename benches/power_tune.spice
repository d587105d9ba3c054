* shadowband power in TUNE = 1 with CLK running, for the record length of the including deck's parameter record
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
* power-down from the start (dc: the operating point is the power-down state) until 3 us, then
* a wake; code 3 throughout
vpd pdr 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.001u 0)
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

* RECORD
* the including deck's record length, read by the control block from a source on a node
* of its own: to 3.5 us the power-down current alone, to 21.5 us the hand-over and the
* supply current on ITUNE as well
vrecord recordflag 0 dc {record}

.control
save vout xdut.selt xdut.seli xdut.vbn vdd#branch viref#branch
let record = @vrecord[dc]
tran 1n $&record 0 5n
* POWER-DOWN, CLK RUNNING
let ipd = i(viref) - i(vdd)
* two 1 us windows: the record starts at the power-down operating point
meas tran ipd_w1 avg ipd from=1u to=2u
meas tran ipd_w2 avg ipd from=2u to=3u
let t = ipd_w2*1e6
echo "ipd_ua = $&t"
let t = 100*(ipd_w1 - ipd_w2)/ipd_w2
echo "ipd_settle_pct = $&t"
* RUNNING ON ITUNE, CODE 3: the lock counter hands over 256 periods (16 us) after the wake,
* at about 19.1 us; the current over the last microsecond
if record > 21e-6
meas tran idd_run avg i(vdd) from=20.5u to=21.5u
meas tran iref_run avg i(viref) from=20.5u to=21.5u
meas tran selt_end find v(xdut.selt) at=21.5u
meas tran seli_end find v(xdut.seli) at=21.5u
meas tran selt_at when v(xdut.selt)=0.9 rise=1
let t = -idd_run*1e3
echo "idd_c3_ma = $&t"
let t = iref_run*1e6
echo "iref_on_itune_ua = $&t"
echo "selt_end_v = $&selt_end"
echo "seli_end_v = $&seli_end"
let t = (selt_at - 3u)*1e6
echo "handover_us = $&t"
wrdata tune_wake.txt v(vout) v(xdut.selt)
end
.endc
