.subckt tune ck chp chpb pd pdb vcm vbn seli selt itune mclk vdd vss
* gm tuning cell: a chopped replica of the integrator cell (ota_int itself, on its own tail
* line vbnt) whose transconductance a servo holds equal to a switched-capacitor conductance
*
*   the string gives dV = v(dp) - v(dn) (9.3 mV at tt) and two charge taps kn, kp at
*   -K*dV and +K*dV about its mid point, K = 8 (a count of like res_high_po units, 16
*   against 2); the mid point is held on vcm by a follower
*   the replica's inputs take +dV while chp is high and -dV while chpb is high; its output
*   current goes to p (chp) or to n (chpb), so its offset, mirrors included, enters p and
*   n alike and only their difference is servoed
*   each ck period, phase 2 dumps Csa (charged to kn in phase 1) on p and Csb (charged to
*   kp) on n; the servo holds p and n at one average level, so that over two periods
*     2*gm*dV/fclk = 2*K*dV*(Csa + Csb),   g_rep = K*fclk*Cs
*   Cs = Csa + Csb = 0.88 pF as built (the bench reads it): 113 uS at K = 8 and 16 MHz;
*   the loop locks 3.6% above that at tt, 3.1 to 7.5% over the corners (see SWITCHED
*   CAPACITORS)
*   the servo (a transconductor on n - p into an integrating capacitor) sets vctl through
*   a low-pass (pole 0.48 MHz); vctl sets a degenerated nfet source whose pfet mirror feeds
*   vbnt and, by a like output, ITUNE
*   Cs's charge taps carry 0.6 uA from kp to kn through the switched capacitors, which the
*   string sees, on average, as a resistor across the whole segment kn to kp: every unit's
*   average drop falls alike (dV and K*dV by about 4%, 0.6 uA against the string's 14 uA),
*   and the two currents cancel at the mid point. But the current flows in bursts in
*   phase 1: the replica reads dV's average, drawn down by the bursts, while Cs reads the
*   charge taps at phase 1's end, when the burst has died away and they stand at their
*   unloaded level. K as Cs sees it is then 8.29 at tt (8.36 at ss_hot, 8.22 at ff_cold),
*   3.6% over the count, a ratio of the bursts' average current to the string's
*
* vbnt and vctl are labelled nets (probed by name); vctl may be held by a bench source
* the switches' gates come from the two-phase generator below (ph1 while ck is high, ph2
* while ck is low); dead time measured in the bench: 0.85 ns at tt, 1.41 ns at ss_cold,
* 0.58 ns at ff_cold (a phase's fall to the other's rise at mid-rail, the shorter of the two)

