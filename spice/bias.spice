.subckt bias iref pd pdb vbn vbnu vcm vcmr vdd vss

* VBN REFERENCE
* iref switch, open in power-down; lvt: an nfet_01v8 with its source at vbn is near off at ss_cold
* (lvt ss_cold L 0.5: 19 uA/um at vgs 0.8 V)
xsw  iref pdb vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode: replica of an OTA input device on vcm, so xn sits at the tails' drain level
* gm/ID 16 at L 0.5 (lvt tt: 2.93 uA/um) -> 10 uA on w 3.4
* kept in place of a wide-swing cascode bias: the tails are single devices whose VDS follows
* VCM; a cascode gate held apart from VCM moved the integrator tail 3.4% from 1.62 to 1.98 V
* (5.3% at ss_cold), this replica 0.1%
xm2  vbn vcm xn vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
* reference, 1 uA/um at L 1 (tt: vgs 0.65 V, gm/ID 17.3, gm/gds 199)
xm1  xn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull-down: 220 uA/um at full drive (nfet tt L 0.5, gm/ID 1.2)
xpd1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* filter, 2 pF
xc1  vbn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* VBNU COPY
* copy at the reference's own width: w 5 copies 6% low (kit width bins)
xm3  xc vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as xm2
xm4  pg vcm xc vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
* 1:1, 1 uA/um at L 1 (pfet tt: vsg 1.18 V, gm/ID 10.1; ss_cold: vsg 1.28 V)
xm5  a5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6  a6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide-swing cascodes, gates at vss: equal current and gate, so a5 = a6 at any supply and
* xm6 copies at xm5's VSD (VDD - VSGc); the diode's gate is taken at the cascode's drain,
* so the input branch keeps the headroom of a simple mirror. Copy VSD 0.28 V at ss_cold,
* input cascode VSD 0.34 V at ff_hot; unit tail 0.3% from 1.62 to 1.98 V at tt, 1.3% uncascoded
xm5c pg vss a5 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm6c vbnu vss a6 vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror off in power-down
* pull-up: 41 uA/um at full drive (pfet tt L 0.5, gm/ID 2.1)
xpu1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBNU REFERENCE
* cascode: replica of the gm_unit pair on vcm, both its halves (w 1 each, 5 uA/um), so xu sits
* at the unit tails' drain level; xm2's density left xu 40 mV above them, and one w 2 device
* (another width bin) 13 mV above at ss_cold, where the tails' VDS is 77 mV
xm7a vbnu vcm xu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b vbnu vcm xu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as xm1
xm8  xu vbnu vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull-down: 220 uA/um at full drive (nfet tt L 0.5, gm/ID 1.2)
xpd2 vbnu pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hop decoupling, 5 pF: 25x the 4-unit group's gates (4 x w 10, tt 5.06 fF/um: 0.2 pF)
xc2a vbnu vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc2b vbnu vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* VCMR DIVIDER
* 2 x 50 kOhm: Thevenin 25 kOhm, 18 uA; unit 25 kOhm (325 Ohm/sq, w 1, l 75.75)
* switches about 0.3 kOhm each, p and n alike
* 86 uA/um at full drive (pfet tt L 0.25, gm/ID 1.8); L 0.15 leaks 4.6 nA/um at ff_hot
xsp1 ta pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr1  ta r1 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr2  r1 vcmr vss sky130_fd_pr__res_high_po w=1 l=75.75
xr3  vcmr r3 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr4  r3 tb vss sky130_fd_pr__res_high_po w=1 l=75.75
* 330 uA/um at full drive (nfet tt L 0.25, gm/ID 1.1)
xsn1 tb pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-down: 220 uA/um at full drive (nfet tt L 0.5, gm/ID 1.2)
xpd3 vcmr pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 pF, split between the rails
xc3a vcmr vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc3b vcmr vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc3c vcmr vdd sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc3d vcmr vdd sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* VCM DIVIDER
* gates only: 2 x 100 kOhm, Thevenin 50 kOhm, 9 uA
* as xsp1, half width for half the current
xsp2 tc pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr5  tc r5 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr6  r5 r6 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr7  r6 r7 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr8  r7 vcm vss sky130_fd_pr__res_high_po w=1 l=75.75
xr9  vcm r9 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr11 r10 r11 vss sky130_fd_pr__res_high_po w=1 l=75.75
xr12 r11 td vss sky130_fd_pr__res_high_po w=1 l=75.75
* as xsn1
xsn2 td pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down: 220 uA/um at full drive (nfet tt L 0.5, gm/ID 1.2)
xpd4 vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 pF, split between the rails
xc4a vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4b vcm vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bias
