.subckt shadow_core v1 v2 vcm vbn vdd vss
* INTEGRATOR 1: -g1 from node 2 into node 1
xi1 vcm v2 v1 vbn vdd vss ota_int

* C1 1.5 pF: three 0.5 pF MIM units, the middle column of the 3 x 3 array
* unit 15.66 um square: 2 fF/um2 on (w + 0.15)(l + 0.15)
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* INTEGRATOR 2: +g2 from node 1 into node 2
xi2 v1 vcm v2 vbn vdd vss ota_int

* RZ about 290 Ohm: body 226 Ohm, contacts 68 Ohm, one straight body
* Rz*C2 0.6 ns cancels the two integrators' delay
xrz nz v2 vss sky130_fd_pr__res_high_po_5p73 l=4

* C2 2.0 pF: four units in the array's corners
* the two dummy units between them have both plates on vss and are left out here
xc2a nz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2b nz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2c nz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc2d nz vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
