.subckt ota_int inp inn out vbn vdd vss
* INPUT PAIR
* 7 uA a side on 4 um: 1.75 uA/um at L 0.5, gm/ID 16.5 in place with body effect (lvt tt)
* halves for a common-centroid row A B B A, each on its own diffusion as drawn
* the row's end dummies have every terminal on vss and are left out here
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TAIL
* 14 uA on VBN, 0.7 of the reference's 1 uA/um: gm 116 uS at tt
* f0 = fb*sqrt(1 + L) with L0 = 1.1 needs fb lower by sqrt(2.1/1.3) than with L0 = 0.3:
* a lower g1 = g2 = gx (14 for 18 uA) takes most of it and lowers the current, where
* a larger C1*C2 alone would have cost 60% more MIM area; the MIM units take the rest
* two fingers of 7 um, as drawn, one each side of the pair's row
* 7 um is the narrowest of the bias reference's width bin (w >= 7 um), so the copy ratio holds
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* PFET DIODES AND MIRRORS, B = 1
* 4.4 uA/um at L 0.5 (pfet tt: gm/ID about 7.5, fT about 2 GHz)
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
