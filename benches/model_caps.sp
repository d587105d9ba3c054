shadowband model: the core's MIM unit, Rz and the next stage's gate at the corner
* Each device is driven through 1 kOhm and read as the current through it over the
* voltage across it, at 10 MHz (near the centre frequencies) for the capacitors and at
* 100 kHz for Rz. The model bench checks that the core's netlist uses these sizes.

* SUPPLY
vdd vdd 0 {vdd}

* MIM UNIT: one 15 um unit of C1 and C2, bottom plate on VSS as in the core
vc sc 0 dc 0 ac 1
xrc sc tc 0 sky130_fd_pr__res_high_po w=1 l=2
vmc tc top 0
xmim top 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* RZ: the 5.73 um poly body of the core, l 4, held at mid-rail
vr sr 0 dc {vdd/2} ac 1
xrr sr ra 0 sky130_fd_pr__res_high_po w=1 l=2
vmr ra rza 0
xrz rza rzb 0 sky130_fd_pr__res_high_po_5p73 l=4
vrb rzb 0 dc {vdd/2}

* NEXT STAGE'S GATE: nfet_01v8_lvt W 10 L 0.5 at the output's common mode
vg sg 0 dc {vdd/2} ac 1
xrg sg gg 0 sky130_fd_pr__res_high_po w=1 l=2
vmg gg gate 0
xgate 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
ac lin 1 10meg 10meg
let cmim = 1e15 * imag(i(vmc) / v(top)) / (2 * pi * 10e6)
let cgate = 1e15 * imag(i(vmg) / v(gate)) / (2 * pi * 10e6)
echo "c_mim_unit_ff = $&cmim"
echo "c_gate_ff = $&cgate"
ac lin 1 100k 100k
let rz = real((v(rza) - v(rzb)) / i(vmr))
echo "rz_ohm = $&rz"
.endc
.end
