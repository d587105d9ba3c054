* shadowband noise in TUNE = 1: a wake, the loop's lock, then the loop held and the output noise at code 0, 1 to 50 MHz, beside the same with IREF on VBN
.include benches/fixture.spice
.param fclk = 16e6

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT: at rest, ac 1 for the noise runs' gain
vsig sig 0 dc {vdd/2} ac 1
rsig sig vin 1k

* PINS
* power-down (the operating point is the power-down state), a wake at 0.5 us; code 0
vpd pdr 0 dc {vdd*pdon} pwl(0 {vdd*pdon} 0.5u {vdd*pdon} 0.501u 0)
rpd pdr pd 1k
vc0 c0r 0 dc 0
rc0 c0r code0 1k
vc1 c1r 0 dc 0
rc1 c1r code1 1k
* mode TUNE = 1; CLK at fclk, 0.5 ns edges, through 1 kOhm (ckamp: tune_hold.spice)
vtun tunr 0 dc {vdd}
rtun tunr tune 1k
vclk clkr 0 pulse(0 {ckamp} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
rclk clkr clk 1k

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

* HOLDING SOURCES, as in the tuned deck
.include benches/tune_hold.spice
.param pdon = 1

.control
save vout vdd xdut.xtune.vctl
* THE WAKE AND THE LOCK, as in the tuned deck (no KLU: ngspice's .noise refuses it)
tran 10n 13u
meas tran vctl_a avg v(xdut.xtune.vctl) from=11u to=12u
meas tran vctl_b avg v(xdut.xtune.vctl) from=12u to=13u
let drift = abs(vctl_b - vctl_a)*1e3
let high = v(vdd)[0]
echo "vctl_lock_v = $&vctl_b"
echo "vctl_drift_mv = $&drift"
set vh = "$&high"
set lockdrift = "$&drift"
set vctlv = "$&vctl_b"
* HELD: the loop at its locked control, ITUNE selected, the clock stopped, PD low
alterparam vic = $&vctl_b
alterparam vhold = $&vctl_b
alterparam rhold = 1
alterparam rsel = 1
alterparam ckamp = 0
alterparam pdon = 0
reset
if ($lockdrift < 1) & ($vctlv < $vh - 0.15) & ($vctlv > 0.15)
  op
  noise v(vout) vsig dec 50 1meg 50meg 1
  setplot noise2
  let vn = onoise_total*1e6
  echo "vn_tune_uvrms = $&vn"
* the same operating point with IREF on VBN (the selects swapped by their holding sources):
* the noise that tune's line adds
  alter vhst dc = 0
  alter vhsi dc = $vh
  op
  noise v(vout) vsig dec 50 1meg 50meg 1
  setplot noise4
  let vn = onoise_total*1e6
  echo "vn_iref_uvrms = $&vn"
else
  echo "the loop did not lock (vctl unsettled or at a rail): no figure"
end
.endc
.end
