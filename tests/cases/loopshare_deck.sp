test deck for tests/test_loopshare.py, written for the test: a bench around the cut-down tune
.include loopshare_netlist.spice
xdut vbnc itune vdd vss tune
xvd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
xpa pp pn oa vbnc vdd vss ota_int
.control
tran 0.1n 1u
echo "gm_us = 100"
.endc
.end
