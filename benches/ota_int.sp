ota_int bench: transconductance, output resistance, delay
* SUPPLY
vdd vdd 0 {vdd}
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
* Rb of the bias block's constant-gm reference: in the macro a device of fbamp; here the
* bench's own kit res_high_po of the same size
xrb rbt rbb 0 sky130_fd_pr__res_high_po w=1 l=39.2
vss vss 0 0
* INPUTS: mid-rail through 1 kOhm
vsig sig 0 dc {vdd/2} ac 1
vref ref 0 dc {vdd/2}
xrp sig ip vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xrn ref inn vss sky130_fd_pr__res_high_po w=2.85 l=7.5
vami ip inp 0
* DUT
vamd vdd vddo 0
xdut inp inn out vbn vddo vss ota_int
* LOAD: next integrator, 2 pF and a gate, held at mid-rail
vamo out oh 0
vo oh 0 dc {vdd/2} ac 0
xcl oh vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xgl vss oh vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NOISE PROBE: the output current read as a voltage, for the noise run alone
hno nno 0 vamo 1
.control
op
* the tail devices by name: xdut is ota_int's schematic, a library cell in every
* configuration (the drawn blocks that hold its copies are extracted as cells of their
* own), also where the model bench runs this deck
let itail_ua = 1e6*(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[id])
let idd_ua = 1e6*i(vamd)
echo "itail_ua = $&itail_ua"
echo "idd_ua = $&idd_ua"
echo "vtail_v = $&v(xdut.tail)"
echo "vd1_v = $&v(xdut.d1)"
ac dec 50 100k 1g
let vd = v(inp) - v(inn)
let ym = i(vamo) / vd
let gmr = real(ym)
let ph = -180 / pi * cph(ym)
let yin = i(vami) / vd
let cin = imag(yin) / (2 * pi * frequency)
meas ac gm_lf find gmr at=100k
meas ac ph20 find ph at=20meg
meas ac ph30 find ph at=30meg
meas ac cin_f find cin at=10meg
let gm_us = 1e6 * gm_lf
let cin_ff = 1e15 * cin_f
let gm_keep = gm_lf
echo "gm_us = $&gm_us"
echo "phase_20mhz_deg = $&ph20"
echo "phase_30mhz_deg = $&ph30"
echo "cin_ff = $&cin_ff"
alter @vsig[acmag] = 0
alter @vo[acmag] = 1
ac dec 50 100k 1g
let yo = -i(vamo)
let go = real(yo)
let co = imag(yo) / (2 * pi * frequency)
meas ac go_lf find go at=100k
meas ac cout_f find co at=10meg
let gm_rout = ac1.gm_keep / go_lf
let cout_ff = 1e15 * cout_f
echo "gm_rout = $&gm_rout"
echo "cout_ff = $&cout_ff"
* NOISE: output noise current density at 10 MHz with the output held at mid-rail;
* the post script keeps the OTA's own devices, not the bench's source resistors
alter @vsig[acmag] = 1
alter @vo[acmag] = 0
noise v(nno) vsig lin 1 10meg 10meg 1
print all > ota_int_noise.txt
.endc
.end
