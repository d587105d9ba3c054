* a small stand-in for the macro around the core: three gx copies on v2, estimated loads
.subckt ota_int inp inn out vbn vdd vss
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm1b d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
.subckt summer vf vcmr v2 vbn vdd vss
xgx1 vf vcmr v2 vbn vdd vss ota_int
xgx2 vf vcmr v2 vbn vdd vss ota_int
xgx3 vf vcmr v2 vbn vdd vss ota_int
.ends
.subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1
xcore VOUT v2 vcm vbn VDD VSS shadow_core
xsum vf vcmr v2 vbn VDD VSS summer
cw_vout VOUT VSS 20f
cw_v2 v2 VSS 8f
cw_vf vf VSS 15f
.ends shadowband
