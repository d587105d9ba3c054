shadowband start-up: the constant-gm reference from a supply ramp and from a PD wake

* SUPPLY
* the block's supply ramps from 0 to {vdd} in 50 us; the code pins' drive and the test tail
* hang on the same ramp, the test set's reference on its own supply
vramp vdd 0 pwl(0 0 50u {vdd})
vrefsup vrs 0 {vdd}

* CELLS
.include benches/fixture.spice

* REFERENCE
* 10 uA from the test set through its pfet mirror
xref iref_src vrs bench_iref
viref iref_src iref 0

* POWER-DOWN DRIVE
* low through the ramp, high from 80 to 100 us, then the wake; 1 ns edges through 1 kOhm,
* pdb from a kit inverter on the ramping supply, as the control logic's buffer drives it
vpds pds 0 pwl(0 0 80u 0 80.001u {vdd} 100u {vdd} 100.001u 0)
rpds pds pd 1k
xi1p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n pdb pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE PINS
* code 3, every unit's tail gate on VBNU: the heaviest load the reference charges at a wake;
* EN through 10 kOhm from the ramping supply, ENB through 10 kOhm to VSS
xre0 vdd en0 0 sky130_fd_pr__res_high_po w=1 l=29
xre1 vdd en1 0 sky130_fd_pr__res_high_po w=1 l=29
xre2 vdd en2 0 sky130_fd_pr__res_high_po w=1 l=29
xre3 vdd en3 0 sky130_fd_pr__res_high_po w=1 l=29
xrb0 enb0 0 0 sky130_fd_pr__res_high_po w=1 l=29
xrb1 enb1 0 0 sky130_fd_pr__res_high_po w=1 l=29
xrb2 enb2 0 0 sky130_fd_pr__res_high_po w=1 l=29
xrb3 enb3 0 0 sky130_fd_pr__res_high_po w=1 l=29

* BLOCKS
* the bias block and fbamp, which holds Rb and loads VBNU with its eight tail gates; node 1
* stands at VCM through 1 kOhm, with no signal
* mode TUNE = 0: IREF's switch on pdb, ITUNE's off; with no tune cell here its node rests on the dump diode
xbias iref itune pdb 0 pd pdb vbn vbnu vcm vcmr rbt rbb vdd 0 bias
xfb v1 vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb vdd 0 fbamp
xrs vcm v1 0 sky130_fd_pr__res_high_po w=1 l=2
* VF's next stage: gx's input pair, lvt W 3 L 0.5, VF against VCMR, tail on VBN
xg1 vdd vf gxs 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg2 vdd vcmr gxs 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg3 gxs vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TEST TAIL
* a unit's tail as gm_unit has it, the bench's own: two W 10 L 1 fingers through its gate
* switch, under a copy of the unit's pair halves and pfet diodes, so its VDS is the real
* one; vtu reads it
xsu  ug vdd vbnu 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtua tu ug 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtub tu ug 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtu  tus tu 0
xup1a up1 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1b up1 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2a up2 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2b up2 vcm tus 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xud1a up1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xud1b up1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xud2a up2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xud2b up2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

.control
save vdd pd vbnu vcm vtu#branch vramp#branch viref#branch
tran 5n 130u 0 20n
let it = vtu#branch
* SETTLED LEVELS
* before power-down (75 to 80 us) and at the end (125 to 130 us)
meas tran iset_ramp avg it from=75u to=80u
meas tran iset_wake avg it from=125u to=130u
meas tran i_ramp_end find it at=50u
meas tran i_wake_1us find it at=101u
meas tran i_wake_3us find it at=103u
meas tran ipd_tail avg it from=95u to=100u
meas tran idd_pd avg vramp#branch from=95u to=100u
* SETTLING
* the last time the tail current stands outside 2% of its settled level, from the ramp's end
* to PD's rise and from PD's fall to the end; zero when it never leaves the band
let out_r = (abs(it - iset_ramp) gt 0.02 * iset_ramp) * (time ge 50u) * (time lt 80u)
let out_w = (abs(it - iset_wake) gt 0.02 * iset_wake) * (time ge 100u)
let t_r = vecmax(out_r * time) - 50u
let t_w = vecmax(out_w * time) - 100u
let startup_ramp_us = (t_r + abs(t_r)) / 2 * 1e6
let startup_wake_us = (t_w + abs(t_w)) / 2 * 1e6
* a reference that never starts settles at nothing (below 2 uA, a tenth of the tail): its
* time then reads the whole window, 30 us
let dead_r = iset_ramp lt 2u
let dead_w = iset_wake lt 2u
let startup_ramp_us = startup_ramp_us * (1 - dead_r) + 30 * dead_r
let startup_wake_us = startup_wake_us * (1 - dead_w) + 30 * dead_w
let startup_us = (startup_ramp_us + startup_wake_us + abs(startup_ramp_us - startup_wake_us)) / 2
* the supply at which the tail current enters the band for good on the ramp (linear in time)
meas tran vdd_set find v(vdd) at=79u
let out_a = (abs(it - iset_ramp) gt 0.02 * iset_ramp) * (time lt 80u)
let t_a = vecmax(out_a * time) / 50u
let t_a = (1 + t_a - abs(1 - t_a)) / 2
let startup_vdd_v = t_a * vdd_set
let t = iset_ramp * 1e6
echo "itail_ua = $&t"
let t = 100 * (i_ramp_end / iset_ramp - 1)
echo "itail_ramp_end_pct = $&t"
let t = 100 * (i_wake_1us / iset_wake - 1)
echo "itail_wake_1us_pct = $&t"
let t = 100 * (i_wake_3us / iset_wake - 1)
echo "itail_wake_3us_pct = $&t"
let t = 100 * (iset_wake / iset_ramp - 1)
echo "itail_wake_vs_ramp_pct = $&t"
let t = ipd_tail * 1e9
echo "itail_pd_na = $&t"
echo "startup_ramp_us = $&startup_ramp_us"
echo "startup_wake_us = $&startup_wake_us"
echo "startup_us = $&startup_us"
echo "startup_vdd_v = $&startup_vdd_v"
.endc
.end
