tune bench: lock from a wake, locked gm against K*fclk*Cs, ripple, dead time, missing clock, at fclk
.param fclk = 16e6
.param tck = {1/fclk}
* the clock runs for the whole periods in 24 us (384 at 16 MHz) and stops high a quarter
* period later (mid high phase), so that the operating point after the transient, and the
* one-shot that must time out, are those of a clock stopped high (phase 1 on: Cs's top
* plates on the string's taps). 24 us: the final value (the last 32 periods) five of the
* loop's time constants after the slowest lock (ss_hot: about 9.3 us, the time constant
* about 2.4 us, at 16 MHz; 16 us left it two time constants after the lock)
.param trun = {floor(24e-6*fclk)/fclk}
.param tstop = {trun + 0.25/fclk}
* the clock's frequency and the end of its run, read by the control block
vfk fk 0 dc {fclk}
vtr tr 0 dc {trun}
.include benches/tune_fixture.spice

* tune is a schematic here: besides its labelled nets vbnt and vctl, the figures below read
* its inner nets (p, n, ta, tb, the string's taps, the phases, the one-shots) by their
* schematic names; once tune is drawn, those must be labelled in its top cell
.save v(xdut.vbnt) v(xdut.vctl) v(xdut.vo) v(xdut.p) v(xdut.n) v(xdut.ta) v(xdut.tb)
.save v(xdut.mid) v(xdut.kp) v(xdut.kn) v(xdut.dp) v(xdut.dn) v(vcm) v(ck) v(mclk)
.save v(xdut.c1) v(xdut.c2) v(xdut.vz) v(vdd) v(xdut.ph1) v(xdut.ph2) i(vamd) i(vamt) i(vama) i(vamb)
.save v(xdut.sdi) v(xdut.xrep.tail) v(vbnc) v(xdut.sst) v(xdut.sd1) v(xdut.pf) v(xdut.nf)
* headroom of the slaves' stand-ins on ITUNE's line (the probe xpa, a bench instance of the
* integrator cell): its tails' and its pair's VDS against their VDSAT
.save v(xpa.tail) v(xpa.d1) @m.xpa.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpa.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

.control
let fclk_hz = @vfk[dc]
let trun_s = @vtr[dc]
let tck_s = 1/fclk_hz
let tend = trun_s + 2.5e-6
tran 0.1n $&tend 0 0.5n uic
* vctl and VBNT for the datasheet's lock plot
wrdata tune_lock.txt v(xdut.vctl) v(xdut.vbnt)
* mid-rail, the logic threshold used below
meas tran vddm avg v(vdd) from=1u to=2u
let vh = 0.5 * vddm
* the final values: the last 32 whole clock periods before the stop (2 us at 16 MHz)
let t2 = trun_s
let t1 = t2 - 32*tck_s
* ITUNE, averaged over those periods; its ripple over the last two chopper periods
meas tran itune_a avg i(vamt) from=$&t1 to=$&t2
let itune_ua = 1e6 * itune_a
echo "itune_ua = $&itune_ua"
let tr0 = t2 - 4*tck_s
meas tran itune_pp pp i(vamt) from=$&tr0 to=$&t2
let ripple_ua = 1e6 * itune_pp
echo "itune_ripple_pp_ua = $&ripple_ua"
* lock: the last time ITUNE leaves a band of 1% of its final value (1% of ITUNE is 1% of
* the tails' current; VBN within 1% was about 10% of it). The loop's time constant from the
* same record: the last time it leaves 10%, then 1%, 2.3 time constants apart for an
* exponential settling; the final value's window should open at least five of them after
* the lock (printed as final_after_tau)
let iabs = abs(i(vamt))
let ifin = abs(itune_a)
let lerr = (abs(iabs - ifin) - 0.01 * ifin) * (time lt t2) - 1e-9 * (time ge t2)
meas tran tlock when lerr=0 cross=last
let lerr10 = (abs(iabs - ifin) - 0.1 * ifin) * (time lt t2) - 1e-9 * (time ge t2)
meas tran tlock10 when lerr10=0 cross=last
let lock_us = 1e6 * tlock
echo "lock_us = $&lock_us"
let tau_us = 1e6 * (tlock - tlock10) / 2.303
echo "tau_us = $&tau_us"
let final_after_tau = (t1 - tlock) / (tau_us * 1e-6)
echo "final_after_tau = $&final_after_tau"
meas tran vbnt_fin avg v(xdut.vbnt) from=$&t1 to=$&t2
echo "vbnt_v = $&vbnt_fin"
meas tran vctl_fin avg v(xdut.vctl) from=$&t1 to=$&t2
echo "vctl_v = $&vctl_fin"
meas tran vbnt_pp pp v(xdut.vbnt) from=$&tr0 to=$&t2
let vbnt_ripple_mv = 1e3 * vbnt_pp
echo "vbnt_ripple_pp_mv = $&vbnt_ripple_mv"
meas tran vbnc_pp pp v(vbnc) from=$&tr0 to=$&t2
let vbn_ripple_mv = 1e3 * vbnc_pp
echo "vbn_ripple_pp_mv = $&vbn_ripple_mv"
* the integrators' gm: two probe integrators on ITUNE's diode line, +-1 mV
meas tran ia avg i(vama) from=$&t1 to=$&t2
meas tran ib avg i(vamb) from=$&t1 to=$&t2
let gm_us = 1e6 * (ia - ib) / 2e-3
echo "gm_us = $&gm_us"
* headroom at the locked current: the replica's tail node, the source mirror's output VSD
* (VDD - vbnt) against its diode's VSG, ITUNE's diode line; the probe integrator's tails
* and pair, VDS less VDSAT (its pair's drain d1 is a diode's, at VDD less a VSG)
meas tran vtail avg v(xdut.xrep.tail) from=$&t1 to=$&t2
meas tran vsdi avg v(xdut.sdi) from=$&t1 to=$&t2
meas tran vbnc_v avg v(vbnc) from=$&t1 to=$&t2
let vsg_src_v = vddm - vsdi
let vsd_src_v = vddm - vbnt_fin
echo "rep_tail_v = $&vtail"
echo "vsg_src_v = $&vsg_src_v"
echo "vsd_src_v = $&vsd_src_v"
echo "vbn_copy_v = $&vbnc_v"
meas tran ptail avg v(xpa.tail) from=$&t1 to=$&t2
meas tran pd1 avg v(xpa.d1) from=$&t1 to=$&t2
meas tran tvdsat avg @m.xpa.xmt1.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&t2
meas tran pvdsat avg @m.xpa.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=$&t1 to=$&t2
let tail_margin_mv = 1e3 * (ptail - tvdsat)
let pair_margin_mv = 1e3 * (pd1 - ptail - pvdsat)
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
* K from the string as loaded: charge taps about the mid point against dV
meas tran vkp avg v(xdut.kp) from=$&t1 to=$&t2
meas tran vkn avg v(xdut.kn) from=$&t1 to=$&t2
meas tran vdp avg v(xdut.dp) from=$&t1 to=$&t2
meas tran vdn avg v(xdut.dn) from=$&t1 to=$&t2
meas tran vmid avg v(xdut.mid) from=$&t1 to=$&t2
meas tran vvcm avg v(vcm) from=$&t1 to=$&t2
let dv_mv = 1e3 * (vdp - vdn)
let k_loaded = (vkp - vkn) / 2 / (vdp - vdn)
* the servo's inputs: p against n, averaged (its offset, which Cs's charge sees)
meas tran vpa avg v(xdut.p) from=$&t1 to=$&t2
meas tran vna avg v(xdut.n) from=$&t1 to=$&t2
let pn_mv = 1e3 * (vpa - vna)
echo "pn_mv = $&pn_mv"
* their levels, from which the tuned deck starts its lock (make tune-lock)
echo "p_v = $&vpa"
echo "n_v = $&vna"
let tap_err_mv = 1e3 * (vmid - vvcm)
echo "dv_mv = $&dv_mv"
echo "k_loaded = $&k_loaded"
* K as Cs is charged: the top plates at the end of phase 1 (ck's fall) in the last two
* periods, one of each chopper phase, against dV
let ts1 = t2 - 1.5*tck_s - 0.15n
let ts2 = t2 - 0.5*tck_s - 0.15n
meas tran vta1 find v(xdut.ta) at=$&ts1
meas tran vta2 find v(xdut.ta) at=$&ts2
meas tran vtb1 find v(xdut.tb) at=$&ts1
meas tran vtb2 find v(xdut.tb) at=$&ts2
let k_sampled = (vtb1 + vtb2 - vta1 - vta2) / 4 / (vdp - vdn)
echo "k_sampled = $&k_sampled"
echo "tap_err_mv = $&tap_err_mv"
* supply current of tune (ITUNE included), averaged over 2 us
meas tran idd_a avg i(vamd) from=$&t1 to=$&t2
let idd_ua = 1e6 * idd_a
echo "idd_ua = $&idd_ua"
* dead time: phase 1 falling to phase 2 rising and back, at mid-rail
meas tran td12 trig v(xdut.ph1) val=$&vh fall=last targ v(xdut.ph2) val=$&vh rise=last
meas tran td21 trig v(xdut.ph2) val=$&vh fall=last targ v(xdut.ph1) val=$&vh rise=last
let dead_ns = 1e9 * min(td12, td21)
echo "dead_ns = $&dead_ns"
* missing clock: mclk while the clock runs (from 2 us), and from the stop to mclk high
meas tran mclk_run_max max v(mclk) from=2u to=$&t2
echo "mclk_run_max_v = $&mclk_run_max"
meas tran tmc when v(mclk)=$&vh rise=last
let mclk_us = 1e6 * (tmc - t2 - 0.25*tck_s)
echo "mclk_us = $&mclk_us"
* Cs as built, its top-plate strays included: each top plate's capacitance at 5 GHz, where
* phase 1's switch and the string behind it (1.5 kOhm and more) carry a few percent of the
* current, at the operating point of a clock stopped high (plates on the taps, 0.82 and
* 0.98 V at tt); read after the transient, which the ac sources do not touch
op
ac lin 1 5g 5g
let csa_pf = 1e12 * imag(1 / v(xdut.ta)) / (2 * pi * 5e9)
alter ita acmag=0
alter itb acmag=1
ac lin 1 5g 5g
let csb_pf = 1e12 * imag(1 / v(xdut.tb)) / (2 * pi * 5e9)
let csa2 = ac1.csa_pf
let cs_pf = csa2 + csb_pf
echo "csa_pf = $&csa2"
echo "csb_pf = $&csb_pf"
echo "cs_pf = $&cs_pf"
* the target at the bench's clock
let g_target_us = 1e6 * tran1.k_loaded * tran1.fclk_hz * cs_pf * 1e-12
let g_target_count_us = 1e6 * 8 * tran1.fclk_hz * cs_pf * 1e-12
echo "g_target_us = $&g_target_us"
echo "g_target_count_us = $&g_target_count_us"
let gm_err_pct = 100 * (tran1.gm_us - g_target_us) / g_target_us
echo "gm_err_pct = $&gm_err_pct"
.endc
.end
