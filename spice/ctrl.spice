* shadowband control: code decoder, break-before-make enables, power-down buffers

* GATES
* small logic sizes: 452 uA/um nfet and 151 uA/um pfet at full drive (tt L 0.15, gm/ID 1.0 and 1.3),
* so the pfet is twice as wide; the loads are a few switch gates
* pfets at L 0.18: an off W 0.84 pfet leaks 37 nA at L 0.15 and 1.4 nA at L 0.18 (ff, 85 C),
* and in power-down the off pfets set the macro's current
.subckt ctrl_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_inv

.subckt ctrl_nor2 a b y vdd vss
* series pfets twice as wide
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_nor2

.subckt ctrl_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ctrl_nand2

* One enable pair. EN may rise only once ENB is low at the output, and ENB only once EN is
* low, because each NOR takes the other side's buffered output: the unit tail gate is
* never joined to VBNU and VSS at once.
.subckt ctrl_bbm x xb en enb vdd vss
xnen xb enb nen vdd vss ctrl_nor2
xnenb x en nenb vdd vss ctrl_nor2
xe1 nen en_d vdd vss ctrl_inv
xe2 en_d en vdd vss ctrl_inv
xb1 nenb enb_d vdd vss ctrl_inv
xb2 enb_d enb vdd vss ctrl_inv
.ends ctrl_bbm

.subckt ctrl pd code0 code1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo vdd vss
* POWER-DOWN BUFFERS
xpd1 pd pdb_i vdd vss ctrl_inv
xpd2 pdb_i pd_i vdd vss ctrl_inv
xpd3 pd_i pdbo vdd vss ctrl_inv
xpd4 pdb_i pdo vdd vss ctrl_inv

* DECODER
* code k enables groups 0 to k: 1, 2, 4, 8 units
xor_n code0 code1 any_n vdd vss ctrl_nor2
xand_n code0 code1 both_n vdd vss ctrl_nand2
xc1b code1 code1_n vdd vss ctrl_inv
xx1 pd_i any_n x1 vdd vss ctrl_nor2
xx2 pd_i code1_n x2 vdd vss ctrl_nor2
xx3 pd_i both_n x3 vdd vss ctrl_nor2
xi1 x1 xb1 vdd vss ctrl_inv
xi2 x2 xb2 vdd vss ctrl_inv
xi3 x3 xb3 vdd vss ctrl_inv

* ENABLE PAIRS
xg0 pdb_i pd_i en0 enb0 vdd vss ctrl_bbm
xg1 x1 xb1 en1 enb1 vdd vss ctrl_bbm
xg2 x2 xb2 en2 enb2 vdd vss ctrl_bbm
xg3 x3 xb3 en3 enb3 vdd vss ctrl_bbm
.ends ctrl
