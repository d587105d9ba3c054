.subckt shadow_core v1 v2 vcm vbn vdd vss
* INTEGRATOR 1: -g1 from node 2 into node 1
xi1 vcm v2 v1 vbn vdd vss ota_int
* C1 1.5 pF MIM, two 0.75 pF units for a common centroid
* 2 fF/um2 on (w + 0.15)(l + 0.15)
xc1a v1 vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xc1b v1 vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
* INTEGRATOR 2: +g2 from node 1 into node 2
xi2 v1 vcm v2 vbn vdd vss ota_int
* RZ about 300 Ohm: body 241 Ohm, heads 59 Ohm at w 5.73
* Rz*C2 0.6 ns cancels the two integrators' delay
xrz v2 nz vss sky130_fd_pr__res_high_po w=5.73 l=4.0
* C2 2.0 pF MIM, two 1.0 pF units
xc2a nz vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2b nz vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
