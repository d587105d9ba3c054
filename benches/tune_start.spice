* the start of tune's servo in the benches of TUNE = 1 that lock the loop or start locked.
* Each value is a parameter, which the deck changes with alterparam and reset (a run keeps
* its mismatch across them):
*   vic    the servo's integrator, its output and the low-pass start at 0.9 V, inside the
*          locked range of every corner (0.81 to 1.01 V in tune's bench); a deck that starts
*          in power-down has them pulled to VSS by tune's PD switches before its wake, so
*          there the loop locks from the wake. A record may start from tune's locked
*          control at the corner instead (tune_lock_find.spice: the tuned deck's lock,
*          modes). Once a deck holds the loop, the locked level, so that a later transient
*          starts where the holding source stands (tune_hold.spice)
*   vicp, vicn  the servo's inputs p and n, which have no path at DC but the replica's
*          output and the switched capacitors: 0.9 V, or their locked levels (without them
*          the servo reads the operating point's p - n at the start, and vctl left the
*          locked level by 0.46 V before it came back, at tt)
.param vic = 0.9
.param vicp = 0.9
.param vicn = 0.9
.ic v(xdut.xtune.vo)={vic} v(xdut.xtune.vz)={vic} v(xdut.xtune.vctl)={vic}
.ic v(xdut.xtune.p)={vicp} v(xdut.xtune.n)={vicn}
