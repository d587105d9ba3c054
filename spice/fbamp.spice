.subckt fbamp v1 vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb vdd vss

* GROUP 0, 1 UNIT
xu0 v1 vcm vf en0 enb0 vbnu vdd vss gm_unit
* GROUP 1, 1 UNIT
xu1 v1 vcm vf en1 enb1 vbnu vdd vss gm_unit
* GROUP 2, 2 UNITS
xu2 v1 vcm vf en2 enb2 vbnu vdd vss gm_unit
xu3 v1 vcm vf en2 enb2 vbnu vdd vss gm_unit
* GROUP 3, 4 UNITS
xu4 v1 vcm vf en3 enb3 vbnu vdd vss gm_unit
xu5 v1 vcm vf en3 enb3 vbnu vdd vss gm_unit
xu6 v1 vcm vf en3 enb3 vbnu vdd vss gm_unit
xu7 v1 vcm vf en3 enb3 vbnu vdd vss gm_unit

* RB
* the bias block's constant-gm resistor, drawn beside R2 at R2's width and direction, so
* G = N*gu*R2 goes as R2/Rb; its length sets the units' tail current (20 uA at tt)
* four segments of w 1 l 8.92 in series (3.28 kOhm each at tt, 13.1 kOhm), drawn two
* each side of R2, segments of nearly R2's length so that sheet and heads share alike
xrb1 rbt rb1 vss sky130_fd_pr__res_high_po w=1 l=8.92
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=8.92
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=8.92
xrb4 rb3 rbb vss sky130_fd_pr__res_high_po w=1 l=8.92

* R2
* 3.0 kOhm at tt (325 Ohm/sq plus 380 Ohm of heads): G0 = gu*R2 = 0.367 with gu 124 uS,
* so that with gx three integrator cells the loop factor L0 = G0*gx/g2 is 1.1
xr2 vf vcmr vss sky130_fd_pr__res_high_po w=1 l=8.1

.ends fbamp
