* test input for tests/test_loopshare.py, written for the test, made-up figures
.param sky130_fd_pr__pfet_01v8__vth0_slope=6.0e-03
