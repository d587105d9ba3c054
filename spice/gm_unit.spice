.subckt gm_unit v1 vcm vf en enb vbnu vdd vss

* INPUT PAIR
* each side two halves of w 1 for a common-centroid quad A B B A, as drawn: 10 uA a side
* on 2 um is the reference's 5 uA/um (xg1 in bias, the same device), so each half runs at
* xg1's density and bin (lvt w 1 to 3), and gu = 2*gm(xg1) with body effect
* gm/ID 13.8 at L 0.5 (lvt tt: 4.57 uA/um, fT 4.1 GHz); 12.4 with VSB 0.2 V: gu 124 uS
* V1 on the diode side: VF rises with V1
xm1a nd v1 ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b nd v1 ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2a vf vcm ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b vf vcm ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR LOAD
* gm/ID 12 at L 0.5 (pfet tt: 1.42 uA/um, VSG 1.10 V, gm/gds 127); two w 3.5 halves a side
* for the same density and bin at twice the current
xm3a nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm3b nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm4a vf nd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm4b vf nd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

* TAIL
* 20 uA from the VBNU diode (nfet tt: 0.97 uA/um at L 1, gm/ID 17): two fingers of the
* diode's w 10, so the copy keeps the diode's density and bin (w >= 7)
xm5a ns ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b ns ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAIL GATE SWITCHES
* gate load only: minimum size, 452 uA/um at full drive (nfet tt L 0.15, gm/ID 1.0)
xm6 ng en vbnu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gm_unit
