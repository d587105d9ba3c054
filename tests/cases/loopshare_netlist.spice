* test input for tests/test_loopshare.py, written for the test: a cut-down tune cell with a
* replica integrator, as signoff writes the listed cells (cells.spice)
.subckt ota_int inp inn out vbn vdd vss
xm1a d1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=2
xm2a d2 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7
+ l=1
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5
xm6 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5
.ends
.subckt tune vbn itune vdd vss
xrep ia ib out vbn vdd vss ota_int
xsn sdi vctl sn vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
xrsn sn vss vss sky130_fd_pr__res_high_po w=0.35 l=110
xsa sd1 nf sst vss sky130_fd_pr__nfet_01v8 w=8 l=4
xsb vo pf sst vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends tune
