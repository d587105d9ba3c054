* run.sp of the same run: the deck with its includes written in, its own copies of the
* listed cells left in (ngspice reads cells.spice's), the macro over them
.include cells.spice
.subckt ctrl_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ctrl_inv
.subckt fbamp v1 vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb vdd vss
xrb rbt rbb vss sky130_fd_pr__res_high_po w=1 l=61.5
xr2 vf vcmr vss sky130_fd_pr__res_high_po w=1 l=17.3
.ends fbamp
.subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1
xfb VOUT vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb VDD VSS fbamp
xi PD pdb VDD VSS ctrl_inv
.ends shadowband
xdut vdd 0 vin vout iref pd code0 code1 shadowband
