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
* power-down from 3 us
vpd pdr 0 pwl(0 0 3u 0 3.001u {vdd})
rpd pdr pd 1k
vc0 c0r 0 dc {vdd}
rc0 c0r code0 1k
vc1 c1r 0 dc {vdd}
rc1 c1r code1 1k

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 shadowband
xload vout 0 bench_load

.control
save vout vdd#branch viref#branch
tran 1n 12u 0 5n
meas tran idd_run avg i(vdd) from=2u to=3u
meas tran iref_run avg i(viref) from=2u to=3u
meas tran idd_pd avg i(vdd) from=10u to=12u
meas tran iref_pd avg i(viref) from=10u to=12u
let idd_c3_ma = -idd_run*1e3
let iref_ua = iref_run*1e6
let ipd_ua = (-idd_pd + iref_pd)*1e6
let ipd_vdd_ua = -idd_pd*1e6
let ipd_iref_ua = iref_pd*1e6
echo "idd_c3_ma = $&idd_c3_ma"
echo "iref_ua = $&iref_ua"
echo "ipd_ua = $&ipd_ua"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_iref_ua = $&ipd_iref_ua"
.endc
.end
