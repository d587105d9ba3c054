fbamp feedback amplifier bench

* SUPPLY
vsup vdd 0 {vdd}
* fbamp pin ammeters
vmdd vdd vddfb dc 0
vmss vssfb 0 dc 0

* BIAS: the macro's own bias cell, fed as in the macro by the test set's 10 uA through a
* pfet mirror, so the tails run at the currents they have in the macro at each corner
.include benches/fixture.spice
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0
* power-down pins held at run through 10 kOhm, as the control logic's buffers drive them
vpdr pdr 0 dc 0
vpdbr pdbr 0 dc {vdd}
xrpd pdr pd 0 sky130_fd_pr__res_high_po w=1 l=29
xrpdb pdbr pdb 0 sky130_fd_pr__res_high_po w=1 l=29
* mode TUNE = 0: IREF's switch on pdb, ITUNE's off; with no tune cell here its node rests on the dump diode
xbias iref itune pdb 0 pd pdb vbn vbnu vcm vcmr rbt rbb vdd 0 bias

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
xfb v1 vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb vddfb vssfb fbamp

* NEXT STAGE: GX
* the three integrator cells of the summer's gx, VF against VCMR, their outputs held at
* mid-rail as node 2 holds them
vgxo gxo 0 dc {vdd/2}
xgx1 vf vcmr gxo vbn vdd 0 ota_int
xgx2 vf vcmr gxo vbn vdd 0 ota_int
xgx3 vf vcmr gxo vbn vdd 0 ota_int

* VF IMPEDANCE PROBE
* AC 1 only for the VF impedance runs
iinj 0 vf dc 0 ac 0

.param s0=1 s1=0 s2=0 s3=0 amp=0 ftone=1meg

.control
let pi2 = 2*3.14159265358979

* G is read at 10 MHz, in the band, where VCMR's 10 pF holds R2's return as in the
* filter; at 100 kHz the divider's 12 kOhm would take a part of the units' current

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
ac lin 1 10meg 10meg
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c0 = $&g"
set gc0 = "$&g"
* one unit: G over the VF node resistance
alter vsig ac = 0
alter iinj ac = 1
ac lin 1 10meg 10meg
let gu = $gc0/mag(v(vf)-v(vcmr))*1e6
echo "gu_us = $&gu"
alter vsig ac = 1
alter iinj ac = 0
* VF noise at code 0: the units and R2, from the post script
noise v(vf,vcmr) vsig lin 1 10meg 10meg 1
print all > fbamp_noise_c0.txt

* CODE 1
alterparam s1=1
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c1_ua = $&itail"
echo "vf_offset_c1_mv = $&vos"
ac lin 1 10meg 10meg
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c1 = $&g"
* VF noise at code 1: the units and R2, from the post script
noise v(vf,vcmr) vsig lin 1 10meg 10meg 1
print all > fbamp_noise_c1.txt

* CODE 2
alterparam s2=1
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c2_ua = $&itail"
echo "vf_offset_c2_mv = $&vos"
ac lin 1 10meg 10meg
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c2 = $&g"
* VF noise at code 2: the units and R2, from the post script
noise v(vf,vcmr) vsig lin 1 10meg 10meg 1
print all > fbamp_noise_c2.txt

* CODE 3
alterparam s3=1
reset
op
let itail = i(vmss)*1e6
let vos = (v(vf)-v(vcmr))*1e3
echo "itail_c3_ua = $&itail"
echo "vf_offset_c3_mv = $&vos"
ac lin 1 10meg 10meg
let g = real((v(vf)-v(vcmr))/(v(v1)-v(vcm)))
echo "g_c3 = $&g"
* VF noise at code 3: the units and R2, from the post script
noise v(vf,vcmr) vsig lin 1 10meg 10meg 1
print all > fbamp_noise_c3.txt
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
* VF node at code 3: its admittance against VCMR at 100 MHz, where VCMR's 10 pF holds R2's
* return; the conductance over the capacitance gives the pole, whatever its frequency
alter vsig ac = 0
alter iinj ac = 1
ac lin 1 100meg 100meg
let yvf = 1/(v(vf)-v(vcmr))
let gvf = real(yvf)
let cvf = imag(yvf)/(pi2*100e6)*1e15
let fpm = gvf/(pi2*cvf*1e-15)/1e6
let tau = cvf*1e-6/gvf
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
