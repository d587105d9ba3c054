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

* mode TUNE = 0: IREF's switch on pdb, ITUNE's off; with no tune cell here its node rests on the dump diode
xdut iref itune pdb 0 pd pdb vbn vbnu vcm vcmr rbt rbb vdda 0 bias
* Rb of the constant-gm reference: in the macro a device of fbamp; here the bench's own kit
* res_high_po of the same size, four segments in series; the 0 V source reads the
* reference's branch current
xrb1 rbt rbs1 0 sky130_fd_pr__res_high_po w=1 l=8.92
xrb2 rbs1 rbs2 0 sky130_fd_pr__res_high_po w=1 l=8.92
xrb3 rbs2 rbs3 0 sky130_fd_pr__res_high_po w=1 l=8.92
xrb4 rbs3 rbx 0 sky130_fd_pr__res_high_po w=1 l=8.92
vrb rbx rbb 0

* TEST TAILS
* each under a copy of its pair and pfet diodes, so its VDS is the real one;
* the 0 V source reads its current
* integrator tail, as ota_int: two W 7 L 1 fingers
.subckt tail_int vbn vcm vs
xtia ti vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtib ti vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
vti  tis ti 0
xtp1 tp1 vcm tis 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 tp1 vcm tis 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 tp2 vcm tis 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp4 tp2 vcm tis 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtd1 tp1 tp1 vs vs sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xtd2 tp2 tp2 vs vs sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends tail_int
* unit tail, as gm_unit: two W 10 L 1 fingers through its gate switch, under two pair
* halves of w 1 a side and their pfet diodes (two w 3.5 a side)
.subckt tail_unit vbnu vcm vs
xsu  ug vs vbnu 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtua tu ug 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtub tu ug 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtu  tus tu 0
xup1a up1 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1b up1 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2a up2 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2b up2 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xud1a up1 up1 vs vs sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xud1b up1 up1 vs vs sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xud2a up2 up2 vs vs sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xud2b up2 up2 vs vs sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends tail_unit

