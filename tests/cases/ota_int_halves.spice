* the integrator cell's input halves, for readers that count gx's copies
.subckt ota_int inp inn out vbn vdd vss
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm1b d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
xm2b d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
