* shadowband in TUNE = 1 with CLK at fclk (16 MHz): a wake, the loop's lock from tune's locked control, then the loop held for the ac, step and hd3 runs, and f0 at code 0 on IREF on the same draws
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
* the locked control that tune's bench finds at this corner (a control block run first)
.include benches/tune_lock_find.spice
* the clock's frequency, read there from a source on a node of its own: the table holds the
* lock at 16 MHz alone
vfclk fclkflag 0 dc {fclk}
* pdon: PD high until the wake in the wake's record (and in a lock from a wake), low in
* the lock's record from the table and once the loop is held; stepon:
* the input step only in the step runs
.param pdon = 1
.param stepon = 0
* full: 1 runs the steps and the hd3 tone after the ac runs; 0 (make tuned's mismatch
* samples, --at full=0) stops after the ac runs. Read by the control block from a source
* on a node of its own
.param full = 1
vfull fullflag 0 dc {full}
* wake: 1 reads the wake on IREF first; 0 (the model bench, make tuned's mismatch samples)
* leaves it out, as only the row wake_tune reads it
.param wake = 1
vwake wakeflag 0 dc {wake}

.control
save vout vdd xdut.xtune.vctl xdut.selt
* THE WAKE
* PD falls at 0.5 us; the output settles on IREF (the lock counter hands VBN over 256
* periods, 16 us, after the wake: past every record here). The record ends at 3 us, 1.3 us
* after the slowest wake (1.23 us after PD, tt and ss_cold, sign-off run of c9ad3e5)
let wakev = @vwake[dc]
if wakev > 0.5
  tran 10n 3u
  wrdata tuned_wake.txt v(vout) v(xdut.selt) v(xdut.xtune.vctl)
else
  echo "wake left out: wake = 0, the lock from the table alone"
end
let high = @vdd[dc]
* kept as a string: the resets below leave the transient's vectors behind
set vh = "$&high"
* THE LOCK
* the selects held at the hand-over's state from here on (rsel), so the loop locks as it
* runs in TUNE = 1: through VBN's diode, the replica's tails on VBN
* from the locked control that tune's bench finds at this corner (benches/tune_lock_find.spice,
* run before this block): a record with PD low, the servo's integrator, its output and the
* low-pass at that level (vic), and its inputs p and n at theirs (vicp, vicn). At tt vctl
* came to within 0.05 mV of the level that a lock from a wake reaches at 13 us (3 mV from
* the table's). Locked: vctl's 1 us averages at 2 to 3 us and 3 to 4 us within 1 mV, and
* vctl inside its range (a servo at its rail has stopped, not locked). 1 mV on vctl is
* about 0.75 % of ITUNE and 0.07 % of VBNT, against the plan's lock of VBNT within 1 %
set lockdrift = "99"
alterparam rsel = 1
if $lock_tabled = 1
  alterparam vic = $lock_vctl
  alterparam vicp = $lock_p
  alterparam vicn = $lock_n
  alterparam pdon = 0
  reset
  tran 10n 4u
  meas tran vctl_a avg v(xdut.xtune.vctl) from=2u to=3u
  meas tran vctl_b avg v(xdut.xtune.vctl) from=3u to=4u
  let drift = abs(vctl_b - vctl_a)*1e3
  let moved = (vctl_b - $lock_vctl)*1e3
  echo "vctl_moved_mv = $&moved"
  set lockdrift = "$&drift"
  set vctlv = "$&vctl_b"
end
* not in the table, or unsettled: the loop locks from a wake, as at 13 us it does at every
* corner (vctl keeps a tail of about 2 us at ss_hot: its 1 us averages stood 2.3 mV apart
* at 9 to 10 us and 0.3 mV apart at 12 to 14 us, a run of this deck at ss_hot to 14 us)
if $lockdrift >= 1
  echo "no settled lock from the table: the loop locks from a wake"
  alterparam vic = 0.9
  alterparam vicp = 0.9
  alterparam vicn = 0.9
  alterparam pdon = 1
  reset
  tran 10n 13u
  meas tran vctl_c avg v(xdut.xtune.vctl) from=11u to=12u
  meas tran vctl_d avg v(xdut.xtune.vctl) from=12u to=13u
  let drift = abs(vctl_d - vctl_c)*1e3
  set lockdrift = "$&drift"
  set vctlv = "$&vctl_d"
end
echo "vctl_lock_v = $vctlv"
echo "vctl_drift_mv = $lockdrift"
* HELD: the loop at its locked control, the selects at the hand-over's state, the clock
* stopped, PD low, so each run below starts from the locked operating point
alterparam vic = $vctlv
alterparam vhold = $vctlv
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
* f0 at code 0 untuned on the same draws: the selects moved to IREF, vctl still held (the
* loop's share of f0's mismatch is the spread of the two f0's ratio over the samples)
  alterparam seltune = 0
  reset
  alter vc0 dc = 0
  alter vc1 dc = 0
  op
  let vo = v(vout)
  echo "vout_iref_c0_v = $&vo"
  if abs(vo - $vh/2) < 0.15
    ac dec 200 1meg 100meg
    wrdata ac_iref_c0.txt v(vout)
  else
    echo "operating point off on IREF at code 0"
  end
  alterparam seltune = 1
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
