* shadowband macro

.subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1 CLK TUNE
* CONTROL
* decoder and enables; CLK gated by PD (ck), the chopper's phase (chp), the lock counter and
* the break-before-make pair that selects IREF (seli) or ITUNE (selt) for VBN
xctrl PD CODE0 CODE1 CLK TUNE mclk en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo ck chp chpb
+ seli selt VDD VSS ctrl

* BIAS
xbias IREF itune seli selt pdo pdbo vbn vbnu vcm vcmr rbt rbb VDD VSS bias

* GM TUNING
* a chopped replica of the integrator cell held at K*fclk*Cs; it runs whenever PD = 0, in both
* modes, and hands ITUNE to the bias block; once handed over (selt), the replica's tails
* move to VBN, so the loop closes through VBN's diode; mclk flags a missing clock
xtune ck chp chpb pdo pdbo vcm vbn seli selt itune mclk VDD VSS tune

* BIQUAD
xcore VOUT v2 vcm vbn VDD VSS shadow_core
xdamp VOUT vcm vbn VDD VSS ota_damp
xsum VIN vf vcm vcmr VOUT v2 vbn VDD VSS summer

* SHADOW LOOP
xfb VOUT vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb VDD VSS fbamp

* ESTIMATED WIRE LOADS
* routes between the drawn blocks only (each block's own wiring is in its extraction), at
* about 0.1 fF/um on metal 2 to 4, from the blocks' port positions in a floorplan of 332 x
* 188 um: bias (172 x 188 um) on the left; on its right, top to bottom, the core
* (116 x 82 um) with ota_damp (28 x 25 um) at its left end, the summer (112 x 30 um)
* under the core, fbamp (154 x 35 um, mirrored so that Rb's ends face bias) under the
* summer; each block's buses run its whole width
* VOUT: core's top-edge bus down the right column to fbamp's bottom-edge v1, 190 um; to
* ota_damp 10 um; to the pin 50 um
cw_vout VOUT VSS 25f
* v2: core's bottom edge to the summer's gx outputs under it, 36 um
cw_v2 v2 VSS 4f
* vf: the summer's gx gates to fbamp's VF under it, 35 um
cw_vf vf VSS 4f
* vcm: bias's channel to the right column, 10 um, and down it to the four blocks, 190 um;
* to tune, 60 um
cw_vcm vcm VSS 26f
* vcmr: bias to the summer's left end, 60 um, and along fbamp to R2's return, 140 um
cw_vcmr vcmr VSS 20f
* vbn: bias to the core, ota_damp and the summer, 150 um
cw_vbn vbn VSS 15f
* vbnu: bias to fbamp's units' bus at its near end, 20 um
cw_vbnu vbnu VSS 2f
* rbt, rbb: bias's channel out to its right edge, 96 um, and to Rb's ends at fbamp's near
* end, 14 um, side by side; drawn 1 um wide, so their metal (about 10 Ohm each) stays
* near 0.05% of Rb
cw_rbt rbt VSS 11f
cw_rbb rbb VSS 11f
* tune (not drawn yet; its size is taken as 100 x 60 um, beside bias below the core column):
* ITUNE to bias's VBN diode, 100 um; ctrl's ck, chp, chpb to tune and seli, selt to bias,
* 80 um each; mclk back to ctrl, 80 um; vcm to tune, 60 um more on its bus
cw_itune itune VSS 10f
cw_ck ck VSS 8f
cw_chp chp VSS 8f
cw_chpb chpb VSS 8f
cw_seli seli VSS 8f
cw_selt selt VSS 8f
cw_mclk mclk VSS 8f
.ends shadowband
