* shadowband hd3: 50 mVpp tone at the code-0 centre frequency
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2} ac 1 sin({vdd/2} 0.025 12meg)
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
save vout vin
op
let vmid = v(vin)
set mid = "$&vmid"
ac dec 200 1meg 100meg
let gain = db(v(vout))
let freq = real(frequency)
let top = vecmax(gain)
let k = 1
let n = length(gain)
while k < n - 1
  if gain[k] = top
    break
  end
  let k = k + 1
end
* parabola through the peak and its neighbours, in log frequency
let x0 = log10(freq[k-1])
let x1 = log10(freq[k])
let x2 = log10(freq[k+1])
let y0 = gain[k-1]
let y1 = gain[k]
let y2 = gain[k+1]
let h = x1 - x0
let xp = x1 + h*(y0 - y2)/(2*(y0 - 2*y1 + y2))
let ftone = 10^xp
echo "$&ftone" > hd3_freq.txt
let period = 1/ftone
* 40 periods at a step of period/128 (the post reads the last 8): at tt -57.50 dBc against
* -57.53 dBc from 120 periods at period/256 (runs on the sign-off deck of b97811e)
let tstop = 40*period
let tmax = period/128
alter @vsig[sin] = [ $mid 0.025 $&ftone ]
tran $&tmax $&tstop 0 $&tmax
wrdata hd3_tone.txt v(vout)
.endc
.end
