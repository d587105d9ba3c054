* shadowband macro

.subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1
* CONTROL
xctrl PD CODE0 CODE1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo VDD VSS ctrl

* BIAS
xbias IREF pdo pdbo vbn vbnu vcm vcmr rbt rbb VDD VSS bias

* BIQUAD
xcore VOUT v2 vcm vbn VDD VSS shadow_core
xdamp VOUT vcm vbn VDD VSS ota_damp
xsum VIN vf vcm vcmr VOUT v2 vbn VDD VSS summer

* SHADOW LOOP
xfb VOUT vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu rbt rbb VDD VSS fbamp

* ESTIMATED WIRE LOADS
* routes between blocks, outside the drawn core, at about 0.1 fF/um on metal 2 to 4
* the core's v1 bus runs along its top edge and v2, vcm, vbn along its bottom edge,
* 114 um long; summer and damping OTA sit at its left end, fbamp above, bias below
* VOUT: 40 um to summer and damping OTA, 80 um along fbamp's eight inputs, 60 um to the pin
cw_vout VOUT VSS 20f
* v2: summer's gx output to the core's bottom edge, 40 um, and its far end
cw_v2 v2 VSS 8f
cw_vf vf VSS 15f
* vcm: bias to the core, 30 um; summer and damping OTA, 40 um; fbamp's eight units, 150 um
cw_vcm vcm VSS 25f
cw_vcmr vcmr VSS 15f
* vbn: bias to the core, 30 um; summer and damping OTA tails, 80 um
cw_vbn vbn VSS 15f
cw_vbnu vbnu VSS 20f
* rbt, rbb: bias below the core to Rb beside R2 in fbamp above it, 150 um each, side by side;
* drawn 1 um wide, so their metal (about 20 Ohm each) stays near 0.1% of Rb
cw_rbt rbt VSS 15f
cw_rbb rbb VSS 15f
.ends shadowband
