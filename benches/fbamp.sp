fbamp feedback amplifier bench
.include spice/fbamp.spice

* SUPPLY
vsup vdd 0 {vdd}
* fbamp pin ammeters
vmdd vdd vddfb dc 0
vmss vssfb 0 dc 0

* BIAS STAND-IN
* 10 uA reference, pfet mirror: 1.24 uA/um at L 1 (pfet tt, VSG 1.19 V)
iref pref 0 dc 10u
xp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 vbnu pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 vcas pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VBNU reference W 10 L 1, wide-swing cascode holds its drain near 0.25 V
xn0 nx vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn1 vbnu vcas nx 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode gate: 9.8 uA/um at L 2, VGS 0.95 V (nfet tt)
xn2 vcas vcas 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM AND VCMR
* two 10 kOhm dividers, 10 pF MIM each
xrc1 vdd vcm 0 sky130_fd_pr__res_high_po w=1 l=29
xrc2 vcm 0 0 sky130_fd_pr__res_high_po w=1 l=29
xcc vcm 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xrr1 vdd vcmr 0 sky130_fd_pr__res_high_po w=1 l=29
xrr2 vcmr 0 0 sky130_fd_pr__res_high_po w=1 l=29
xcr vcmr 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* V1 DRIVE
* 1 kOhm source impedance, referred to VCM
vsig v1s vcm dc 0 ac 1 sin(0 {amp} {ftone})
xrs v1s v1 0 sky130_fd_pr__res_high_po w=1 l=2

* CODE PINS
* DC levels through 10 kOhm
ven0 e0 0 {vdd*s0}
ven1 e1 0 {vdd*s1}
ven2 e2 0 {vdd*s2}
ven3 e3 0 {vdd*s3}
venb0 eb0 0 {vdd*(1-s0)}
venb1 eb1 0 {vdd*(1-s1)}
venb2 eb2 0 {vdd*(1-s2)}
venb3 eb3 0 {vdd*(1-s3)}
xre0 e0 en0 0 sky130_fd_pr__res_high_po w=1 l=29
xre1 e1 en1 0 sky130_fd_pr__res_high_po w=1 l=29
xre2 e2 en2 0 sky130_fd_pr__res_high_po w=1 l=29
xre3 e3 en3 0 sky130_fd_pr__res_high_po w=1 l=29
xrb0 eb0 enb0 0 sky130_fd_pr__res_high_po w=1 l=29
xrb1 eb1 enb1 0 sky130_fd_pr__res_high_po w=1 l=29
xrb2 eb2 enb2 0 sky130_fd_pr__res_high_po w=1 l=29
xrb3 eb3 enb3 0 sky130_fd_pr__res_high_po w=1 l=29

* DUT
xfb v1 vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu vddfb vssfb fbamp

* GX INPUT PAIR STAND-IN
* lvt W 3 L 0.5 pair, VF against VCMR, drains to vdd
xg1 vdd vf gxs 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2 vdd vcmr gxs 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 10 uA tail
xg3 gxs vbnu 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VF IMPEDANCE PROBE
* AC 1 only for the VF impedance runs
iinj 0 vf dc 0 ac 0

.param s0=1 s1=0 s2=0 s3=0 amp=0 ftone=1meg

.control
let pi2 = 2*3.14159265358979

* CODE 0
alterparam s0=1
alterparam s1=0
alterparam s2=0
alterparam s3=0
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c0_ua = $&itail"
echo "vf_offset_c0_mv = $&vos"
ac lin 1 100k 100k
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c0 = $&g"
set gc0 = "$&g"
* one unit: G over the VF node resistance
alter vsig ac = 0
alter iinj ac = 1
ac lin 1 100k 100k
let gu = $gc0/mag(v(vf)-v(vcmr))*1e6
echo "gu_us = $&gu"
alter vsig ac = 1
alter iinj ac = 0

* CODE 1
alterparam s1=1
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c1_ua = $&itail"
echo "vf_offset_c1_mv = $&vos"
ac lin 1 100k 100k
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c1 = $&g"

* CODE 2
alterparam s2=1
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c2_ua = $&itail"
echo "vf_offset_c2_mv = $&vos"
ac lin 1 100k 100k
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c2 = $&g"

* CODE 3
alterparam s3=1
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c3_ua = $&itail"
echo "vf_offset_c3_mv = $&vos"
let vtail = v(xfb.xu7.ns)
echo "vtail_c3_v = $&vtail"
ac lin 1 100k 100k
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c3 = $&g"
* phase of G at code 3
ac lin 1 20meg 20meg
let ph20 = 180/pi*cph((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "phase_20mhz_deg = $&ph20"
ac lin 1 30meg 30meg
let ph30 = 180/pi*cph((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
let delay = -ph30/360/30e6*1e12
echo "phase_30mhz_deg = $&ph30"
echo "delay_30mhz_ps = $&delay"
* V1 load of eight units
ac lin 1 10meg 10meg
let cin = imag(-i(vsig)/(v(v1)-v(vcm)))/(pi2*10e6)*1e15
echo "cin_v1_ff = $&cin"
* VF node at code 3
alter vsig ac = 0
alter iinj ac = 1
ac dec 40 100k 10g
let z = mag(v(vf)-v(vcmr))
let zlf = z[0]
let zp = zlf/sqrt(2)
meas ac fpole when z = zp fall=1
let fpm = fpole/1e6
let cvf = 1/(pi2*fpole*zlf)*1e15
let tau = zlf*cvf*1e-6
echo "vf_pole_mhz = $&fpm"
echo "cout_vf_ff = $&cvf"
echo "r2_cvf_ns = $&tau"
alter iinj ac = 0
alter vsig ac = 1

* HD3 AT CODE 3
* 50 mVpp at 1 MHz, last two periods
alterparam amp=25m
reset
tran 1n 6u 4u
linearize
let vd = v(vf)-v(vcmr)
let w1 = pi2*1e6*time
let a1 = 2*mean(vd*sin(w1))
let b1 = 2*mean(vd*cos(w1))
let a3 = 2*mean(vd*sin(3*w1))
let b3 = 2*mean(vd*cos(3*w1))
let hd3 = 10*log10((a3^2+b3^2)/(a1^2+b1^2))
echo "hd3_fb_c3_dbc = $&hd3"
alterparam amp=0

* IDLE
* every unit off, VBNU live
alterparam s0=0
alterparam s1=0
alterparam s2=0
alterparam s3=0
reset
op
let idle = i(vmdd)*1e9
echo "idle_na = $&idle"
.endc
.end
