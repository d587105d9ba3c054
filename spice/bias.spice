.subckt bias iref itune seli selt pd pdb vbn vbnu vcm vcmr rbt rbb vdd vss
* the layout's row-end dummies (every terminal on vss; in the pfet row on vdd, its well's
* net) and the resistor array's two end dummies (both ends on vss) are left out here

* VBN REFERENCE
* iref switch, closed by seli (TUNE = 0, or the loop not yet handed over), open in
* power-down; lvt: an nfet_01v8 with its source at vbn is near off at ss_cold
* (lvt ss_cold L 0.5: 19 uA/um at vgs 0.8 V)
xsw  iref seli vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ITUNE's switch onto the VBN diode, closed by selt (TUNE = 1 and the loop handed over); ctrl
* makes seli and selt break before make, and VBN holds on its 2 pF meanwhile; as xsw, since
* ITUNE runs 0.65 to 1.6 times IREF over the corners
xswt itune selt vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* while IREF holds VBN, ITUNE goes to a replica of the VBN diode (xmd2 over xmd1, as xm2 over
* xm1), so tune's output stays at VBN's level and in saturation, and the hand-over moves no
* charge onto VBN; the loop runs in both modes
xswd itune seli itd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 itd vcm xd vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmd1 xd itd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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

* VBNU REFERENCE
* constant-gm (beta-multiplier) reference. xg1a/b and the 32 xg2 are the gm_unit pair's
* device (lvt, w 1, l 0.5), each at the pair's 5 uA/um at tt; Rb (a device of fbamp, drawn
* beside R2, on ports rbt and rbb) degenerates the 32, so gm(xg1)*Rb is set by their
* ratio K = 16 (32 devices against 2). The VBNU diode copies the reference's 10 uA and each
* unit's tail twice the diode's, so each half of a unit's pair (w 1, two a side) runs at
* xg1's density and gm, and G = N*gu*R2 goes as R2/Rb.
* Device count and K set G's mismatch: the error is the threshold mismatch of xg1 against
* the 32 over Rb's voltage. With one xg1 against eight (K = 8, about 100 mV on Rb) the unit
* tail's sigma was 8 to 10 % and the ratio's mean - 3 sigma over the 30 samples 1.99; two
* xg1 (sigma(VT) down by sqrt 2) against 32 (K = 16, Rb's voltage up by about a third)
* halve it, for 10 uA more (doc/failures.rst)
* Rb returns through rbb to xg1's source (Kelvin): the switch xgs carries both branches and
* lifts both sources alike, so its drop stays out of gm*Rb
xg1a vgu vgu rbb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1b vgu vgu rbb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_1 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_2 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_3 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_4 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_5 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_6 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_7 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_8 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_9 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_10 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_11 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_12 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_13 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_14 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_15 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_16 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_17 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_18 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_19 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_20 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_21 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_22 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_23 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_24 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_25 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_26 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_27 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_28 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_29 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_30 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_31 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_32 d2 vgu rbt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode: holds the 32 drains at 0.34 V at tt (0.27 to 0.40 V over the locked corners)
* at any supply. Uncascoded, their VDS followed VDD and drain-induced barrier lowering moved
* gm*Rb 2.6% from 1.62 to 1.98 V (tt, with an ideal mirror)
* two of w 8: 0.6 uA/um, VGS a little under xg1's, so d2 sits a little over I*Rc above
* xg1's source
xgca pgu vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgcb pgu vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* its gate bias, from xg1's own branch: 2 x 25 kOhm (the dividers' unit), 0.25 V at tt
xgr1 vc gr vss sky130_fd_pr__res_high_po w=1 l=75.75
xgr2 gr vgu vss sky130_fd_pr__res_high_po w=1 l=75.75
* return switch, open in power-down: 20 uA through it drops 8 mV (nfet tt L 0.15)
xgs  rbb pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 mirror, two of w 10 a side at 0.5 uA/um at L 1 (pfet tt: vsg 1.11 V, gm/ID 13;
* ss_cold: vsg 1.20 V, which leaves the cascode 0.09 V and xg2 0.14 V of VDS above VDSAT)
xgp1a pgu pgu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgp1b pgu pgu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgp2a vc pgu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgp2b vc pgu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy to the VBNU diode, 1:1 (as xgp2a/b): 10 uA at tt, half a unit's tail
xgp3a vbnu pgu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgp3b vbnu pgu vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* power-down: mirror held off, xg1's and xg2's gates at VSS
* pull-up: 41 uA/um at full drive (pfet tt L 0.5, gm/ID 2.1)
xgpu pgu pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down: 220 uA/um at full drive (nfet tt L 0.5, gm/ID 1.2)
xgpd vgu pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* the reference also rests with no current; while vgu is low, su stands high and the
* injector xst4 pulls the mirror's gates down. Once the reference runs, xst2 (xg1's device
* at xg1's gate voltage) holds su at VSS against xst1's 0.73 uA (pfet tt, w 0.42 l 15 fully
* on; 1.3 uA at ff_cold; at l 20 the kit's ss model fails its own check, Pclm < 0). PD opens
* xst1 and holds su at VSS, so in power-down neither branch conducts against the pull-up
* and pull-down above
xst1 su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst2 su vgu vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3 su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst4 pgu su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBNU DIODE
* cascode: replica of a gm_unit pair's side on vcm, two halves of w 1 at the pair's 5 uA/um,
* so xu sits at the unit tails' drain level; xm2's density left xu 40 mV above them, and one
* w 2 device (another width bin) 13 mV above at ss_cold, where the tails' VDS is 77 mV
xm7a vbnu vcm xu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b vbnu vcm xu vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as xm1
xm8  xu vbnu vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull-down: 220 uA/um at full drive (nfet tt L 0.5, gm/ID 1.2)
xpd2 vbnu pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hop decoupling, 10 pF: 25x the 4-unit group's gates (8 tail fingers of w 10, tt
* 5.06 fF/um: 0.4 pF)
xc2a vbnu vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc2b vbnu vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc2c vbnu vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc2d vbnu vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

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
