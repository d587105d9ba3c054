* shadowband noise: output noise at code 0, 1 to 50 MHz
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2} ac 1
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

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

.control
op
* one summary point, so noise2 holds each device's integrated share
noise v(vout) vsig dec 50 1meg 50meg 1
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
print all > noise_all.txt
* the output noise density, for the datasheet's plot
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