* BIAS
* about 3 uA at tt (1.2 V over 400 kOhm: res_high_po w 0.35, about 970 Ohm/um) into an nfet
* diode, for the follower's and the servo's tails and the missing-clock sinks; on from the
* wake, so it needs no start-up and does not hang on vbnt (a servo whose own tail sat on
* vbnt could not recover once it had driven vbnt to zero)
* series switch, open in power-down (pfet L 0.5)
xbsw bs pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb bs nb vss sky130_fd_pr__res_high_po w=0.35 l=410
* nfet diode w 3 l 2 at 1 uA/um: the copies below (w 1 and w 2 at l 2) take its density
xbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pull-down in power-down (nfet tt L 0.5)
xbpd nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STRING
* 14 uA from VDD to VSS through 2 x 57 kOhm and 32 units of about 330 Ohm (w 4 l 3, heads
* included); kp - mid = 16 units, dp - dn = 2 units: K = 8 as a count of like units, the
* units wide so that their match sets K (body 0.3% a unit at w 4 l 3, 0.1% over 16)
* the taps' impedance (16 units, 5.3 kOhm, and phase 1's switch) settles Cs in phase 1
* (tau 3.2 ns in 28 ns); the current, the largest here after the replica's, is what that
* costs (half of it would leave 6 tau)
xssp st pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrst st kp vss sky130_fd_pr__res_high_po w=1 l=180
xk1 kp k1 vss sky130_fd_pr__res_high_po w=4 l=3
xk2 k1 k2 vss sky130_fd_pr__res_high_po w=4 l=3
xk3 k2 k3 vss sky130_fd_pr__res_high_po w=4 l=3
xk4 k3 k4 vss sky130_fd_pr__res_high_po w=4 l=3
xk5 k4 k5 vss sky130_fd_pr__res_high_po w=4 l=3
xk6 k5 k6 vss sky130_fd_pr__res_high_po w=4 l=3
xk7 k6 k7 vss sky130_fd_pr__res_high_po w=4 l=3
xk8 k7 k8 vss sky130_fd_pr__res_high_po w=4 l=3
xk9 k8 k9 vss sky130_fd_pr__res_high_po w=4 l=3
xk10 k9 k10 vss sky130_fd_pr__res_high_po w=4 l=3
xk11 k10 k11 vss sky130_fd_pr__res_high_po w=4 l=3
xk12 k11 k12 vss sky130_fd_pr__res_high_po w=4 l=3
xk13 k12 k13 vss sky130_fd_pr__res_high_po w=4 l=3
xk14 k13 k14 vss sky130_fd_pr__res_high_po w=4 l=3
xk15 k14 dp vss sky130_fd_pr__res_high_po w=4 l=3
xk16 dp mid vss sky130_fd_pr__res_high_po w=4 l=3
xk17 mid dn vss sky130_fd_pr__res_high_po w=4 l=3
xk18 dn k18 vss sky130_fd_pr__res_high_po w=4 l=3
xk19 k18 k19 vss sky130_fd_pr__res_high_po w=4 l=3
xk20 k19 k20 vss sky130_fd_pr__res_high_po w=4 l=3
xk21 k20 k21 vss sky130_fd_pr__res_high_po w=4 l=3
xk22 k21 k22 vss sky130_fd_pr__res_high_po w=4 l=3
xk23 k22 k23 vss sky130_fd_pr__res_high_po w=4 l=3
xk24 k23 k24 vss sky130_fd_pr__res_high_po w=4 l=3
xk25 k24 k25 vss sky130_fd_pr__res_high_po w=4 l=3
xk26 k25 k26 vss sky130_fd_pr__res_high_po w=4 l=3
xk27 k26 k27 vss sky130_fd_pr__res_high_po w=4 l=3
xk28 k27 k28 vss sky130_fd_pr__res_high_po w=4 l=3
xk29 k28 k29 vss sky130_fd_pr__res_high_po w=4 l=3
xk30 k29 k30 vss sky130_fd_pr__res_high_po w=4 l=3
xk31 k30 k31 vss sky130_fd_pr__res_high_po w=4 l=3
xk32 k31 kn vss sky130_fd_pr__res_high_po w=4 l=3
xrsb kn sb vss sky130_fd_pr__res_high_po w=1 l=180
xssn sb pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mid point: pulled to VSS in power-down, so the whole string rests there
xmpd mid pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MID-POINT FOLLOWER
* holds mid on vcm (gates only, 50 kOhm behind it): the replica runs at the integrators'
* common mode; it carries only the string's mismatch; mid - vcm as the bench reads it:
* -5 mV at tt, +1 mV at ss_hot
* 5-transistor OTA, output to its inverting input; tail 2 uA (w 2 of xbn's w 3)
* pair lvt w 4 l 1: 0.25 uA/um, weak inversion, offset about 2 mV sigma
xfa fd1 vcm ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb mid mid ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet mirror w 2 l 2: vsg about 0.75 V leaves mid's 0.9 V well inside the swing
xfc fd1 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd mid fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xft ft nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.2 pF on mid (nfet lvt gate w 5 l 5, in inversion at 0.9 V): the follower's load
xcm vss mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* REPLICA AND ITS CHOPPER
* the integrator cell itself, its tails on vbr: the replica's own line vbnt while seli is
* high (TUNE = 0, or the loop not yet handed over), the slaves' line VBN while selt is high
xrep ia ib out vbr vdd vss ota_int
* THE REPLICA'S TAIL LINE
* once handed over, the loop closes on the slaves' own line: ITUNE feeds VBN's diode and
* the replica's tails sit on VBN, so that diode and the ITUNE copy are inside the loop and
* their mismatch drops out of f0 (before, the replica on vbnt held its own line's gm, and
* VBN's diode and the copy added about 1.8% of f0 in sigma); vbnt keeps the loop locked
* while TUNE = 0, so that the hand-over meets a locked current
* gates only behind each switch (lvt w 0.42 l 0.5: a 0.65 V level with the gate at VDD);
* ctrl's selects break before make and vbr holds on the tails' gates and its capacitor
xrsi vbr seli vbnt vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst vbr selt vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF (MIM 10 x 10 um) beside the tails' gates (about 0.13 pF): holds vbr through the
* break, and with the switch's few kOhm keeps the chopper's kicks on the tails' drains
* off VBN above about 100 MHz
xcvr vbr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* pull-down in power-down (nfet tt L 0.5): both selects are low there
xrpd vbr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input chopper: gates only behind each switch (transmission gates, n w 0.42, p w 0.84)
* every switch in this cell that passes a mid-rail level is of lvt devices (pfet at its
* least L, 0.35): at ss_cold (1.62 V, -40 C) the 01v8 pair at mid-rail is nearly off
* (each about 0.8 V of gate drive against thresholds near 0.8 V with body effect)
xia1n ia chp dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia1p ia chpb dp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib1n ib chp dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p ib chpb dn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xia2n ia chpb dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia2p ia chp dn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib2n ib chpb dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p ib chp dp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output steering: the replica's current to p while chp is high, to n while chpb is high
* n w 1, p w 2: about 1.5 kOhm, small beside the replica's output resistance (0.8 MOhm);
* of 01v8 devices these left the replica's output cut off at ss_cold: p - n stood at
* -2*K*dV (-137 mV) and the servo at its rail
xsp1n out chp p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p out chpb p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1n out chpb n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1p out chp n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBNT: THE REPLICA'S TAIL LINE
* as bias's VBN diode: cascode replica of an integrator input device on vcm (lvt w 3.4
* l 0.5), over the reference nfet w 10 l 1 at 1 uA/um; the replica's tails (2 x w 7 l 1)
* copy 1.4 times its current, as the integrators' copy VBN
xvc vbnt vcm vx vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xvd vx vbnt vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* decoupling 1 pF: with the diode's 1/gm (about 6 kOhm) a pole at 27 MHz against the
* replica's tail-node kicks at the chopper's edges
xcv vbnt vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* pull-down in power-down (nfet tt L 0.5)
xvpd vbnt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CURRENT SOURCE AND ITS COPY ITUNE
* vctl sets an nfet (w 2 l 2) degenerated by 107 kOhm: 1.25 uA at vctl about 0.85 V (tt),
* in the servo's output range at every corner (a pfet source on vctl needed vctl near 0.4 V,
* where the servo's nfet-input stage runs out of swing); the degeneration sets the loop's
* gain (the nfet's 30 uS to about 7 uS, 57 uA/V at vbnt)
xsn sdi vctl sn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsn sn vss vss sky130_fd_pr__res_high_po w=0.35 l=110
* pfet mirror 1:8:8 at 0.5 uA/um (L 1, vsg about 1.1 V): the diode w 2.5, each output four
* like fingers of w 5, one to vbnt, one to ITUNE: ITUNE equals the vbnt line's current
xsdi sdi sdi vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv1 vbnt sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsv2 vbnt sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsv3 vbnt sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsv4 vbnt sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsi1 itune sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsi2 itune sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsi3 itune sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsi4 itune sdi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* power-down: the mirror's gate to VDD (pfet L 0.5)
xsdpu sdi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHED CAPACITORS
* Cs = Csa + Csb, each about 0.44 pF from its top plate (ta, tb) to VSS, set so that f0 at
* code 0 in TUNE = 1 sits mid-way in 12.4 MHz +-3% over the corners and the crossings; the loop locks the replica at 116.6 uS at tt, where K*fclk*Cs is
* 112.6 uS, and the loop locks 3.6% above it: +3.6% from K as Cs sees it (see the top of
* this file), -0.8% from p - n's offset (-1.1 mV against 2*K*dV), +0.8% not accounted for
* (with the servo pair at w 2 l 1, p - n stood at -2.8 mV at tt and -9 mV at ss_cold).
* With 01v8 switches (Cs 0.882 pF) it locked 5.2% above, 3.7% of it not accounted for, and
* at ss_cold not at all (see the chopper's switches)
*   MIM 11.76 x 11.76 um: about 0.29 pF at tt (two thirds of Cs)
*   nfet lvt gate w 4.22 l 4 (16.9 um2): about 0.12 pF at tt, less at ss, where the plates
*   (0.74 to 0.9 V) leave the lvt channel less inverted, more at ff
*   the switches' junctions and overlaps on the plate: about 33 fF
*   wiring, to come with the layout: bounded at 10 fF a plate (a 20 um metal2 run), 2%
* THE BUDGET OF f0 AT CODE 0 IN TUNE = 1, each term with its sign (f0 follows Cs over
* sqrt(C1*C2), times sqrt(1 + L0), times the locked gm over K*fclk*Cs):
*   MIM: C1 is about 66% MIM and 34% other capacitance (the 0.5 pF load, the next gate,
*   edges), C2 nearly all MIM, so sqrt(C1*C2) moves 0.83 of the cap corner (+-15% on MIM:
*   Cs read 0.768 and 0.990 pF at low and high C against 0.880 with 82% MIM); Cs's MIM share
*   sets how much of it stays in f0
*   R with it: the specification's crossings take R and C low or high together; at low R,
*   L0 falls (G0 0.338 against 0.391 at high R: about -1.9% in f0, the constant-gm
*   reference's, see signoff/pending loop_spread_crossings) and K as Cs sees it falls
*   (k_sampled 8.21 against 8.38: -1%), so f0 falls about 3% at low R and C with a Cs
*   that follows the MIM corner as sqrt(C1*C2) does: with 82% MIM, 11.83 MHz (-4.6%) at
*   ss with low R and C, 85 C, and 12.91 (+4.1%) at ff with high R and C, 85 C, while the
*   locked corners read 12.27 to 12.58 (tuned deck at 44891c3 on the crossings'
*   configuration)
*   gate and junction: follow the process, not the cap corner: a larger gate share makes
*   Cs move less than sqrt(C1*C2) with C, taking back the R terms, but moves f0 with the
*   process: at about 45% gate f0 read 12.19 and 12.51 MHz at those two crossings, but
*   11.97 MHz at ss_hot and 12.84 at ff_hot (-3.4 and +3.5%); at this share (about 27%
*   gate, the MIM two thirds) the tuned deck read, before the last +0.5% on Cs, 12.02
*   (ss, low R and C, 85 C) to 12.64 MHz (ff, high R and C, 85 C) over the crossings and
*   12.15 (ss_hot) to 12.59 MHz (ff_hot) over the locked corners
*   the fixed load: 0.5 pF of C1's, the bench's, which nothing here follows
*   K as Cs sees it: +3.6% at tt (8.29 against 8), 8.21 to 8.38 over corners and crossings
*   the replica's compression at dV: about 1.1 to 0.45% over temperature (dV 9.3 mV)
*   the servo's systematic offset: p - n -1.1 mV at tt (-0.8% of the locked gm), to -5 mV
*   at ss_cold
* phase 1: ta to kn, tb to kp; phase 2: ta to p, tb to n. Transmission gates n w 4 (L 0.15),
* p w 4 (L 0.35), lvt: of 01v8 devices (L 0.15) the pfet was near off at mid-rail at ss_hot
* (1.62 V) and the nfet had 0.25 V of overdrive, but at ss_cold both were near off and Cs
* charged to two thirds of the taps (K as sampled 5.4, the locked gm 37% low); lvt leaves
* phase 2 settling in a few ns and phase 1 in the string's 3 ns at every corner. With n w 1,
* p w 2 (01v8) neither settled in 28 ns at ss_hot (Cs then read 5% short of the taps)
xa1n ta ph1 kn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1p ta ph1b kn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1n tb ph1 kp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1p tb ph1b kp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies on the top plates: half-width devices, source and drain on the plate, gates on
* the complementary phase, take back the channel charge that phase 1's opening leaves
xa1dn ta ph1b ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1dp ta ph1 ta vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1dn tb ph1b tb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1dp tb ph1 tb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2n ta ph2 p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2p ta ph2b p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2n tb ph2 n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2p tb ph2b n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsa ta vss sky130_fd_pr__cap_mim_m3_1 w=11.76 l=11.76
xcsb tb vss sky130_fd_pr__cap_mim_m3_1 w=11.76 l=11.76
xcga vss ta vss vss sky130_fd_pr__nfet_01v8_lvt w=4.22 l=4 ad=1.2238 as=1.2238 pd=9.02 ps=9.02
xcgb vss tb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.22 l=4 ad=1.2238 as=1.2238 pd=9.02 ps=9.02

* SERVO
* p and n: 1.5 pF between them and 1 pF each to VSS. The dumps are differential (land on
* 4 pF); the replica's chopped current is half common mode, and the common-mode sawtooth
* it leaves on p and n moves the replica's output, whose output resistance (gm*Rout 94)
* turns it into an error current in step with the chopper: 0.25 pF to VSS left 60 mV of
* sawtooth and about +5% on the locked gm
xcd p n sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* its inputs through a low-pass each (120 kOhm and the pair's own gates, about 1 pF: 1.3 MHz),
* so that the pair sees p and n's averages, not their clock-rate sawtooth, which its weak-
* inversion tanh would rectify into an offset (with the pair at w 8 l 4 this was 200 kOhm and
* 0.5 pF of nfet gate beside the pair's 0.27 pF)
xrfp p pf vss sky130_fd_pr__res_high_po w=0.35 l=132
xrfn n nf vss sky130_fd_pr__res_high_po w=0.35 l=132
* transconductor on n - p (n: non-inverting): gm too high puts p above n and lowers vo,
* which lowers the source's current; tail 2 uA (w 2 l 2 beside xbn's w 3 l 2)
* pair lvt w 16 l 8 at 0.06 uA/um (weak inversion, gm about 30 uS): its offset is not
* chopped and enters against 2*K*dV (148 mV at tt), so its area sets the servo's share of
* the loop's mismatch: at w 2 l 1, ITUNE's sigma over 8 fixed-seed samples at tt was 9 %
* (0.92 uA); at w 8 l 4 one sigma of the pair (1.86 mV between the halves) moved the locked
* gm 1.4 % and one of the mirror below 1.5 % (make loop-share at 31c3afa); four times the
* area of each halves both. Its gates (about 1 pF) are the input low-pass's capacitor
xsa sd1 nf sst vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb vo pf sst vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pfet mirror w 8 l 4 (0.125 uA/um; w 4 l 2 before, the same density, a quarter of the
* area): the diode side at 0.7 V, vo at 0.9 V, both halves of the pair saturated. A w 1 l 4
* mirror left the diode side near 0.2 V of VDS and p - n at -5.6 mV (tt) and -8 mV (ss_hot);
* w 4 l 2 left -3 and -5 mV, which Cs's charge reads as -2% and -4% on the locked gm
xsc sd1 sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd vo sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xst sst nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* integrating capacitor on vo: 4 pF (two nfet gates w 20 l 12, in inversion over vo's range)
* through 200 kOhm: the zero at 200 kHz takes back the phase of p and n's own pole
* (136 kOhm of switched capacitor on 4 pF differential: 290 kHz); slew 0.5 V/us from the
* wake
xrz vo vz vss sky130_fd_pr__res_high_po w=0.35 l=220
xcoa vss vz vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcob vss vz vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
* low-pass to vctl: 300 kOhm (res_high_po w 0.35) and 1.1 pF to VSS (nfet gate w 13 l 10):
* pole 0.48 MHz, 30 dB at 16 MHz
xrf vo vctl vss sky130_fd_pr__res_high_po w=0.35 l=330
xcf vss vctl vss vss sky130_fd_pr__nfet_01v8 w=13 l=10 ad=3.77 as=3.77 pd=26.58 ps=26.58
* power-down: vo and vctl to VSS (the source off), p and n to VSS (nfet L 0.5)
xvopd vo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpd vctl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppd p pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpd n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TWO-PHASE GENERATOR
* cross-coupled NOR pair from ck, each phase fed back through four more inverters, each
* loaded by 17 fF of gate (nfet w 2 l 1), so one phase closes a set delay before the other
* opens
* the project's gates (ctrl_inv, ctrl_nor2: logic sizes, pfets at L 0.18 for leakage)
xg0 ck ckb vdd vss ctrl_inv
xg1 ckb f2 x1 vdd vss ctrl_nor2
xg2 x1 ph1b vdd vss ctrl_inv
xg3 ph1b ph1 vdd vss ctrl_inv
xg4 ph1 g1 vdd vss ctrl_inv
xg4a g1 g1b vdd vss ctrl_inv
xg4b g1b g1c vdd vss ctrl_inv
xg5 g1c f1 vdd vss ctrl_inv
xg6 ck f1 x2 vdd vss ctrl_nor2
xg7 x2 ph2b vdd vss ctrl_inv
xg8 ph2b ph2 vdd vss ctrl_inv
xg9 ph2 g2 vdd vss ctrl_inv
xg9a g2 g2b vdd vss ctrl_inv
xg9b g2b g2c vdd vss ctrl_inv
xg10 g2c f2 vdd vss ctrl_inv
xgc1 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc2 vss g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc3 vss g1c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc4 vss g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc5 vss g2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc6 vss g2c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MISSING-CLOCK DETECTOR
* two one-shots: c1 is recharged to VDD while ck is high, c2 while ck is low; each runs
* down through a 0.1 uA sink between recharges. A clock stopped at either level lets one
* of them fall past the NAND's threshold: 0.93 us at tt, 1.44 us at ss_hot (bench, clock
* stopped high); at 14.4 MHz a half period takes about 0.04 V off 1.8 V at tt's slope.
* At a wake both start at VSS: mclk high until the clock runs
* recharge pfets w 0.42 l 0.15
xm1p c1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p c2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks: w 0.42 l 8 copies of xbn (w 3 l 2): about 0.1 uA
xm1n c1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2n c2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.1 pF each (MIM 7 x 7 um)
xcm1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcm2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* power-down: c1 to VSS (c2 rests at VDD through xm2p, ck being low), mclk high
xm1pd c1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg c1 c2 mcn vdd vss ctrl_nand2
xmb1 mcn mcb vdd vss ctrl_inv
xmb2 mcb mclk vdd vss ctrl_inv
.ends tune
