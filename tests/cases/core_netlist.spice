* a small stand-in for the extracted core: MIM units by their top plate, Rz, and wiring
.subckt shadow_core v1 v2 vcm vbn vdd vss
X1 nz vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X3 nz vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X4 v1 vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X5 v1 vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X6 v1 vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X7 nz vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X9 nz vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X10 nz v2 vss sky130_fd_pr__res_high_po_5p73 l=4
Cw0 nz v1 4.5e-15
Cw1 v1 vss 80f
Cw2 nz vss 100f
Cw3 v2 vss 12f
.ends shadow_core
