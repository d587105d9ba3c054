* tune's block bench surroundings, shared by tune's decks (benches/tune.sp, benches/tune_gm.sp):
* the supply, the macro's bias cell for VCM, the power-down pins, the clock and the chopper's
* phase from ctrl's inverters, the selects, tune itself (xdut), ITUNE's load (a copy of VBN's
* diode and two integrators on it, the probe of the gm the slaves see) and the Cs meter.
* The deck sets the parameters fclk, tck (1/fclk) and tstop (the clock stops high there)
* SUPPLY
vdd vdd 0 {vdd}
* BIAS: the macro's own bias cell for VCM, fed as in the macro by the test set's 10 uA
* through a pfet mirror
.include benches/fixture.spice
vrefsup vrs 0 {vdd}
xref iref_src vrs bench_iref
viref iref_src iref 0
* power-down pins: PD falls at t = 0 with every node at VSS (uic), held at run through
* 10 kOhm, as the control logic's buffers drive them
vpdr pdr 0 dc 0
vpdbr pdbr 0 dc {vdd}
xrpd pdr pd 0 sky130_fd_pr__res_high_po w=1 l=29
xrpdb pdbr pdb 0 sky130_fd_pr__res_high_po w=1 l=29
* mode TUNE = 0 in the bias cell: IREF holds its VBN; tune's ITUNE goes to its own diode copy below
xbias iref itb pdb 0 pd pdb vbn vbnu vcm vcmr rbt rbb vdd 0 bias
* Rb of the bias block's constant-gm reference: in the macro a device of fbamp
xrb rbt rbb 0 sky130_fd_pr__res_high_po w=1 l=39.2
vss vss 0 0

* CLOCK: fclk (16 MHz; the range 14.4 to 17.6 MHz), 0.5 ns edges, through 1 kOhm into two
* of ctrl's inverters (ck), high in the first half of each period, stopped high at tstop
* (the deck sets fclk, tck = 1/fclk, and tstop, the clock's stop)
vclkp clkp 0 pulse({vdd} 0 {tck/2} 0.5n 0.5n {tck/2-0.5n} {tck})
bclk clks 0 v = (time < {tstop}) ? v(clkp) : {vdd}
xrclk clks clki 0 sky130_fd_pr__res_high_po w=2.85 l=7.5
xck1 clki ckn vdd vss ctrl_inv
xck2 ckn ck vdd vss ctrl_inv
* CHOPPER PHASE: ctrl's flip-flop toggles on ck's rise; here a second pulse source at
* fclk/2, 0.5 ns after ck rises, through ctrl's inverters (chp, and chpb one inverter on)
vchp chpp 0 pulse(0 {vdd} 0.6n 0.5n 0.5n {tck-0.5n} {2*tck})
bchp chps 0 v = (time < {tstop}) ? v(chpp) : 0
xrchp chps chpi 0 sky130_fd_pr__res_high_po w=2.85 l=7.5
xcp1 chpi chpn vdd vss ctrl_inv
xcp2 chpn chp vdd vss ctrl_inv
xcp3 chpn chpx vdd vss ctrl_inv
xcp4 chpx chpb vdd vss ctrl_inv

* SELECTS: the hand-over's state (selt high, seli low) from the wake, as ctrl's gates drive
* them through 10 kOhm: ITUNE on the VBN copy below and the replica's tails on that line, so
* the loop closes through VBN's diode as in TUNE = 1. Before the hand-over the macro's loop
* runs in the same way on the replica's own line vbnt (1 pF and a like diode)
vselt seltr 0 dc {vdd}
vseli selir 0 dc 0
xrselt seltr selt 0 sky130_fd_pr__res_high_po w=1 l=29
xrseli selir seli 0 sky130_fd_pr__res_high_po w=1 l=29

* DUT
vamd vdd vddt 0
xdut ck chp chpb pd pdb vcm vbnc seli selt itune mclk vddt vss tune
* mclk's load: a logic gate's input
xml mclk mclkn vdd vss ctrl_inv

* ITUNE'S LOAD: a copy of bias's VBN diode (cascode lvt w 3.4 l 0.5 on vcm over nfet w 10
* l 1), its 2 pF, and two integrators on that line as the next stage, read as a probe of
* the gm the integrators see: inputs +-0.5 mV about VCM (+1 mV and -1 mV differential),
* outputs held at mid-rail. The replica's tails sit on this line too (selt)
vamt itune vbnc 0
xvc vbnc vcm vxc vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
xvd vxc vbnc vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcvb vbnc vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vpp pp vcm dc 0.5m
vpn pn vcm dc -0.5m
xpa pp pn oa vbnc vdd vss ota_int
xpb pn pp ob vbnc vdd vss ota_int
vmo mo 0 dc {vdd/2}
vama oa mo 0
vamb ob mo 0
* Cs METER: a 1 A ac current into each top plate, read by .ac at the operating point of a
* clock stopped high (dc 0: no effect on the transient)
ita 0 xdut.ta dc 0 ac 1
itb 0 xdut.tb dc 0 ac 0

