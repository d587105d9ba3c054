.subckt shadow_core v1 v2 vcm vbn vdd vss
* INTEGRATOR 1: -g1 from node 2 into node 1
xi1 vcm v2 v1 vbn vdd vss ota_int

* C1 1.5 pF: three units, the middle column of the 3 x 3 MIM array
* unit 15.5 um square, 0.49 pF by the kit's model (2 fF/um2, 0.19 fF/um of edge); extraction
* adds about 28 fF at each unit's edges, and the size puts the extracted f0 at 12.4 MHz
* (tt, code 0) with the integrators' 14 uA tails
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc1c v1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* INTEGRATOR 2: +g2 from node 1 into node 2
xi2 v1 vcm v2 vbn vdd vss ota_int

* RZ about 696 Ohm: body 628 Ohm, contacts 68 Ohm; the 5.73 um device as drawn, one
* straight body, so the extracted w and l are the drawn ones
* Rz*C2 1.45 ns cancels the loop's delay at code 3, where G/(1 + G) weights the feedback
* path (three gx cells' gates and fbamp's wiring on VF behind R2, and gx's own delay); at
* l 4 Q at code 3 reached 7.4 at tt with the core alone drawn; at l 8, with every block
* drawn, 8.39 at ff_cold (VF's extracted 44 fF in fbamp); l 11: 5.90 at ff_cold
xrz nz v2 vss sky130_fd_pr__res_high_po_5p73 l=11

* C2 2.0 pF: four units in the array's corners, the same size as C1's
* the two dummy units between them have both plates on vss and are left out here
xc2a nz vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc2b nz vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc2c nz vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc2d nz vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends
