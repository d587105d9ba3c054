* test input for tests/test_loopshare.py, written for the test: two bins of a device model in
* the layout of the kit's .pm3.spice files, with made-up figures
.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l = 1 w = 1 nf = 1.0 mult = 1
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w} nf = {nf}
.model sky130_fd_pr__nfet_01v8__model.0 nmos
* BSIM4 - Model Selectors
+ lmin = 1.0e-06 lmax = 4.0e-06 wmin = 1.0e-06 wmax = 1.0e-4
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-09*1.0*(sky130_fd_pr__nfet_01v8__toxe_slope/sqrt(l*w*mult)))}
+ vth0 = {0.52+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__vth0_slope/sqrt(l*w*mult))}
.model sky130_fd_pr__nfet_01v8__model.1 nmos
* BSIM4 - Model Selectors
+ lmin = 4.0e-06 lmax = 8.0e-06 wmin = 1.0e-06 wmax = 1.0e-4
+ vth0 = {0.51+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__vth0_slope1/sqrt(l*w*mult))}
.ends sky130_fd_pr__nfet_01v8
