* shadowband distortion against amplitude: code 0, a tone at its centre, 50 to 400 mVpp
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
* about mid-rail; its amplitude and frequency are set below
vsig sig 0 dc {vdd/2} ac 1 sin({vdd/2} 0.025 12meg)
rsig sig vin 1k

* PINS
* code 0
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
* the centre, as the hd3 bench finds it; the small-signal response is kept for the
* fundamental's gain against it
ac dec 200 1meg 100meg
wrdata amp_ac.txt v(vout)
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
let x0 = log10(freq[k-1])
let x1 = log10(freq[k])
let x2 = log10(freq[k+1])
let y0 = gain[k-1]
let y1 = gain[k]
let y2 = gain[k+1]
let h = x1 - x0
let xp = x1 + h*(y0 - y2)/(2*(y0 - 2*y1 + y2))
let ftone = 10^xp
echo "$&ftone" > amp_freq.txt
* 120 periods from the operating point, 256 steps a period at most; the post script reads
* the last 8
let period = 1/ftone
let tstop = 120*period
let tmax = period/256
* kept as strings: each transient makes a new current plot, which holds none of these vectors
set fts = "$&ftone"
set tstops = "$&tstop"
set tmaxs = "$&tmax"
foreach mvpp 50 100 150 200 300 400
  let apk = $mvpp/2000
  alter @vsig[sin] = [ $mid $&apk $fts ]
  tran $tmaxs $tstops 0 $tmaxs
  wrdata amp_{$mvpp}mvpp.txt v(vout)
end
.endc
.end
