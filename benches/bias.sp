shadowband bias

* SUPPLIES
* block supply apart from the bench's own, so i(vdda) is the block's
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* REFERENCE
* 10 uA bench current into a pfet diode, mirrored to the iref pin
ibref pgr 0 10u
xpr  pgr pgr vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpm  mo pgr vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
viref mo iref 0

* POWER-DOWN DRIVE
* 1 kOhm source impedance, 1 ns edge; pdb from a kit inverter
vpds pds 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rpds pds pd 1k
xi1p pdb pd vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n pdb pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut iref pd pdb vbn vbnu vcm vcmr vdda 0 bias

* VBN LOAD
* test tail w 24 at vds 0.3 V, a second at 0.15 V (ss_cold tail drain), the other 52 um of fixed tails
vtest dt 0 0.3
vtlo dtlo 0 0.15
vtl dl 0 0.3
xt0 dt vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xt1 dtlo vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xt2 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xt3 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xt4 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* VBNU LOAD
* groups 1, 1, 2 on; the 4-unit group switched on at 15 us
xu1 dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu2 dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu3 dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu4 dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu5 dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu6 dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu7 dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu8 dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* group switch: transmission gate, gates held at vss when off
vens ens 0 pwl(0 0 15u 0 15.001u {vdd})
rens ens en 1k
xi2p enb en vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n enb en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn vbnu en tg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp vbnu enb tg vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd tg enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMR FEEDBACK CURRENT
* 14 uA peak at 20 MHz from 18 us, through a 1 pF kit capacitor
vinj injs 0 sin(0 0.121 20meg 18u)
viinj injs inj 0
xcinj inj vcmr sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gear: trapezoidal rings on the injection capacitor
.option method=gear
.tran 1n 20u 0 2n

.control
run
* POWER-DOWN
meas tran vddv find v(vdda) at=1u
meas tran ipd_vdd avg i(vdda) from=4u to=4.9u
meas tran ipd_ref avg i(viref) from=4u to=4.9u
let ipd_ua = (ipd_ref - ipd_vdd) * 1e6
let iref_pd_ua = ipd_ref * 1e6
* WAKE
let tpd = vecmax((v(pd) gt vddv / 2) * time)
meas tran vcm_f find v(vcm) at=14.8u
meas tran vcmr_f find v(vcmr) at=14.8u
meas tran vbn_f find v(vbn) at=14.8u
meas tran vbnu_f find v(vbnu) at=14.8u
let win = time lt 14.8u
let t_cm = vecmax((abs(v(vcm) - vcm_f) gt 1m) * win * time) - tpd
let t_cmr = vecmax((abs(v(vcmr) - vcmr_f) gt 1m) * win * time) - tpd
let t_bn = vecmax((abs(v(vbn) - vbn_f) gt 1m) * win * time) - tpd
let t_bnu = vecmax((abs(v(vbnu) - vbnu_f) gt 1m) * win * time) - tpd
let t = (t_cm + t_cmr + abs(t_cm - t_cmr)) / 2
let wake_us = (t + t_bn + abs(t - t_bn)) / 2 * 1e6
meas tran vbn_pk max v(vbn) from=5u to=14.8u
* OPERATING POINT
meas tran idd avg i(vdda) from=14u to=14.8u
meas tran iref_on avg i(viref) from=14u to=14.8u
meas tran itest avg i(vtest) from=14u to=14.8u
meas tran itestlo avg i(vtlo) from=14u to=14.8u
meas tran vpin find v(iref) at=14.8u
meas tran vxn find v(xdut.xn) at=14.8u
meas tran vxu find v(xdut.xu) at=14.8u
* HOP DIP
meas tran vbnu_min min v(vbnu) from=15u to=17.9u
let vbnu_dip_mv = (vbnu_f - vbnu_min) * 1e3
meas tran vbnu_end find v(vbnu) at=17.9u
let hwin = (time gt 15u) * (time lt 17.9u)
* dip area: charge taken from the tails, not set by the decoupling
let dip = (vbnu_end - v(vbnu)) * hwin
meas tran dip_area integ dip from=15u to=17.9u
let vbnu_rec_ns = (vecmax((abs(v(vbnu) - vbnu_end) gt 1m) * hwin * time) - 15.001u) * 1e9
meas tran vbn_hop_pp pp v(vbn) from=15u to=17.9u
* VCMR RIPPLE
meas tran vcmr_pp pp v(vcmr) from=19u to=20u
meas tran iinj_pp pp i(viinj) from=19u to=20u

echo "ipd_ua = $&ipd_ua"
echo "iref_pd_ua = $&iref_pd_ua"
let t = t_cm * 1e6
echo "wake_vcm_us = $&t"
let t = t_cmr * 1e6
echo "wake_vcmr_us = $&t"
let t = t_bn * 1e6
echo "wake_vbn_us = $&t"
let t = t_bnu * 1e6
echo "wake_vbnu_us = $&t"
echo "wake_us = $&wake_us"
echo "vbn_peak_v = $&vbn_pk"
echo "vbn = $&vbn_f"
echo "vbnu = $&vbnu_f"
echo "vcm = $&vcm_f"
echo "vcmr = $&vcmr_f"
let t = (vcm_f - vddv / 2) * 1e3
echo "vcm_err_mv = $&t"
let t = (vcmr_f - vddv / 2) * 1e3
echo "vcmr_err_mv = $&t"
echo "vx_ref = $&vxn"
echo "vxu_ref = $&vxu"
let t = -itest * 1e6
echo "itest_ua = $&t"
let t = -itestlo * 1e6
echo "itest_lo_ua = $&t"
let t = -idd * 1e6
echo "idd_ua = $&t"
let t = iref_on * 1e6
echo "iref_ua = $&t"
echo "viref_v = $&vpin"
let t = (iref_on - idd) * 1e6
echo "itot_ua = $&t"
echo "vbnu_dip_mv = $&vbnu_dip_mv"
echo "vbnu_rec_ns = $&vbnu_rec_ns"
let t = dip_area * 1e9
echo "vbnu_dip_area_mv_us = $&t"
let t = vbn_hop_pp * 1e3
echo "vbn_hop_mv = $&t"
let t = vcmr_pp * 1e3
echo "vcmr_ripple_mvpp = $&t"
let t = iinj_pp * 0.5e6
echo "iinj_pk_ua = $&t"
.endc
.end
