* test input for tests/test_loopshare.py, written for the test, made-up figures
.param sky130_fd_pr__nfet_01v8__toxe_slope=2.0e-03
.param sky130_fd_pr__nfet_01v8__vth0_slope=4.0e-03
.param sky130_fd_pr__nfet_01v8__vth0_slope1=8.0e-03
