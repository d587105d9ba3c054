* shadowband psrr: supply to VOUT at 1 MHz and at each code's centre frequency
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
* the supply carries the ac in the supply runs; the bench reference's own supply (vrs)
* stays quiet, so the ripple reaches the macro through VDD alone
vdd vdd 0 dc {vdd} ac 0
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
* the signal's mid-rail bias comes from its own quiet source; ac 1 in the signal runs only
vsig sig 0 dc {vdd/2} ac 1
rsig sig vin 1k

* PINS
* the code and power-down levels come from quiet sources too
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
save vout vdd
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
  op
  let vo = v(vout)
  echo "vout_c{$code}_v = $&vo"
* an operating point that failed quietly writes no data, so the post script fails
  if abs(vo - $vh/2) < 0.15
* SIGNAL: 1 V ac at the source, the supply quiet; its peak gives the code's centre
    alter @vsig[acmag] = 1
    alter @vdd[acmag] = 0
    ac dec 200 1meg 100meg
    wrdata sig_c{$code}.txt v(vout)
* SUPPLY: 1 V ac on VDD alone, the signal source quiet
    alter @vsig[acmag] = 0
    alter @vdd[acmag] = 1
    ac dec 200 1meg 100meg
    wrdata sup_c{$code}.txt v(vout)
  else
    echo "operating point off at code $code"
  end
end
.endc
.end
