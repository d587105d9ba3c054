.subckt ota_int inp inn out vbn vdd vss
* INPUT PAIR
* 9 uA a side on 4 um: gm/ID 17 at L 0.5 (lvt tt: 2.11 uA/um, fT 2.5 GHz); 15.3 with body effect
* halves for a common-centroid row A B B A, each on its own diffusion as drawn
* the row's end dummies have every terminal on vss and are left out here
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TAIL
* 18 uA on VBN, 1 uA/um: gm/ID 17 at L 1 (nfet tt: 0.97 uA/um, VGS 0.65 V)
* 18 not 24 uA: 24 uA puts the tail in triode at ss_cold
* two fingers of 9 um, as drawn, one each side of the pair's row
* fingers stay in the bias reference's width bin (w >= 7 um), so the copy ratio holds
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* PFET DIODES AND MIRRORS, B = 1
* gm/ID 6.6 at L 0.5 (pfet tt: 5.81 uA/um, fT 2.18 GHz, VSG 1.26 V, gm/gds 82)
* low gm/ID for fT: the diode pole sets most of the delay
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm5 dn d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm6 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
* NFET OUTPUT MIRROR
* gm/ID 7.0 at L 0.5 (lvt tt: 19.9 uA/um, fT 8.3 GHz, gm/gds 59)
* lvt: the kit's nfet_01v8 flicker noise here set most of the output noise
xm7 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xm8 out dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
.ends
