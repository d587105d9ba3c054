* test input for tests/test_loopshare.py, written for the test: a bin whose vth0 has no
* mismatch term, which the bench must refuse
.subckt sky130_fd_pr__pfet_01v8 d g s b
.model sky130_fd_pr__pfet_01v8__model.0 pmos
+ lmin = 1.5e-07 lmax = 1.0e-4 wmin = 4.2e-07 wmax = 1.0e-4
+ vth0 = {-1.0}
.ends sky130_fd_pr__pfet_01v8
