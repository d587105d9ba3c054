* a small flat netlist of the macro, as an extraction of the whole would be: no estimated
* loads, C2's plate named by its path, two gx copies of two input halves each
.subckt shadowband VDD VSS VIN VOUT IREF PD CODE0 CODE1
X1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X5 xcore_nz VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X6 xcore_nz VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X7 xcore_nz VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X8 xcore_nz VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X9 xcore_nz VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X10 xcore_nz VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X11 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X12 xcore_nz v2 VSS sky130_fd_pr__res_high_po_5p73 l=6
XG1 n1 vf t1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
XG2 n1 vf t1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
XG3 n3 vf t2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
XG4 n4 vf t2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 VOUT VSS 30f
C1 VOUT xcore_nz 2f
C2 xcore_nz VSS 50f
C3 v2 VSS 9f
.ends shadowband
.subckt ota_int inp inn out vbn vdd vss
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm1b d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
