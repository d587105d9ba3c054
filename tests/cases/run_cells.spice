* cells.spice of a run, as signoff writes it: fbamp as Magic extracted it (flat, numbered
* devices, inner nets named by their path) and a listed schematic cell
.subckt fbamp v1 vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb vdd vss
X0 xu0_nd v1 xu0_ns vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 vf vcm xu0_ns vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 rbt rb1 vss sky130_fd_pr__res_high_po w=1 l=6.66
X6 rb1 rbb vss sky130_fd_pr__res_high_po w=1 l=6.66
X7 vcmr vf vss sky130_fd_pr__res_high_po w=1 l=8.1
C0 vf vss 12f
.ends
.subckt ctrl_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ctrl_inv
