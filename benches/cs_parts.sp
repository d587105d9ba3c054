tune's Cs by part at the corner: the MIM unit, the nfet gate and the switches' gate and junctions on each top plate
* tune's bench reads Cs whole (its Cs meter: each top plate at 5 GHz, the clock stopped high,
* so phase 1's switches are on and phase 2's off). Here each part of a top plate sits alone,
* at the plate's level in that state, and is read as the meter reads it: driven through
* 1 kOhm at 5 GHz, the current through it over the voltage across it. Plate a stands on the
* charge tap kn, plate b on kp: mid-rail less and more K*dV, which is 0.042 of the supply at
* any corner (the string's units against its whole length, a ratio of like resistors; 75 mV
* at tt, where tune's bench reads 76.6 mV). What the meter sees beyond these parts (the
* string's side of phase 1's switches, through them) is Cs's rest, read by difference

* SUPPLY AND LEVELS
vdd vdd 0 {vdd}
.param vtap = {0.042*vdd}
vkn kn 0 dc {vdd/2 - vtap}
vkp kp 0 dc {vdd/2 + vtap}
* p and n, where phase 2's switches lead: about mid-rail (0.888 and 0.889 V at tt)
vpn pn 0 dc {vdd/2}
* the clock stopped high: ph1 high, ph2 low, and their complements
vph1 ph1 0 dc {vdd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vdd}

* PLATE A ON KN, PLATE B ON KP: each part driven through 1 kOhm (a kit resistor) from a
* source at the plate's level, ac 1, with an ammeter at the part
* the MIM unit, 13.2 x 13.2 um (tune's xcsa, xcsb)
vma sma 0 dc {vdd/2 - vtap} ac 1
xrma sma ama 0 sky130_fd_pr__res_high_po w=1 l=2
vima ama mima 0
xmima mima 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
vmb smb 0 dc {vdd/2 + vtap} ac 1
xrmb smb amb 0 sky130_fd_pr__res_high_po w=1 l=2
vimb amb mimb 0
xmimb mimb 0 sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
* the nfet lvt gate, w 3 l 2.3 (tune's xcga, xcgb)
vga sga 0 dc {vdd/2 - vtap} ac 1
xrga sga aga 0 sky130_fd_pr__res_high_po w=1 l=2
viga aga gatea 0
xcga 0 gatea 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
vgb sgb 0 dc {vdd/2 + vtap} ac 1
xrgb sgb agb 0 sky130_fd_pr__res_high_po w=1 l=2
vigb agb gateb 0
xcgb 0 gateb 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the switches on the plate, as in tune: phase 1's pair (on) to its tap, its two dummies
* (off), phase 2's pair (off) to p or n
vsa ssa 0 dc {vdd/2 - vtap} ac 1
xrsa ssa asa 0 sky130_fd_pr__res_high_po w=1 l=2
visa asa swa 0
xa1n swa ph1 kn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1p swa ph1b kn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1dn swa ph1b swa 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1dp swa ph1 swa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2n swa ph2 pn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2p swa ph2b pn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsb ssb 0 dc {vdd/2 + vtap} ac 1
xrsb ssb asb 0 sky130_fd_pr__res_high_po w=1 l=2
visb asb swb 0
xb1n swb ph1 kp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1p swb ph1b kp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1dn swb ph1b swb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1dp swb ph1 swb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n swb ph2 pn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2p swb ph2b pn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
* the switches' junctions on the plate side: each device's bulk-drain and bulk-source
* capacitance at the operating point (a dummy has both on the plate; phase 1's and phase 2's
* pairs their drains)
let jn = @m.xa1n.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xa2n.msky130_fd_pr__nfet_01v8_lvt[capbd]
let jn = jn + @m.xa1dn.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xa1dn.msky130_fd_pr__nfet_01v8_lvt[capbs]
let jp = @m.xa1p.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xa2p.msky130_fd_pr__pfet_01v8_lvt[capbd]
let jp = jp + @m.xa1dp.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xa1dp.msky130_fd_pr__pfet_01v8_lvt[capbs]
let jbn = @m.xb1n.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xb2n.msky130_fd_pr__nfet_01v8_lvt[capbd]
let jbn = jbn + @m.xb1dn.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xb1dn.msky130_fd_pr__nfet_01v8_lvt[capbs]
let jbp = @m.xb1p.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xb2p.msky130_fd_pr__pfet_01v8_lvt[capbd]
let jbp = jbp + @m.xb1dp.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xb1dp.msky130_fd_pr__pfet_01v8_lvt[capbs]
let cj = 1e12 * (jn + jp + jbn + jbp)
* kept as a string: the ac run makes a plot of its own
set cjv = "$&cj"
ac lin 1 5g 5g
let cs_junction_pf = $cjv
let w = 2 * pi * 5e9
let cs_mim_pf = 1e12 * (imag(i(vima) / v(mima)) + imag(i(vimb) / v(mimb))) / w
let cs_gate_pf = 1e12 * (imag(i(viga) / v(gatea)) + imag(i(vigb) / v(gateb))) / w
let cs_switch_pf = 1e12 * (imag(i(visa) / v(swa)) + imag(i(visb) / v(swb))) / w
* the switches' gate part: their channels and overlaps, the rest of their capacitance
let cs_switch_gate_pf = cs_switch_pf - cs_junction_pf
echo "cs_mim_pf = $&cs_mim_pf"
echo "cs_gate_pf = $&cs_gate_pf"
echo "cs_switch_pf = $&cs_switch_pf"
echo "cs_junction_pf = $&cs_junction_pf"
echo "cs_switch_gate_pf = $&cs_switch_gate_pf"
.endc
.end
