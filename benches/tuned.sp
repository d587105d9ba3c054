* shadowband in TUNE = 1 with CLK at 16 MHz: a wake, the loop's lock, then the loop held for the ac, step and hd3 runs
.include benches/fixture.spice
.param fclk = 16e6

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
* at rest while the loop locks; after the hold, ac 1 for the ac runs, the 10 mV step (pwl,
* 1 ns edge at 100 ns) for the step runs, then the 50 mVpp tone (vtone) for the hd3 run
vsig sig 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2+0.01*stepon})
vtone sigt sig dc 0 sin(0 0 12meg)
rsig sigt vin 1k

* PINS
* power-down (the operating point is the power-down state), a wake at 0.5 us; codes from 0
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

* KLU: a quarter faster on the whole macro's transient (the noise bench keeps the default)
.option klu

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

* HOLDING SOURCES
.include benches/tune_hold.spice
* pdon: PD high until the wake in the lock's transient, low once the loop is held; stepon:
* the input step only in the step runs
.param pdon = 1
.param stepon = 0
* full: 1 runs the steps and the hd3 tone after the ac runs; 0 (make tuned's mismatch
* samples, --at full=0) stops after the ac runs. Read by the control block from a source
* on a node of its own
.param full = 1
vfull fullflag 0 dc {full}

.control
save vout vdd xdut.xtune.vctl xdut.selt
* THE WAKE AND THE LOCK
* from the wake at 0.5 us the output settles on IREF, and the loop locks on its own line;
* the lock counter hands VBN over 256 periods (16 us) after the wake, past this record, so
* the wake is read on IREF (the hand-over's step is the modes bench's). vctl's last two
* 1 us averages must agree within 1 mV, or the run gives no figure: 1 mV on vctl is about
* 0.75 % of ITUNE and 0.07 % of VBNT, against the plan's lock of VBNT within 1 %. VBNT
* is within 1 % in under 5 us at every corner (tune's bench), but vctl keeps a tail of
* about 2 us at ss_hot: its 1 us averages stood 2.3 mV apart at 9 to 10 us and 0.3 mV
* apart at 12 to 14 us (a run of this deck at ss_hot to 14 us); the record ends at 13 us
tran 10n 13u
* vctl for the datasheet's lock plot
wrdata tuned_wake.txt v(vout) v(xdut.selt) v(xdut.xtune.vctl)
meas tran vctl_a avg v(xdut.xtune.vctl) from=11u to=12u
meas tran vctl_b avg v(xdut.xtune.vctl) from=12u to=13u
let drift = abs(vctl_b - vctl_a)*1e3
let high = v(vdd)[0]
echo "vctl_lock_v = $&vctl_b"
echo "vctl_drift_mv = $&drift"
* kept as strings: the reset below leaves the transient's vectors behind
set vh = "$&high"
set lockdrift = "$&drift"
set vctlv = "$&vctl_b"
* HELD: the loop at its locked control, the selects at the hand-over's state, the clock
* stopped, PD low, so each run below starts from the locked operating point
alterparam vic = $&vctl_b
alterparam vhold = $&vctl_b
alterparam rhold = 1
alterparam ckamp = 0
alterparam pdon = 0
reset
* locked: vctl settled, and inside its range (a servo at its rail has stopped, not locked)
if ($lockdrift < 1) & ($vctlv < $vh - 0.15) & ($vctlv > 0.15)
* ac at each code
  foreach code 0 1 2 3
    let b1 = floor($code/2)
    let b0 = $code - 2*b1
    let c0v = $vh*b0
    let c1v = $vh*b1
    alter vc0 dc = $&c0v
    alter vc1 dc = $&c1v
    op
    let idd = -i(vdd)*1e6
    let vo = v(vout)
    echo "idd_c{$code}_ua = $&idd"
    echo "vout_c{$code}_v = $&vo"
    if abs(vo - $vh/2) < 0.15
      ac dec 200 1meg 100meg
      wrdata ac_tune_c{$code}.txt v(vout)
    else
      echo "operating point off at code $code"
    end
  end
  let fullv = @vfull[dc]
  if fullv < 0.5
    echo "steps and hd3 tone left out: full = 0, the ac runs alone"
  else
* a 10 mV step at each code
  alterparam stepon = 1
  reset
  foreach code 0 1 2 3
    let b1 = floor($code/2)
    let b0 = $code - 2*b1
    let c0v = $vh*b0
    let c1v = $vh*b1
    alter vc0 dc = $&c0v
    alter vc1 dc = $&c1v
    * step limit 2 ns and a 1.3 us record, as the step bench
    tran 0.1n 1.3u 0 2n
    wrdata step_c{$code}.txt v(vout)
  end
* the 50 mVpp tone at the code-0 centre, read from the ac run's peak: at the typical corner
* alone (1.8 V), the row's corner
  alterparam stepon = 0
  reset
  alter vc0 dc = 0
  alter vc1 dc = 0
  if abs($vh - 1.8) < 0.001
  op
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
  * 40 periods at period/128, as the hd3 bench
  let tstop = 40*period
  let tmax = period/128
  alter @vtone[sin] = [ 0 0.025 $&ftone ]
  tran $&tmax $&tstop 0 $&tmax
  wrdata hd3_tone.txt v(vout)
  else
    echo "hd3 tone: run at the typical corner alone"
  end
  end
else
  echo "the loop did not lock (vctl unsettled or at a rail): no figure"
end
.endc
.end
