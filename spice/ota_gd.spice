.subckt ota_gd inp inn out vbn vdd vss
* INPUT PAIR
* 5.25 uA a side on 2.34 um: gm/ID 17 at L 0.5 (lvt tt: 2.11 uA/um, fT 2.5 GHz); 15.3 with body effect
* halves for a common-centroid quad
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.5 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xm1b d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.5 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.5 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.5 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
* TAIL
* 10.5 uA on VBN, 1 uA/um: gm/ID 17 at L 1 (nfet tt: 0.97 uA/um, VGS 0.65 V)
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* PFET DIODES AND MIRRORS, B = 1
* gm/ID 6.6 at L 0.5 (pfet tt: 5.81 uA/um, fT 2.18 GHz, VSG 1.26 V, gm/gds 82)
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.5 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.5 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xm5 dn d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.5 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xm6 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.93 l=0.5 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
* NFET OUTPUT MIRROR
* minimum width: gm/ID 9 at L 0.5 (lvt tt: 12.4 uA/um, fT 6.8 GHz, gm/gds 69)
xm7 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 out dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
