* the lock's start and the holding sources of the benches of TUNE = 1 that lock the loop,
* then hold it. Every value is a parameter, which the deck changes with alterparam and
* reset once the loop has locked (a run keeps its mismatch across them):
*   vic    the servo's integrator, its output and the low-pass start at 0.9 V, inside the
*          locked range of every corner (0.81 to 1.01 V in tune's bench); a deck that starts
*          in power-down has them pulled to VSS by tune's PD switches before its wake, so
*          there the loop locks from the wake. A lock's record may start from tune's
*          locked control at the corner instead (the tuned deck). Once held, the locked
*          level, so that a later transient starts where the holding source stands
*   vicp, vicn  the servo's inputs p and n, which have no path at DC but the replica's
*          output and the switched capacitors: 0.9 V, or their locked levels (the tuned
*          deck's start from tune's locked control; without them the servo reads the
*          operating point's p - n at the start, and vctl left the locked level by 0.46 V
*          before it came back, at tt)
*   rhold  1 TOhm while the loop locks, 1 Ohm once it is held
*   vhold  the servo's control (tune's vctl) at its locked level
*   ckamp  the clock's amplitude: the supply while the loop locks, 0 once it is held
* The selects are held at the hand-over's state, which the logic's latches would otherwise
* take at random in an operating point. The switched capacitor has no operating point: an
* .op, an .ac or a transient after the hold sees the loop only through vctl
.param vic = 0.9
.param rhold = 1e12
.param vhold = 0.9
.param ckamp = {vdd}
.param vicp = 0.9
.param vicn = 0.9
.ic v(xdut.xtune.vo)={vic} v(xdut.xtune.vz)={vic} v(xdut.xtune.vctl)={vic}
.ic v(xdut.xtune.p)={vicp} v(xdut.xtune.n)={vicn}
rhv xdut.xtune.vctl hv {rhold}
vhv hv 0 dc {vhold}
rhst xdut.selt hst {rhold}
vhst hst 0 dc {vdd}
rhsi xdut.seli hsi {rhold}
vhsi hsi 0 dc 0
