* the holding sources of the benches of TUNE = 1 that lock the loop, then hold it, with the
* servo's start (tune_start.spice). Every value is a parameter, which the deck changes with
* alterparam and reset once the loop has locked (a run keeps its mismatch across them):
*   rhold  1 TOhm while the loop locks, 1 Ohm once it is held
*   vhold  the servo's control (tune's vctl) at its locked level
*   ckamp  the clock's amplitude: the supply while the loop locks, 0 once it is held
*   rsel   the selects' holding resistance: 1 TOhm while the macro wakes on IREF (the logic
*          drives them), 1 Ohm from the lock on
*   seltune  1: the selects held at the hand-over's state (ITUNE on VBN, the replica's tails
*          on VBN: the loop closed through VBN's diode); 0: IREF on VBN (the replica back on
*          its own line vbnt), with vctl still held, for f0 untuned on the same draws
* The selects are held, as the logic's latches would otherwise take them at random in an
* operating point. The switched capacitor has no operating point: an .op, an .ac or a
* transient after the hold sees the loop only through vctl
.include benches/tune_start.spice
.param rhold = 1e12
.param vhold = 0.9
.param ckamp = {vdd}
.param rsel = 1e12
.param seltune = 1
rhv xdut.xtune.vctl hv {rhold}
vhv hv 0 dc {vhold}
rhst xdut.selt hst {rsel}
vhst hst 0 dc {vdd*seltune}
rhsi xdut.seli hsi {rsel}
vhsi hsi 0 dc {vdd*(1-seltune)}
