shadowband model: MIM capacitance, Rz and the next stage's gate at the corner
* Each device is driven through 1 kOhm and read as the current through it over the
* voltage across it, at 10 MHz (near the centre frequencies) for the capacitors and at
* 100 kHz for Rz. Two MIM sizes give the area and edge densities, and two Rz lengths the
* body and the contact heads, so the model bench can size any unit and Rz it finds in
* the netlist.

* SUPPLY
vdd vdd 0 {vdd}

* MIM: 10 and 20 um squares, bottom plate on VSS as in the core
vca sca 0 dc 0 ac 1
xrca sca tca 0 sky130_fd_pr__res_high_po w=1 l=2
vmca tca topa 0
xmima topa 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vcb scb 0 dc 0 ac 1
xrcb scb tcb 0 sky130_fd_pr__res_high_po w=1 l=2
vmcb tcb topb 0
xmimb topb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* RZ: the 5.73 um poly of the core at l 4 and l 8, held at mid-rail
vra sra 0 dc {vdd/2} ac 1
xrra sra raa 0 sky130_fd_pr__res_high_po w=1 l=2
vmra raa rzaa 0
xrza rzaa rzab 0 sky130_fd_pr__res_high_po_5p73 l=4
vrab rzab 0 dc {vdd/2}
vrb srb 0 dc {vdd/2} ac 1
xrrb srb rab 0 sky130_fd_pr__res_high_po w=1 l=2
vmrb rab rzba 0
xrzb rzba rzbb 0 sky130_fd_pr__res_high_po_5p73 l=8
vrbb rzbb 0 dc {vdd/2}

* NEXT STAGE'S GATE: nfet_01v8_lvt W 10 L 0.5 at the output's common mode
vg sg 0 dc {vdd/2} ac 1
xrg sg gg 0 sky130_fd_pr__res_high_po w=1 l=2
vmg gg gate 0
xgate 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
ac lin 1 10meg 10meg
let ca = 1e15 * imag(i(vmca) / v(topa)) / (2 * pi * 10e6)
let cb = 1e15 * imag(i(vmcb) / v(topb)) / (2 * pi * 10e6)
* C = area*w*l + edge*2*(w + l): 10 um gives 100 area + 40 edge, 20 um 400 area + 80 edge
let area = (cb - 2 * ca) / 200
let edge = (ca - 100 * area) / 40
let cgate = 1e15 * imag(i(vmg) / v(gate)) / (2 * pi * 10e6)
echo "c_mim_10_ff = $&ca"
echo "c_mim_20_ff = $&cb"
echo "c_mim_area_ff_um2 = $&area"
echo "c_mim_edge_ff_um = $&edge"
echo "c_gate_ff = $&cgate"
ac lin 1 100k 100k
let ra = real((v(rzaa) - v(rzab)) / i(vmra))
let rb = real((v(rzba) - v(rzbb)) / i(vmrb))
* R = heads + body*l
let body = (rb - ra) / 4
let heads = ra - 4 * body
echo "rz_l4_ohm = $&ra"
echo "rz_l8_ohm = $&rb"
echo "rz_body_ohm_um = $&body"
echo "rz_heads_ohm = $&heads"
.endc
.end
