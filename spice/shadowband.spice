* shadowband macro

.subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1
* CONTROL
xctrl PD CODE0 CODE1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 pdo pdbo VDD VSS ctrl

* BIAS
xbias IREF pdo pdbo vbn vbnu vcm vcmr VDD VSS bias

* BIQUAD
xcore VOUT v2 vcm vbn VDD VSS shadow_core
xdamp VOUT vcm vbn VDD VSS ota_damp
xsum VIN vf vcm vcmr VOUT v2 vbn VDD VSS summer

* SHADOW LOOP
xfb VOUT vcm vf vcmr en0 en1 en2 en3 enb0 enb1 enb2 enb3 vbnu VDD VSS fbamp

* ESTIMATED WIRE LOADS
* routes between blocks, about 0.1 fF/um on metal 2 to 3; dropped for a drawn block's own nets
cw_vout VOUT VSS 25f
cw_v2 v2 VSS 10f
cw_vf vf VSS 15f
cw_vcm vcm VSS 30f
cw_vcmr vcmr VSS 15f
cw_vbn vbn VSS 30f
cw_vbnu vbnu VSS 20f
.ends shadowband
