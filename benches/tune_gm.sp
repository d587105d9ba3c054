tune bench, locked: the gm the slaves see at the locked tails, from the locked control that tune's bench finds at the corner (a short record for the mismatch samples)
.param fclk = 16e6
.param tck = {1/fclk}
* the clock runs throughout
.param tstop = 1
vfclk fclkflag 0 dc {fclk}
.include benches/tune_fixture.spice

* THE LOCKED START
* the servo's integrator, its output and the low-pass (vic) and its inputs p and n (vicp,
* vicn) at the levels that tune's bench locks to at this corner and clock (the table,
* benches/tune_lock.spice, looked up by benches/tune_lock_find.spice before this deck's
* control block); a sample's mismatch then moves the lock by a few percent of ITUNE, which
* the loop takes up within the record (its time constant is about 0.8 us at tt)
.include benches/tune_lock_find.spice
.param vic = 0.9
.param vicp = 0.9
.param vicn = 0.9
.ic v(xdut.vo)={vic} v(xdut.vz)={vic} v(xdut.vctl)={vic}
.ic v(xdut.p)={vicp} v(xdut.n)={vicn}

.save v(xdut.vctl) i(vamt) i(vama) i(vamb)

.control
if $lock_tabled = 1
  alterparam vic = $lock_vctl
  alterparam vicp = $lock_p
  alterparam vicn = $lock_n
  reset
* 6 us: six of the loop's time constants at tt (0.8 us) before the last 1 us, which is read
  tran 0.1n 6u 0 0.5n
  meas tran vctl_a avg v(xdut.vctl) from=4u to=5u
  meas tran vctl_b avg v(xdut.vctl) from=5u to=6u
  let drift = abs(vctl_b - vctl_a)*1e3
  echo "vctl_drift_mv = $&drift"
* locked: vctl's last two 1 us averages within 1 mV (about 0.75% of ITUNE)
  if drift < 1
    meas tran ia avg i(vama) from=5u to=6u
    meas tran ib avg i(vamb) from=5u to=6u
    let gm_us = 1e6 * (ia - ib) / 2e-3
    echo "gm_us = $&gm_us"
    meas tran itune_a avg i(vamt) from=5u to=6u
    let itune_ua = 1e6 * itune_a
    echo "itune_ua = $&itune_ua"
  else
    echo "the loop did not settle in the record: no figure"
  end
else
  echo "no locked control for this corner and clock in benches/tune_lock.spice: no figure"
end
.endc
.end
