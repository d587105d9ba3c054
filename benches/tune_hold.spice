* the holding sources of the benches of TUNE = 1 that lock the loop, then hold it, with the
* servo's start (tune_start.spice). Every value is a parameter, which the deck changes with
* alterparam and reset once the loop has locked (a run keeps its mismatch across them):
*   rhold  1 TOhm while the loop locks, 1 Ohm once it is held
*   vhold  the servo's control (tune's vctl) at its locked level
*   ckamp  the clock's amplitude: the supply while the loop locks, 0 once it is held
* The selects are held at the hand-over's state, which the logic's latches would otherwise
* take at random in an operating point. The switched capacitor has no operating point: an
* .op, an .ac or a transient after the hold sees the loop only through vctl
.include benches/tune_start.spice
.param rhold = 1e12
.param vhold = 0.9
.param ckamp = {vdd}
rhv xdut.xtune.vctl hv {rhold}
vhv hv 0 dc {vhold}
rhst xdut.selt hst {rhold}
vhst hst 0 dc {vdd}
rhsi xdut.seli hsi {rhold}
vhsi hsi 0 dc 0
