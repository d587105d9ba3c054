* macro surroundings shared by the whole-macro benches

* LEAF CELLS
* a configuration that lists a cell drops these copies and uses its own netlist
.include spice/ota_int.spice
.include spice/ota_gd.spice
.include spice/gm_unit.spice
.include spice/bias.spice
.include spice/ctrl.spice
.include spice/tune.spice

* BLOCKS ABOVE THE LEAF CELLS
.include spice/shadow_core.spice
.include spice/ota_damp.spice
.include spice/summer.spice
.include spice/fbamp.spice
.include spice/shadowband.spice

* BENCH REFERENCE
* 10 uA from the test set, handed to the IREF pin by a pfet_01v8 mirror, so the pin sees
* real compliance and the current falls to leakage when the macro opens it
.subckt bench_iref out vsup
iset gate 0 10u
xdiode gate gate vsup vsup sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout out gate vsup vsup sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_iref

* NEXT STAGE
* 0.5 pF and the gate of the following stage's input device
.subckt bench_load in vss
cload in vss 0.5p
xgate vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_load
