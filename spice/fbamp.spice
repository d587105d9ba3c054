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
* eight segments of w 1 l 6.66 in series (2.54 kOhm each at tt, 20.4 kOhm), drawn four
* each side of R2, segments of nearly R2's length so that sheet and heads share alike
xrb1 rbt rb1 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1 l=6.66
xrb8 rb7 rbb vss sky130_fd_pr__res_high_po w=1 l=6.66

* R2
* 3.0 kOhm at tt (325 Ohm/sq plus 380 Ohm of heads): G0 = gu*R2 = 0.367 with gu 124 uS,
* so that with gx three integrator cells the loop factor L0 = G0*gx/g2 is 1.1
xr2 vf vcmr vss sky130_fd_pr__res_high_po w=1 l=8.1

.ends fbamp
