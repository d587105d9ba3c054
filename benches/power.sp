* shadowband power: code 3 running, then power-down
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0

* INPUT
vsig sig 0 dc {vdd/2}
rsig sig vin 1k

* PINS
* power-down from 3 us in the transient; the operating point after it takes the dc level,
* PD high, for the breakdown by branch
vpd pdr 0 dc {vdd} pwl(0 0 3u 0 3.001u {vdd})
rpd pdr pd 1k
vc0 c0r 0 dc {vdd}
rc0 c0r code0 1k
vc1 c1r 0 dc {vdd}
rc1 c1r code1 1k

* MACRO AND LOAD
xdut vdd 0 vin vout iref pd code0 code1 shadowband
xload vout 0 bench_load

.control
save vout vdd#branch viref#branch
tran 1n 63u 0 5n
* RUNNING, CODE 3
meas tran idd_run avg i(vdd) from=2u to=3u
meas tran iref_run avg i(viref) from=2u to=3u
let idd_c3_ma = -idd_run*1e3
let iref_ua = iref_run*1e6
echo "idd_c3_ma = $&idd_c3_ma"
echo "iref_ua = $&iref_ua"
* POWER-DOWN
* PD rises at 3 us; two 15 us windows, 30 to 45 us and 45 to 60 us after it: the figure is
* the later one. Diode-connected nodes creep to their rails with a current falling as 1/t,
* which at tt is still 0.5 nA of 4.5 nA at 30 us; at ff_hot the leakage hides it
let ipd = i(viref) - i(vdd)
meas tran ipd_w1 avg ipd from=33u to=48u
meas tran ipd_w2 avg ipd from=48u to=63u
meas tran idd_pd avg i(vdd) from=48u to=63u
meas tran iref_pd avg i(viref) from=48u to=63u
let t = ipd_w1*1e6
echo "ipd_w1_ua = $&t"
let t = ipd_w2*1e6
echo "ipd_w2_ua = $&t"
let t = 100*(ipd_w1 - ipd_w2)/ipd_w2
echo "ipd_settle_pct = $&t"
let t = ipd_w2*1e6
echo "ipd_ua = $&t"
let t = -idd_pd*1e6
echo "ipd_vdd_ua = $&t"
let t = iref_pd*1e6
echo "ipd_iref_ua = $&t"
* remembered for the operating point's plot
set ipd_tran = $&ipd_w2

* BREAKDOWN
* channel current of the devices that take each branch's current from the VDD or IREF pin,
* from the power-down operating point: in the transient, devices on at near-zero VDS read
* nA of solver error (xpu1 4.7 nA against 30 pA in the operating point, ff_hot); the
* junction and gate-induced leakage of every device is left in the rest
op
let ipd_op = i(viref) - i(vdd)
set pf = msky130_fd_pr__pfet_01v8[id]
* divider switches: the pfets between VDD and the VCMR and VCM dividers
let i_div = @m.xdut.xbias.xsp1.$pf + @m.xdut.xbias.xsp2.$pf
* mirrors: the constant-gm reference's mirror, its copy to VBNU, the pull-up that holds
* them off, and the start-up's sensing pull-up
let i_mir = @m.xdut.xbias.xgp1.$pf + @m.xdut.xbias.xgp2.$pf + @m.xdut.xbias.xgp3a.$pf
let i_mir = i_mir + @m.xdut.xbias.xgp3b.$pf + @m.xdut.xbias.xgpu.$pf + @m.xdut.xbias.xst1.$pf
* IREF switch: all of the IREF pin's current passes it
let i_sw = @m.xdut.xbias.xsw.msky130_fd_pr__nfet_01v8_lvt[id]
* logic: every ctrl pfet whose source is on VDD
let i_logic = @m.xdut.xctrl.xand_n.xpa.$pf + @m.xdut.xctrl.xand_n.xpb.$pf
foreach d xpd1 xpd2 xpd3 xpd4 xc1b xi1 xi2 xi3
  let i_logic = i_logic + @m.xdut.xctrl.{$d}.xp.$pf
end
foreach d xor_n xx1 xx2 xx3
  let i_logic = i_logic + @m.xdut.xctrl.{$d}.xpa.$pf
end
foreach g xg0 xg1 xg2 xg3
  foreach d xe1 xe2 xb1 xb2
    let i_logic = i_logic + @m.xdut.xctrl.{$g}.{$d}.xp.$pf
  end
  foreach d xnen xnenb
    let i_logic = i_logic + @m.xdut.xctrl.{$g}.{$d}.xpa.$pf
  end
end
let t = ipd_op*1e6
echo "ipd_op_ua = $&t"
let t = 100*(ipd_op - $ipd_tran)/$ipd_tran
echo "ipd_op_vs_w2_pct = $&t"
let t = i_div*1e6
echo "ipd_div_ua = $&t"
let t = i_mir*1e6
echo "ipd_mirror_ua = $&t"
let t = i_logic*1e6
echo "ipd_logic_ua = $&t"
let t = i_sw*1e6
echo "ipd_irefsw_ua = $&t"
let t = (ipd_op - i_div - i_mir - i_logic - i_sw)*1e6
echo "ipd_rest_ua = $&t"
.endc
.end
