* shadowband mode changes in TUNE = 1: TUNE 1 to 0 and 0 to 1 at two clock phases, then CLK stopped for 5 us and resumed
.include benches/fixture.spice
.param fclk = 16e6
.param tck = {1/fclk}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* PD low throughout (the record starts locked and handed over: see THE LOCKED START); code 0
vpd pdr 0 dc 0
rpd pdr pd 1k
vc0 c0r 0 dc 0
rc0 c0r code0 1k
vc1 c1r 0 dc 0
rc1 c1r code1 1k
* TUNE, 1 ns edges: 1 to 0 at 4 us, 1 ns after a CLK rise (64 periods); 0 to 1 at
* 6.03125 us + 1 ns, just after a CLK fall; 1 to 0 at 8.03125 us + 1 ns, after a fall;
* 0 to 1 at 10 us + 1 ns, after a rise
vtun tunr 0 pwl(0 {vdd} 4.001u {vdd} 4.002u 0 6.0323u 0 6.0333u {vdd} 8.0323u {vdd}
+ 8.0333u 0 10.001u 0 10.002u {vdd})
rtun tunr tune 1k
* CLK at fclk, 0.5 ns edges, through 1 kOhm; stopped low from 12.04 us to 17.04 us (the
* test set's clock gated while low, so no edge is cut), then running again
vclk clkf 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
vgate gate 0 pwl(0 1 12.04u 1 12.0401u 0 17.04u 0 17.0401u 1)
bclk clkr 0 v = v(clkf)*v(gate)
rclk clkr clk 1k

* KLU: a quarter faster on the whole macro's transient (the noise bench keeps the default)
.option klu

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 clk tune shadowband
xload vout 0 bench_load

* THE LOCKED START
* The record starts in the state that a wake with CLK running reaches once the loop has
* locked and the lock counter has handed VBN over (16 us after the wake, clockvout's
* record): tune's servo at the locked control that tune's bench finds at this corner
* (benches/tune_lock_find.spice: vctl, its integrator's output and low-pass, and its
* inputs p and n), the counter's last stage (lock) set, and the missing-clock one-shots
* charged, as a running clock leaves them. The selects then follow from the logic (ITUNE
* on VBN). The counter's other stages take either state: its clock is cut while lock is
* set, and a clear empties it. The chopper's flip-flop (chq) starts high, so that the clock
* stops in the phase that sags VBN more: with chq high VBN's lowest average read 0.889 of
* its settled level and VOUT moved 7.0 mV, with chq low 0.917 and 5.9 mV, which a wake at
* 0.5 us and a 36 us record also read (0.916, 6.0 mV); signoff sim at tt, analog blocks
* extracted, tune and ctrl schematics: both phases on the deck of c31db12, the wake on that
* of 0d93b2a
.include benches/tune_lock_find.spice
vfclk fclkflag 0 dc {fclk}
.include benches/tune_start.spice
.ic v(xdut.xctrl.lock)={vdd} v(xdut.xctrl.lockb)=0
.ic v(xdut.xtune.c1)={vdd} v(xdut.xtune.c2)={vdd}
.ic v(xdut.xctrl.chq)={vdd} v(xdut.xctrl.chq_b)=0

.control
save vout xdut.vbn xdut.seli xdut.selt xdut.mclk
* step limit 5 ns: at tt every figure as at 2 ns within 0.1 % (VBN's lowest average 0.91648
* against 0.91655 of its settled level, the fallback 0.9367 against 0.9358 us, 4 of 4
* changes right), in 641 CPU-s against 1,148 s of wall time in a CI run of d18cbe0 (a 36 us
* record, from a wake); 10 ns took longer than 5 (708 CPU-s). From the locked start the
* record is 20 us, about 250 to 275 CPU-s at tt
* a corner that the table does not hold has no locked start: no record, and the post
* script, finding none, gives no figure
if $lock_tabled = 1
  alterparam vic = $lock_vctl
  alterparam vicp = $lock_p
  alterparam vicn = $lock_n
  reset
  tran 1n 20u 0 5n
  wrdata modes.txt v(xdut.vbn) v(xdut.seli) v(xdut.selt) v(xdut.mclk) v(vout)
else
  echo "no locked control for this corner in benches/tune_lock.spice: no record"
end
.endc
.end