* VBN LOAD
* one integrator tail under its pair; the four other integrator tails (the core's second
* and the summer's three gx cells) and the two ota_gd tails (W 10.5) as gates
xint vbn vcm vddb tail_int
vtl dl 0 0.3
xt2a dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt2b dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt3a dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt3b dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt5a dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt5b dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt6a dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt6b dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xt4 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
xt7 dl vbn 0 0 sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58

* VBNU LOAD
* groups 1, 1, 2 on; the 4-unit group switched on at 15 us
* one unit's tail under its pair, the other units' tails (two fingers each) as gates
xunit vbnu vcm vddb tail_unit
xu2a dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu2b dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu3a dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu3b dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu4a dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu4b dl vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu5a dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu5b dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu6a dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu6b dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu7a dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu7b dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu8a dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xu8b dl tg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* group switch: transmission gate, gates held at vss when off
vens ens 0 pwl(0 0 15u 0 15.001u {vdd})
rens ens en 1k
xi2p enb en vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n enb en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn vbnu en tg 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp vbnu enb tg vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd tg enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY SPREAD
* the block again at 1.62 V and at 1.98 V, running, each with its own reference and the same
* real tails, so the tails' currents against IREF read at both ends of the supply range. The
* unit tail follows the constant-gm reference, not IREF: its ratio to IREF is printed as the
* integrator's is, and its change over the supply is the reference's own
.subckt spread vs
ibref pgr 0 10u
xpr  pgr pgr vs vs sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpm  mo pgr vs vs sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
viref mo iref 0
* running: pd low through 1 kOhm, pdb from a kit inverter
rpd 0 pd 1k
xi1p pdb pd vs vs sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n pdb pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mode TUNE = 0: IREF's switch on pdb, ITUNE's off; with no tune cell here its node rests on the dump diode
xb iref itune pdb 0 pd pdb vbn vbnu vcm vcmr rbt rbb vs 0 bias
xrb1 rbt rbs1 0 sky130_fd_pr__res_high_po w=1 l=8.92
xrb2 rbs1 rbs2 0 sky130_fd_pr__res_high_po w=1 l=8.92
xrb3 rbs2 rbs3 0 sky130_fd_pr__res_high_po w=1 l=8.92
xrb4 rbs3 rbb 0 sky130_fd_pr__res_high_po w=1 l=8.92
xint vbn vcm vs tail_int
xunit vbnu vcm vs tail_unit
.ends spread
vlo vlo 0 1.62
xlo vlo spread
vhi vhi 0 1.98
xhi vhi spread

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
meas tran itail_int avg v.xint.vti#branch from=14u to=14.8u
meas tran itail_unit avg v.xunit.vtu#branch from=14u to=14.8u
meas tran vtail_int find v(xint.ti) at=14.8u
meas tran vtail_unit find v(xunit.tu) at=14.8u
* SUPPLY SPREAD
meas tran iref_lo avg v.xlo.viref#branch from=14u to=14.8u
meas tran int_lo avg v.xlo.xint.vti#branch from=14u to=14.8u
meas tran unit_lo avg v.xlo.xunit.vtu#branch from=14u to=14.8u
meas tran iref_hi avg v.xhi.viref#branch from=14u to=14.8u
meas tran int_hi avg v.xhi.xint.vti#branch from=14u to=14.8u
meas tran unit_hi avg v.xhi.xunit.vtu#branch from=14u to=14.8u
meas tran vpin find v(iref) at=14.8u
meas tran vxn find v(xdut.xn) at=14.8u
meas tran vxu find v(xdut.xu) at=14.8u
meas tran vpgu find v(xdut.pgu) at=14.8u
meas tran vgu find v(xdut.vgu) at=14.8u
meas tran vd2 find v(xdut.d2) at=14.8u
meas tran vrbt find v(rbt) at=14.8u
meas tran vrbb find v(rbb) at=14.8u
meas tran irb avg i(vrb) from=14u to=14.8u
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
* constant-gm reference: its branch current (Rb's), the VDS of its degenerated devices and of
* their cascode, the VSD of its copy to VBNU, and the level of its return
let t = irb * 1e6
echo "iref_gm_ua = $&t"
echo "vgu_v = $&vgu"
let t = vd2 - vrbt
echo "vds_xg2_v = $&t"
let t = vpgu - vd2
echo "vds_xgc_v = $&t"
let t = vddv - vbnu_f
echo "vsd_copy_v = $&t"
let t = vrbb * 1e3
echo "vrbb_mv = $&t"
let t = itail_int * 1e6
echo "itail_int_ua = $&t"
let t = itail_unit * 1e6
echo "itail_unit_ua = $&t"
echo "vtail_int_v = $&vtail_int"
echo "vtail_unit_v = $&vtail_unit"
let t = itail_int / iref_on
echo "ratio_int = $&t"
let t = itail_unit / iref_on
echo "ratio_unit = $&t"
let t = iref_lo * 1e6
echo "iref_1v62_ua = $&t"
let t = int_lo * 1e6
echo "itail_int_1v62_ua = $&t"
let t = unit_lo * 1e6
echo "itail_unit_1v62_ua = $&t"
let rint_lo = int_lo / iref_lo
echo "ratio_int_1v62 = $&rint_lo"
let runit_lo = unit_lo / iref_lo
echo "ratio_unit_1v62 = $&runit_lo"
let t = iref_hi * 1e6
echo "iref_1v98_ua = $&t"
let t = int_hi * 1e6
echo "itail_int_1v98_ua = $&t"
let t = unit_hi * 1e6
echo "itail_unit_1v98_ua = $&t"
let rint_hi = int_hi / iref_hi
echo "ratio_int_1v98 = $&rint_hi"
let runit_hi = unit_hi / iref_hi
echo "ratio_unit_1v98 = $&runit_hi"
* change of each ratio from 1.62 to 1.98 V, against its mean
let t = 200 * (rint_hi - rint_lo) / (rint_hi + rint_lo)
echo "int_supply_pct = $&t"
let t = 200 * (runit_hi - runit_lo) / (runit_hi + runit_lo)
echo "unit_supply_pct = $&t"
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
