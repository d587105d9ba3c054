Design failures
===============

Each failure met while designing, with its cause and its fix. Figures are from the
schematic, in the run named beside them.

Tail in triode at ss_cold
-------------------------

What failed
  ota_int with a 24 uA tail and a 2 x 3.2 um pair: at ss_cold (1.62 V, -40 C,
  common mode 0.81 V) the tail drain sat at 88 mV and the tail gave 21.9 uA
  for 24 uA (ota_int bench, signoff sim at ss_cold).

Cause
  The pair at 12 uA a side needs 0.72 V VGS at ss_cold with body effect,
  which leaves the tail less than its saturation voltage.

Fix
  Tail 18 uA (W 18), pair 4 x 2 um at gm/ID 15.3. At ss_cold the tail drain
  is at 128 mV and the tail gives 17.4 uA. gm stays at 139 uS at tt, and the
  OTA draws 36 uA instead of 48 uA (ota_int bench, signoff sim at ss_cold and tt).

Flicker noise of the nfet_01v8 output mirror
--------------------------------------------

What failed
  A development bench of the biquad alone (core, damping and summer, with VF tied
  to VCMR; not kept in the project), signoff sim at tt: output noise from 1 to
  50 MHz was 399 uVrms, against a limit of 400 and a target of 300. The 1/f part was 266 uVrms, nearly all of
  it from the nfet_01v8 output mirrors (W 0.7, L 0.5).

Cause
  The kit's nfet_01v8 flicker noise. The lvt pair devices added about 5 uVrms
  each.

Fix
  Output mirror in nfet_01v8_lvt (W 0.45, L 0.5): 285 uVrms, of which
  53 uVrms is 1/f, in the same bench. The whole macro's noise bench gives
  278 uVrms at tt (signoff run). Longer nfet_01v8 mirrors (L 1 and L 2) gave 329 and
  317 uVrms, but lagged 2.5 and 4.2 degrees at 20 MHz.

Harmonic window of a development HD3 bench
------------------------------------------

What failed
  A development bench of the biquad alone (not kept in the project), run through
  signoff sim at tt: its first version gave an HD3 of -49.5 dBc, and the second
  -64 dBc. ngspice fourier and a numpy FFT of the same waveform gave -67 dBc.

Cause
  First, ngspice's cut command left the vectors whole, so the DFT took in the
  start-up transient. Then the window was 20 periods plus one sample, which
  leaked the fundamental into the harmonic bins.

Fix
  The transient saves only the last 20 periods, at 256 points a period, and
  the last point is dropped. The project's hd3 bench reads the harmonics from
  whole periods at the end of the record by a resampled, coherent DFT.

gm_unit: one-unit gm short of 60 uS
-----------------------------------

What failed
  With the input pair at W 0.75 um, L 0.5 um (gm/ID 12 by the lvt tt table), the fbamp
  bench gave gu 53.6 uS and G 0.265 at code 0 (schematic, tt, plain ngspice run of
  benches/fbamp.sp with the kit's tt model lines).

Cause
  The gm/ID tables hold the source at VSS. In the pair the common source sits at 0.2 V;
  the body effect raises VGS by about 50 mV and drops gm/ID to 11.5 at the same ID/W.

Fix
  Pair W 1.0 um (table gm/ID 13.8 at 4.57 uA/um, 12.4 in place): gu 61.2 uS, G 0.302 at
  code 0 (schematic, tt, signoff sim of the fbamp bench).

VBNU copy at W 5
----------------

What failed
  A W 5 L 1 copy on the W 10 reference's gate carried 4.69 uA for 5 uA (bias bench, tt,
  VDS 0.25 V). W 14 and W 24 carried 14.06 and 24.22 uA.

Cause
  The kit's width bins. ID/W is not the same at every width.

Fix
  The copy is W 10, as the reference, with a 1:1 pfet mirror (5 uA more supply).

IREF switch on nfet_01v8
------------------------

What failed
  At ss_cold the IREF pin rose to 1.33 V and IREF fell to 9.59 uA, with the bench's pfet
  mirror out of compliance (bias bench, ss_cold).

Cause
  The switch's source is VBN (0.71 V), so VGS was 0.91 V against a threshold of 0.93 V
  with body effect.

Fix
  nfet_01v8_lvt W 4 L 0.5. The pin sits at 0.73 V and IREF is 9.89 uA.

Bias bench read the wake time low
---------------------------------

What failed
  The bias bench printed a wake time of 0.70 us while VCMR took 1.89 us.

Cause
  The bench took the largest of three times with nested vecmax(a, b), and ngspice's
  vecmax takes one vector.

Fix
  The maximum is taken as (a + b + abs(a - b)) / 2.

Injection current rang in the bias bench
----------------------------------------

What failed
  A 14 uA injection into VCMR read 17.7 uA peak.

Cause
  Trapezoidal integration rings in the current of a capacitor driven by a voltage
  source, in the bench only.

Fix
  The bench runs with method=gear.

Hop bench ring window reached a code change
-------------------------------------------

What failed
  The first hop run at tt read the code-1 ring at 11.7 MHz with Q 8.5, against 13.8 MHz
  from the ac bench (signoff sim, hop, tt).

Cause
  Each ring was read over 1 us after its input step, and the code-1 window ran into the
  pin change at 7.48 us, so the ring finder took the hop's glitch as part of the ring.

Fix
  The ring window is 0.9 us, which ends before the next code change. The code-1 ring
  then read 13.7 MHz.

Operating points lost to the plot scope
---------------------------------------

What failed
  The first ac and hd3 runs stopped with "no such variable" and wrote no data.

Cause
  A vector made with let belongs to the plot in use, so the supply level taken after .op
  was gone once .ac had made a new plot, and a save list without the supply node left
  v(vdd) unsaved.

Fix
  The decks keep such levels in shell variables (set) and save every node they read.

VBNU reference off the unit tails' drain level
----------------------------------------------

What failed
  With the bias bench's unit tail under a copy of its gm_unit pair, the unit tail read
  0.909 of IREF at 1.62 V and 0.991 at 1.98 V at ss_cold, and moved 3.2 % over the same
  supplies at tt (bias bench, signoff sim at tt and ss_cold, before the fix).

Cause
  The VBNU reference's replica cascode had xm2's density (2.9 uA/um), so xu sat 41 mV
  above the unit tails' drain at tt and 45 mV at ss_cold, where the tails run at 77 mV VDS,
  close to triode. With the replica mended, the simple pfet copy still left 1.3 % over
  supply at tt. A replica of one W 2 device was still 13 mV high at ss_cold: another
  width bin than the pair's W 1 halves.

Fix
  The replica is two W 1 L 0.5 lvt halves, as the gm_unit pair, and the pfet copy is a
  wide-swing cascode. The unit tail reads 0.985 of IREF at 1.62 V at ss_cold, and moves
  1.6 % over supply there and 0.3 % at tt (bias bench, signoff sim at each corner).

Power-down breakdown from transient device currents
---------------------------------------------------

What failed
  The first power bench breakdown summed the control logic's pfet drain currents in the
  transient to 0.690 uA, against a total of 0.596 uA (power bench, signoff sim at ff_hot).

Cause
  In the transient, devices that are on at near-zero VDS read nA of solver error: xpu1
  read 4.7 nA and the power-down pull-down xpd1 3.4 nA, against 30 pA and 0.15 nA in the
  operating point. The on pfets of the logic carry such errors too.

Fix
  The breakdown is taken from the power-down operating point after the transient, and the
  bench prints that point's total against the transient's window (-0.1 % at ff_hot). A
  first try of the loop over the logic's devices stopped with "d.: no such variable":
  ngspice reads $d. as a variable name, so the names are written {$d}.

Power-down windows disagreed at tt
----------------------------------

What failed
  At tt the power-down current read 6.59 nA 5 to 7 us after PD rose and 5.87 nA 7 to 9 us
  after, 12 % apart; the operating point gives 3.88 nA (power bench, signoff sim at tt).

Cause
  Diode-connected nodes creep toward their rails once the tails are off, with a current
  that falls as 1/t: still 0.5 nA 30 us after PD at tt. At ff_hot the leakage is a hundred
  times larger and hides it.

Fix
  The windows are 30 to 45 and 45 to 60 us after PD rises: 4.26 and 4.14 nA at tt, 2.9 %
  apart, and 0.004 % apart at ff_hot (power bench, signoff sim at tt and ff_hot).


Integrator tail fingers in another width bin
--------------------------------------------

What failed
  With the integrator tail drawn as four 4.5 um fingers (schematic to match), f0 at
  code 0 fell from 12.25 to 11.75 MHz (schematic, tt, ``signoff sim
  signoff/shadowband.toml ac --corner tt``) with nothing else changed.

Cause
  The kit's nfet_01v8 models are binned by width. The bias reference is W 10 (bin W >= 7
  um) and 4.5 um fingers fall in the next bin down, so the tails copied IREF low and gm
  fell.

Fix
  Two fingers of 9 um, one each side of the pair's row, in the reference's bin. The bias
  bench's test tails are drawn the same way.

Magic drew over a cell from the run before
------------------------------------------

What failed
  After the tail fingers changed to 9 um, Magic's DRC and the kit's KLayout deck failed
  22 checks along the nfet row's ring (licon, li, diff spacing, poly overhang), and LVS
  found extra nfets with open gates (``signoff run signoff/shadow_core.toml --only
  drc,lvs,pex``).

Cause
  The layout script loads each device cell by name in Magic before the generator draws
  it, and Magic loaded the 4.5 um cell left in build/layout by the earlier run, so the new
  device was drawn on top of the old one's gate contact.

Fix
  The script deletes the cells of an earlier run before Magic starts.

Output and mirror node shorted on metal 3
-----------------------------------------

What failed
  The first extraction of the integrator alone (Magic, while drawing) showed no node dn:
  the output mirror's diode and the pfet copy M5 sat on the output.

Cause
  The metal 3 columns between the rows were placed half a pitch right of M6 and half a
  pitch left of M5, which is the same x.

Fix
  Each column sits right of its own device, at a distinct x.

Metal 2 notch between via pads
------------------------------

What failed
  Magic's DRC of the layout, run while drawing, reported met2.2 spacing errors where a
  via1 pad and a via2 pad met on one track.

Cause
  The via2 landing on metal 2 was 0.37 um square on a 0.32 um track, so the track had a
  25 nm step beside the via1 pad.

Fix
  The via2 landing is 0.37 by 0.32 um, the track's height; its enclosure of 0.06 um across
  the track meets the rule.

Via4 on a MIM top plate
-----------------------

What failed
  Magic's DRC of the layout, run while drawing, reported that layers could not overlap or
  abut between cells where C2's metal 5 came down onto a unit's top plate.

Cause
  The kit's MIM cell covers its whole top plate with its own via3 contacts, and Magic does
  not let a via4 sit on them.

Fix
  C2's corner units carry metal 4 tabs off the array's top and bottom edges, and the
  metal 5 lands there.

Rz's via stack beside the MIM array
-----------------------------------

What failed
  Magic's DRC of the layout, run while drawing, reported capm.11 (MIM spacing to unrelated
  metal 3 under 1.34 um) at Rz's upper contact.

Cause
  The stack from Rz up to C2's metal 5 put a metal 3 landing 0.9 um below the array.

Fix
  The stack sits 1.9 um below the array and metal 4 carries the node the rest of the way.

Extraction lowered the centre frequency by 6 %
----------------------------------------------

What failed
  The first drawn core, with C1 and C2 as 0.5 pF units (15.66 um square), gave 11.48 MHz
  at code 0 extracted against 12.25 MHz on the schematic (tt, ``signoff sim
  signoff/shadow_core.toml ac --corner tt``). signoff reported 366 fF of wiring in the
  core, 107 fF of it on v1 and 120 fF on C2's node, against the plan's 50 fF on v1 and v2.

Cause
  Magic extracts about 28 fF from each MIM unit's top plate to its bottom plate besides
  the device itself (22 fF for a lone unit in a development extraction, not kept), and the kit's model
  already holds a perimeter term. On the three C1 units that is 84 fF of the 107. Narrow
  links between the units' bottom plates in place of one plate changed it by 3 fF and
  broke capm.2b, capm.11 and met3.3c, so the plate stayed whole.

Fix
  The unit is 15.0 um square (0.46 pF by the model), so that with what the extraction adds
  the code-0 centre frequency is 12.33 MHz at tt, extracted, as the plan centres it. The
  schematic, which lacks the edge capacitance, now reads about 7 % higher. signoff's
  extraction now gives 98 fF on v1 (about 80 fF of it the units' edges), 36 fF on v2 and
  112 fF on C2's node (``signoff extract signoff/shadow_core.toml shadow_core``).

Analog configuration lost the control logic
-------------------------------------------

What failed
  The first ac run of the core's analog configuration stopped with "unknown subckt ...
  ctrl".

Cause
  That configuration lists only shadow_core, and the whole-macro decks included only the
  levels above the leaf cells, so nothing defined the leaf cells there.

Fix
  The benches' fixture includes every leaf file too; a configuration that lists a cell
  drops that copy and uses its own netlist.

Power-down current above the plan's target
------------------------------------------

What failed
  0.594 uA in power-down at ff_hot against the plan's 0.5 uA target, inside the 2 uA row;
  the breakdown put 0.592 uA in the control logic (power bench, signoff sim at ff_hot).

Cause
  The control logic's off pfets were L 0.15. An off W 0.84 pfet leaks 37 nA at L 0.15
  and 1.4 nA at L 0.18 at ff and 85 C.

Fix
  Every pfet of the control logic is L 0.18: 0.034 uA at ff_hot, of which the logic takes
  0.031 uA (whole sign-off run). The hop bench still reads a ring ratio of 1.59 at tt.

Power-down windows apart again at tt
------------------------------------

What failed
  With the control logic's pfets at L 0.18 the power-down current at tt is 0.77 nA in the
  first window and 0.63 nA in the second, 18 % apart (whole sign-off run, power bench at
  tt; ``ipd_settle_pct``).

Cause
  The logic's leakage fell from about 4 nA to about 0.1 nA at tt, so the creep of the
  diode-connected nodes described above is now most of what the windows read.

Fix
  None. The row's corner, ff_hot, reads 0.03354 and 0.03350 uA, within 0.13 %. At tt the
  bench prints both windows and their difference, and the README states that the figure
  is still falling there.

ota_int bench lost its tail current
-----------------------------------

What failed
  After the integrator's tail became two fingers, the ota_int bench stopped with "no such
  device or model name m.xdut.xmt" (``signoff sim crossings/crossings.toml ota_int``).

Cause
  The bench read the tail current from the one device xmt, which no longer exists.

Fix
  The bench adds the currents of the two fingers xmt1 and xmt2.

HD3 crossings ran at tt alone
-----------------------------

What failed
  The first ``make crossings`` stopped in its table script with no run.log for hd3 at
  ss_cold: ``signoff sim`` had run the hd3 bench at tt only.

Cause
  The hd3 row is locked at tt, and ``signoff sim`` with no corner named ran its bench at
  tt alone.

Fix
  ``make crossings`` runs the hd3 bench one corner at a time, naming each corner, and keeps
  each run's folder before the next run empties it.

Control logic's port buffers were delay cells
---------------------------------------------

What failed
  The first run of the control logic through the stock OpenROAD flow (``make flow``)
  buffered all 13 ports with sky130_fd_sc_hd__clkdlybuf4s15_1: 13 of the netlist's 20
  cells were delay cells, and the shortest path, pd to pdo, took 1.30 ns through two of
  them at the slow corner (flow/ctrl/sta.tcl on that run's routed netlist).

Cause
  The flow's buffer_ports, given no cell, chose the delay cell.

Fix
  flow/ctrl/config.mk names the buffer: BUFFER_PORTS_ARGS = -buffer_cell
  sky130_fd_sc_hd__buf_2. The ports now have buf_2, and the flow bench reads setup slack
  5.87 ns and hold slack 0.413 ns (``signoff sim signoff/shadowband.toml flow``).

Control logic synthesised with no delay target
----------------------------------------------

What failed
  In the same first run, Yosys's log named the clock-period file but set no period, and
  the file was empty: ABC mapped the logic without a delay target.

Cause
  The stock flow takes ABC's target from the number after -period in the SDC, and the
  SDC's create_clock gave the period as a Tcl variable.

Fix
  flow/ctrl/config.mk sets ABC_CLOCK_PERIOD_IN_PS = 20000, the virtual clock's 20 ns; the
  log now reads "Setting clock period to 20000".

Hop bench could not see an EN and ENB overlap
---------------------------------------------

What failed
  The first run of the hop bench's overlap figures (``signoff sim
  signoff/shadowband.toml hop --corner tt``) read 0 for every switching enable pair, but
  at each switch EN and ENB crossed half the supply within one time step of 0.25 to
  0.35 ns, and the crossings read 0.02 ns apart. An overlap shorter than a step could
  not have been seen.

Cause
  The transient's largest step is 0.5 ns. After each pin edge's corner ngspice starts
  with small steps and doubles them, and by the time the enables switch, 0.9 to 1.1 ns
  after the pin edge starts, the step is back near 0.3 ns.

Fix
  Flat 0 V sources on nodes of their own, one for each pin edge, whose corners every
  30 ps for 4.9 ns make ngspice step finely there (the run takes 39 s instead of 33 s at
  tt). At tt the steps at the crossings are 2 to 15 ps, EN rises 0.12 to 0.13 ns after
  ENB falls and ENB rises as long after EN falls, and every overlap is 0 (same command).
  The post script refuses a crossing between samples more than 50 ps apart.

Hop bench's VBNU dip missed the skewed hop's first pin
------------------------------------------------------

What failed
  Hop 1 (code 1 to 2, code1 20 ns ahead of code0, so through code 3) printed a VBNU dip
  of 14.5 mV, then 7.4 and 3.4 mV as the time steps were made finer (``signoff sim
  signoff/shadowband.toml hop --corner tt``). The waveform dips 25.8 mV at 7.484 us.

Cause
  The hop's window opened at its nominal time, 7.5 us, after code1's edge at 7.48 us
  that joins six units' tail gates to VBNU. The level before the hop was the plain mean
  of the samples over the 0.2 us before 7.5 us, which took in the dip, and more of it
  the more finely the dip was stepped.

Fix
  Each hop's window opens 0.1 us before its nominal time and closes where the next one
  opens, and the level before it is the time average of the 0.2 us before the window.
  Hop 1 now reads 25.8 mV on the same run's data, and the other hops are unchanged
  within 0.1 mV.

Model low at ss_cold with stand-in bias in the block benches
------------------------------------------------------------

What failed
  The model's first cut, fed by the block benches as they were (each with its own
  bias stand-in: 10 uA into a pfet mirror and a cascoded nfet diode), read f0 2.7 %
  low at code 0 and 5.2 % low at code 3 at ss_cold, over the 5 % of row ``model``
  (``signoff sim signoff/shadowband.toml model --corner ss_cold``, extracted core).

Cause
  At ss_cold the stand-in's VBNU left each unit tail with 84 mV of drain headroom and
  8.8 uA, while the macro's bias cell gives the units 9.9 uA (the ac bench's
  ``units_c0_ua``). The fbamp bench read G about 10 % low there.

Fix
  The ota_int, ota_gd and fbamp benches take VBN, VBNU, VCM and VCMR from the macro's
  own bias cell, fed by the bench reference as in the macro. Worst error at ss_cold
  0.62 % (same command).

Feedback gain read at 100 kHz against the bias cell's VCMR
----------------------------------------------------------

What failed
  With the bias cell in the fbamp bench, G at code 3 fell from 2.248 to 1.949 at tt, and
  the model would have read f0 at code 3 about 5 % low (fbamp bench, ``signoff sim`` at
  tt).

Cause
  G was read at 100 kHz. There the VCMR divider's 12 kOhm, not its 10 pF, is R2's
  return, and the units' output conductance takes a part of their current. In the band
  the 10 pF holds VCMR, as it does in the filter.

Fix
  G is read at 10 MHz, in the band: 0.306 at code 0 and 2.354 at code 3, and the model's
  f0 at code 3 lies within 1.2 % of the transistors' at tt.

VF pole not found with R2 a decade low
--------------------------------------

What failed
  Under the planted R2 fault the fbamp bench stopped: ``the measure fpole found
  nothing``, so the model's budget test could not read G.

Cause
  The VF pole was found where the node's impedance fell 3 dB within a sweep up to
  10 GHz; with R2 near 500 Ohm it lies near 11 GHz.

Fix
  The bench reads the VF node's admittance at 100 MHz and takes the pole as its
  conductance over its capacitance, whatever the pole's frequency. Clean: 1.32 GHz at
  tt; patched copy: 11.0 GHz, and G at code 0 reads 0.031.

Noise shares without the bench's source resistor
------------------------------------------------

What failed
  The noise bench's shares left out the 1 kOhm source: ``noise_bench_uvrms`` read 2.6
  uVrms while the model put the source at 11.8 uVrms (noise bench, tt).

Cause
  The reader took per-device totals only from the kit's resistors (``onoise_total_r.``)
  and from transistors; a plain resistor's total (``onoise_total_rsig``) matched
  neither.

Fix
  A device's total is any entry with entries of its own below it, and the reader now
  fails unless the devices add up to the total within 1 %. The source reads 12.1 uVrms
  and the shares' sum equals the total, 285.4 uVrms.

Flow's fast corner at the hot view
----------------------------------

What failed
  The first flow configuration took ff at 1.95 V and 100 C as its fast corner, on the
  reading that hot is the faster end at high supply. Hold was then repaired and judged
  where it is not least.

Cause
  Timing the routed netlist at all four ss and ff views (OpenSTA, the flow's SPEF and the
  committed constraints) gave worst hold slack 0.400 ns at ff -40 C against 0.413 ns at
  ff 100 C, so cold is the faster end here. The slow corner's choice held: setup slack
  5.870 ns at ss -40 C against 5.905 ns at ss 100 C.

Fix
  The fast corner is the ff -40 C 1.95 V view. The flow bench reads hold slack 0.40 ns
  (``signoff sim signoff/shadowband.toml flow --corner tt``).

Loop factor raised alone
------------------------

What failed
  gx as three integrator cells and R2 lengthened for G0 = 0.36, nothing else changed
  (``signoff sim signoff/shadowband.toml ac --corner tt``, extracted core): the ratio was
  2.08, but f0 at code 0 rose to 15.6 MHz and Q at code 3 to 11.0, over the limit of 8.

Cause
  f0 = fb*sqrt(1 + L) at a fixed fb: L0 from 0.3 to 1.1 raises every code's f0 by
  sqrt(2.1/1.3), while the bandwidth gd/C1 stays, so Q rises with f0. The longer
  feedback path (three cells' gates on VF behind R2, and gx's own delay) adds excess
  delay that Rz*C2 of 0.6 ns no longer cancels at code 3.

Fix
  fb recentred by a lower integrator gm (tails 14 for 18 uA, 116 uS) and MIM units of
  15.5 for 15 um, which put f0 at code 0 at 12.40 MHz; Rz doubled to l 8 (525 Ohm,
  Rz*C2 1.1 ns). Q at code 3 is 4.44 at tt and 5.15 at ff_cold, the worst corner
  (``signoff sim ... ac`` at every locked corner, extracted core).

Model bench tied to the core's first MIM unit
---------------------------------------------

What failed
  With the 15.5 um MIM units the model bench stopped at every corner: "MIM units of
  [(15.5, 15.5)], the caps deck measures 15 x 15 um".

Cause
  The bench parsed the core's own subcircuit for 15 um units and an Rz of l 4, and took
  the routes' loads from the macro's estimated lines by name, so any resize, or an
  extraction of the macro without those lines, stopped it.

Fix
  The bench flattens the netlist that the ac deck simulates under the macro and reads
  C1's units on VOUT, Rz by its end on v2, C2's units on Rz's other end, the wiring on
  those three nets and gx's copies by their gates on VF, whatever their sizes and names
  inside the blocks. The caps deck measures two MIM sizes and two Rz lengths under the
  corner's models, from which every unit and Rz is sized (tests/test_model.py, with a
  small flat netlist that has no estimated loads).

Constant-gm reference with Rb between the gates
-----------------------------------------------

What failed
  A first form of the units' constant-gm reference put Rb between the gates: the device at
  the unit pair's density (lvt, w 1, l 0.5) had its gate I*Rb above the gate of four like
  devices in a diode below it. The operating point settled at zero current at all five
  locked corners (a development deck of the reference alone, not kept in the project,
  ngspice ``op`` with node sets at the design point).

Cause
  Raising the small device's gate with the current makes its current grow faster than the
  diode's: where the two branches' currents cross, the loop gain is 1 + ln 4, above one,
  so the crossing is unstable and the circuit falls to zero.

Fix
  Rb in the sources of the eight degenerated devices (the usual beta multiplier), whose
  loop gain is below one at the crossing and above one near zero current, with a start-up
  circuit for the zero state.

Unit tails' current following the supply
-----------------------------------------

What failed
  The first beta multiplier (xg1 and eight xg2 under a plain pfet_01v8 mirror w 5 l 1)
  moved G at code 0 from 0.2965 at 1.62 V to 0.3136 at 1.98 V at tt (5.6 %; fbamp bench,
  ``signoff sim ... fbamp --corner tt --at vdd=1.62,1.98``), and G at code 0 spread from
  0.2982 at ss_cold to 0.3175 at ff_cold over the locked corners (+-3.1 %). The unit tail
  went from 9.71 to 10.26 uA.

Cause
  The eight xg2 drains sat one pfet VSG below VDD, so their VDS followed the supply, and
  drain-induced barrier lowering at l 0.5 raised their current at a given VGS: the
  effective ratio of 8 and gm*Rb grew with VDD. In the development deck of the reference
  alone, gm*R2 moved 3.5 % from 1.62 to 1.98 V; with the eight's VDS held by an ideal
  cascode 0.9 %, and with an ideal mirror as well 0 %. The units themselves move G by
  2.6 % over the same range at a fixed tail current (the fbamp bench on the fixed-current
  bias of 184aa37).

Fix
  An lvt cascode (w 8) on the eight, its gate at xg1's gate plus xg1's own current through
  2 x 25 kOhm, holds their drains near 0.3 V at any supply; the mirror went to w 10 for
  headroom. The unit tail now moves 1.4 % from 1.62 to 1.98 V (bias bench, tt), and G at
  code 0 spreads from 0.3014 (ss_cold) to 0.3126 (ff_cold), +-1.8 % (fbamp bench at each
  locked corner).

Start-up pull-up outside the kit's ss model
-------------------------------------------

What failed
  The start-up's sensing pull-up as a pfet_01v8 w 0.42 l 20: an operating point of the
  bias bench at ss_cold stopped with "Fatal: Pclm = -0.00102272 is not positive" from the
  kit's BSIM4 check of that length bin. The transient benches ran on and printed figures;
  the check wrote the message to bsim4v5.out in the run folder only.

Cause
  The ss corner's parameters for the long-channel pfet bin give a negative channel-length
  modulation coefficient; tt and ff accept the same device.

Fix
  l 15, which the check accepts at all five locked corners (a one-device operating point at
  each, from l 4 to l 20): 0.73 uA at tt, 1.3 uA at ff_cold.

Threshold sweeps in .dc too slow
--------------------------------

What failed
  The first thresholds bench swept each logic pin with ``.dc`` in 1 mV steps. At tt one
  1801-point sweep of PD took about 4 minutes, and the run was stopped after 14 minutes
  in its third of ten sweeps, past the 10-minute budget of a bench at one corner.

Cause
  The sign-off's ``.spiceinit`` sets ``ngbehavior=hsa``. Under it ngspice's DC sweep of
  this macro does not converge from the previous point and runs dynamic gmin stepping at
  nearly every point: a trial sweep of 201 points of CODE0 took 70 s with 205 gmin
  steppings, against 4.7 s and 5 steppings with that setting left out.

Fix
  Each sweep is a ramp in ``.tran``, 0 V to VDD (or back) in 36 us with a step of at most
  20 ns (1 mV at 1.8 V). At tt the bench took 30 s, and VIL and VIH on the up and down
  ramps agreed within 1 mV; at ss_cold they did not (the next note).

Threshold ramp too fast at ss_cold
----------------------------------

What failed
  In the first whole ``make characterise`` the 36 us ramps read PD's VIL at 0.748 V going
  up and 0.740 V going down at ss_cold, and CODE0's 4 mV apart, where tt read them within
  1 mV.

Cause
  The outputs lag the ramp: PD's VIL read 8 mV apart at 50 mV/us, 1.4 mV at 5 mV/us and
  0.7 mV at 2.5 mV/us, as it would where a gate near its threshold drives its load
  through a high output resistance, most at the slow, cold corner. A ``.dc``
  sweep of PD at ss_cold over 0.73 to 0.76 V (61 points, a minute) put VIL at 0.7449 V
  and VIH at 0.7477 V with no difference between the directions.

Fix
  Each sweep runs fast to a quarter of VDD, then at 2.5 mV/us (a step of at most 100 ns)
  to three quarters, then fast to the rail, and the post script fails a threshold outside
  the slow stretch. At ss_cold PD now reads 0.7452 and 0.7482 V up, 0.7445 and 0.7473 V
  down, within 0.5 mV of the ``.dc`` sweep; the bench prints the largest difference
  between directions (0.85 mV at ss_cold) and takes about 70 s a corner.

Amplitude sweep lost its time step after the first transient
------------------------------------------------------------

What failed
  The first distortion_amp deck ran its 50 mVpp transient, then stopped each later one:
  ``&tmax: no such variable``, ``TSTEP is invalid``.

Cause
  The tone's frequency, period and time step were vectors of the ac plot. Each transient
  makes a new current plot, which does not hold them.

Fix
  They are kept as string variables before the amplitude loop; all six amplitudes run.

Feedback unit halves in another threshold bin
---------------------------------------------

What failed
  Drawn as an A B B A quad, each side of a feedback unit's pair split into two halves of
  w 0.5 (the schematic's single w 1 device cut in two): at the same gate bias each half
  ran 29% more current per um than the constant-gm reference's xg1, so the units' gm no
  longer followed gm(xg1)*Rb (fbamp bench, schematic, tt).

Cause
  The kit bins nfet_01v8_lvt by W per finger, and w 0.5 lies in the bin under w 1 to 3,
  with its own threshold and mobility. The reference's device (w 1) and the unit's halves
  then differ by more than their size.

Fix
  Each half is the reference's device, w 1 l 0.5, two a side (w 2 a side), with the tail
  doubled to 20 uA in two fingers of the VBNU diode's w 10 and the pfet loads in two w 3.5
  halves, so every copy runs at its reference's density and bin; R2 l 8.1 for G0 0.368
  (L0 1.105 at tt, row loop0).

A device probe voids the run once its block is extracted
--------------------------------------------------------

What failed
  The ac bench summed the feedback units' tail currents from their devices
  (``@m.xdut.xfb.xu0.xm5...[id]``); with a block extracted, ngspice stopped on the
  unknown device and signoff voided every ac run.

Cause
  Magic's extraction renumbers and flattens the devices inside a drawn block, so a
  schematic device name no longer exists in the netlist that runs.

Fix
  The rows' benches read pins, sources' currents and nets labelled in a drawn block's
  top cell only; the power-down current by branch moved to benches/power_breakdown.sp,
  run with ``--schematic`` by ``make breakdown`` (doc/power_breakdown.rst).

Post script without the project's Python
----------------------------------------

What failed
  ``signoff sim`` of a drawn block's configuration ran the ac decks, then every post
  script stopped: ``No module named scipy``.

Cause
  signoff runs ``python3`` from PATH; outside make, PATH did not hold the project's
  environment (build/venv), which the Makefile puts first.

Fix
  Outside make, ``export PATH=$PWD/build/venv/bin:$PATH`` before ``signoff sim``; make's
  targets already export it.

Q at code 3 from the summer's VF bus
------------------------------------

What failed
  With the summer drawn and extracted, Q at code 3 rose from 4.17 (all schematic) to 5.84
  at tt (signoff sim of signoff/summer.toml, ac, tt, with the earlier feedback units).

Cause
  VF ran on the bus farthest from gx's three cells and along the whole row: 36 fF on VF,
  whose pole with R2 sets the shadow loop's excess phase, which lifts Q at the top code.

Fix
  VF on the bus nearest the cells, 0.3 um wide, spanning only its three drops: 26 fF on
  VF and Q at code 3 5.56 at tt in the same run.

Q at code 3 over 8 with every block drawn
-----------------------------------------

What failed
  With fbamp drawn beside the core, the summer and the damping OTA, Q at code 3 read 8.28
  at ff_cold (``signoff sim signoff/shadowband.toml ac --corner ff_cold``, bias still a
  schematic) and 8.39 with the bias block drawn too, over the limit of 8; 6.58 before
  fbamp was drawn.

Cause
  fbamp's extracted VF carries 44 fF of wiring (the eight units' drains and the bus to
  R2). With the three gx gates it lowers the VF pole from 886 to 489 MHz at tt, and the
  shadow loop's delay at code 3, weighted G/(1 + G), lifts Q most at the fast, cold
  corner. Rz at l 8 (525 Ohm) had been sized for the delay without it.

Fix
  Rz l 11 (696 Ohm, Rz*C2 1.45 ns) in the schematic and in the core's layout script:
  Q at code 3 5.90 at ff_cold and 4.75 at tt in the same bench (l 10: 6.55, l 12: 5.36 at
  ff_cold); the ratio and f0 at code 0 move by under 1 %. The core's DRC and LVS stay
  clean (116.0 x 82.0 um).

VF wiring in the first drawn fbamp
----------------------------------

What failed
  The first cut of fbamp's layout put 67 fF on VF, and Q at code 3 read 4.70 at tt with
  fbamp alone extracted, against 3.83 on the schematic (``signoff sim
  signoff/fbamp.toml ac --corner tt``).

Cause
  Each unit's nd column ran beside its vf column for 16 um (about 2.4 fF a unit), the vcm
  column sat close, and every vf column spanned the 10 um tail fingers, since the drain
  tracks lay below the nfet row.

Fix
  The quad mirrored about its centre with the nd and vcm columns moved away (51 fF, Q
  4.48); the nfet row hung from its baseline, so the drain tracks face the pfet row and
  each vf drop is about 5 um (48 fF); the VF bus 1 um clear of the VSS bus and the VSS
  bus narrowed to 0.6 um (44.4 fF, Q 4.38).

Metal spacing at via stacks in fbamp and bias
---------------------------------------------

What failed
  Magic and the KLayout deck both reported metal 1 spacing at a vdd via stack in fbamp
  (unit 7's stack on the right-end pfet dummy's strip), metal 1 spacing at each bias row
  ring's supply stack (0.08 um from the first dummy's source strip), and metal 2 spacing
  between the paired stacks that take bias's over-row MIM bottom plates to the rings.

Cause
  The stacks' pads were placed by the devices' pitch, not by their own metal's spacing to
  the strips and to each other.

Fix
  fbamp's vdd column moved from 9.0 to 10.2 um into each unit; each bias ring has a 2 um
  margin inside it with the drops 0.6 and 1.4 um in; the paired stacks sit 0.8 um apart.

A hung row drawn upward
-----------------------

What failed
  fbamp's nfet row, drawn hanging from its baseline (gates down), first gave hundreds of
  licon and mcon errors, and LVS and extraction failed.

Cause
  The reflected device's origin was taken from the top of its diffusion, not the bottom.

Fix
  The origin is the baseline plus the device's lower diffusion edge (layout/fbamp.py,
  HangingRow).

VBN coupled to VBNU in the drawn bias block
-------------------------------------------

What failed
  With the bias block extracted, VBN moved 0.099 mV in the bias bench's VBNU hop against
  0.001 mV on the schematic (``signoff sim signoff/bias.toml bias --corner tt``).

Cause
  The vbn and vbnu buses ran side by side across the block's channel.

Fix
  The buses reordered so that vbnu sits between pdb and pd, which are driven: 0.030 mV.

The ratio's mismatch tail
-------------------------

What failed
  Over the 30 fixed-seed mismatch samples at tt (the ``ac`` bench, every analog block
  extracted) the ratio had mean 2.104 and sigma 0.037: mean less three sigma 1.994, under the
  plan's 2.05 (design review R26).

Cause
  The constant-gm reference set G's spread: one xg1 (lvt w 1 l 0.5, sigma(VT) about
  7.7 mV) against eight xg2 over about 100 mV on Rb. The fbamp bench over 30 samples
  (``signoff sim signoff/shadowband.toml fbamp --schematic --samples 30``) read the unit
  tail's sigma 10.5 % and G0's 7.0 %; the units' own spread (G3 against 8 G0) 1.5 %.

Fix, three recorded attempts
  1. Two xg1 against 32 xg2 (K = 16, Rb 13.1 kOhm as four segments of l 8.92), the
     reference's branches at 10 uA: G0's sigma 4.1 %; the ratio over the 30 extracted samples
     mean 2.107, sigma 0.0196, mean less three sigma 2.048 (``signoff sim ... ac --corner tt
     --samples 30``). Kept.
  2. As 1, with the VBNU diode doubled (two fingers at a unit's 20 uA, four cascode halves,
     four pfet copies): 2.029 over the 30 extracted samples (sigma 0.0257). Over 120
     schematic samples both read sigma 0.026 (0.0257 and 0.0259): the diode's share is
     small, and the 30-sample sigma itself moves by about 15 % whenever the device list
     changes the draws. Reverted.
  3. Schematic trials before them (30 samples each): four xg1 against 32 (K = 8) 2.027;
     four against 64 (K = 16) 2.036.
  What remains (sigma about 0.026 in 120 samples) is set mostly outside the reference: the
  units' pfet mirrors (gm/ID 12, w 3.5 halves), which weigh unit 0 against the other seven,
  and gx's three integrator cells against g2's. The row ratio_tail (the project's own)
  stays in signoff/pending with 2.048.

The tuning loop's first servo (tune)
------------------------------------

What failed
  In the first cuts of tune (its block bench, ``signoff sim signoff/shadowband.toml tune``):
  a pfet current source on vctl needed vctl near 0.4 V, under the servo's output range, and
  the loop railed at 76 uS; with the source's polarity changed, the servo's inputs were
  crossed and the loop stuck at zero current; a pfet diode in series with the bias resistor
  starved the servo and the one-shots (0.25 uA); at ss_hot the loop was 17 % off at 16 us
  while VBNT already read within 1 %; the five-transistor servo mirror left -5.6 to -8 mV on
  p - n; the transmission gates' pfet halves were off at mid-rail at 1.62 V and left Cs
  unsettled; the replica's output resistance turned the common-mode sawtooth on p and n
  into an error current.

Cause and fix
  vctl drives a degenerated nfet whose 1:8:8 pfet mirror feeds VBNT and ITUNE (vctl near
  0.9 V); the pair's gates swapped back; 400 kOhm straight into an nfet diode; the 1:8 mirror,
  a 2 uA servo tail and a 200 kHz zero; a w 4 l 2 mirror (-3 to -7 mV); switches n w 4, p w 4;
  1 pF from p and n to VSS.

What remains
  With 01v8 switches the loop locked 5.2 % above K*fclk*Cs at tt (+8.9 % at ss_hot, +2.9 %
  at ff_cold), 3.7 % of it not accounted for. With every mid-rail switch of lvt devices
  (see "The servo at its rail at ss_cold") it locks 2.4 % above at tt and 2.4 to 5.8 % over
  the corners: Cs samples the string's taps at the end of phase 1 while the replica sees
  them averaged with Cs's charging bursts (+3.6 %), the servo's p - n offset takes 2 %, and
  0.8 % is not accounted for. Cs is set by simulation so that the tuned f0 at code 0 sits
  mid-way in 12.4 MHz +-3 % over the corners; the comment beside it says so.

The lock counter in ngspice's steps (ctrl)
------------------------------------------

What failed
  ctrl's transistor bench counted 254 ck edges in place of 256 at tt, 210 and 219 at ff_hot.

Cause
  The simulator's 0.5 ns largest step against the ripple counter's edges; with 0.2 ns or
  less every edge counts once (benches/ctrl_tran.sp takes 0.2 ns).

Fix
  The bench's step; the counter is a ripple of six-NAND flip-flops, equal in function to the
  RTL's synchronous counter. Power-down leakage of its 64 off pfets (0.188 uA at ff_hot at
  L 0.18) fell to 0.051 uA with the flip-flops' pfets at L 0.25.

Whole-macro transients of TUNE = 1 too slow to lock
---------------------------------------------------

What failed
  The first tuned ac deck waited for the lock counter (21 us of transient) and ran 30
  mismatch samples: over 5 CPU-minutes a run, hours for the row; a lock from a start of
  0.9 V on the servo's nodes, 4.5 us long, had not settled (vctl moving 10 mV a us); a
  second transient from an extrapolated start was thrown off again by the other states
  (p, n, VBNT); after ``reset`` the deck's vectors were gone and every code's run failed.

Cause
  The servo settles with a time constant of about 3 us at tt and longer at ss_hot, and the
  whole macro costs about 15 CPU-seconds a simulated us with KLU (load time, 700 devices
  over 1,200 time points a us).

Fix
  One deck (benches/tuned.sp) per corner: a wake, 15 us of lock with the selects held at
  the hand-over's state, a lock check (vctl's last two 1 us averages within 1 mV, and vctl
  off its rails), then the held loop's ac, steps and, at tt, the hd3 tone; figures kept as
  strings across ``reset``. The 30 samples of TUNE = 1 run outside CI (make tuned).

The servo at its rail at ss_cold
--------------------------------

What failed
  At ss_cold (1.62 V, -40 C) tune's vctl sat at 1.617 V and the tuned f0 at code 0 read
  14.37 MHz; tune's bench read the integrators' gm 20.5 % over K*fclk*Cs.

Cause
  First read as the replica's tail headroom (its tail node at 0.10 V), which was a symptom:
  with the servo at its rail the tail carries 19 uA. Tune's bench also read p - n at
  -137 mV, which is -2*K*dV: the switched capacitors alone set p and n, and the replica's
  current never reached them. Every switch in tune that passes a mid-rail level was a
  transmission gate of 01v8 devices (L 0.15), and at 1.62 V and -40 C both its devices are
  nearly off at mid-rail (about 0.8 V of gate drive against thresholds near 0.8 V with body
  effect).

Fix
  Two attempts, each a tune bench run at ss_cold:

  1. The replica's output steering and its input chopper of lvt devices (nfet L 0.15, pfet
     L 0.35): the servo left its rail (vctl 0.83 V, p - n -6.6 mV), but Cs charged to only
     two thirds of the taps (K as Cs sees it 5.39) and the locked gm read 37 % under
     K*fclk*Cs.
  2. Cs's switches and their dummies of lvt devices too: locked at ss_cold in 2.84 us,
     vctl 0.98 V, gm 2.95 % over K*fclk*Cs, the replica's tail at 0.13 V. At tt gm reads
     2.44 % over (5.2 % before: Cs is 2 % larger with the lvt devices' junctions).
  The integrator cell's tail was left as it is.

The tuned deck's lock record cut too short
------------------------------------------

What failed
  Cut from 15.5 to 10 us to save CI time, the tuned deck refused its run at ss_hot: vctl's
  last two 1 us averages stood 2.3 mV apart (the limit is 1 mV).

Cause
  VBNT is within 1 % in under 5 us at every corner (tune's bench), but vctl keeps a tail of
  about 2 us at ss_hot (a run of the deck to 14 us: 8.8, 5.9, 3.7, 2.3, 1.4, 1.0, 0.6 and
  0.3 mV from one 1 us average to the next). The deck's .ic on the servo does not shorten
  it: the deck starts in power-down, whose switches pull vo and vctl to VSS before the wake.

Fix
  The record ends at 13 us (0.43 mV at ss_hot, 0.09 mV at tt).


The tuned f0's mismatch spread (tune)
-------------------------------------

What failed
  ``make tuned`` at 888cc17: over the 30 fixed-seed samples at tt, f0 at code 0 in TUNE = 1
  spread 10.59 to 13.94 MHz, sigma 0.85 MHz, against 0.41 MHz untuned (the ac bench's
  samples in the sign-off run of b97811e): the loop added spread where it should take it
  away. f0 followed the supply current (correlation 0.96) and vctl (0.83): the loop's
  locked current moved, not the copies.

Cause
  The servo's input pair (lvt w 2 l 1) is not chopped, and its offset enters against
  2*K*dV (148 mV at tt): about 5 mV of pair offset is 3 to 4 % of gm. Over 8 fixed-seed
  samples of tune's bench at tt, ITUNE's sigma was 9 %.

Fix
  The pair at w 8 l 4 (16 times the area): ITUNE's sigma over the same 8 samples 5 %. What
  is left is of the same order as the current chain's own mismatch (VBNT's diode against
  VBN's, the 1:8:8 pfet mirror, the replica's tails against the integrators').
  ``make tuned`` at c9ad3e5: over the 30 samples the tuned f0 at code 0 reads sigma
  0.61 MHz (10.80 to 13.38 MHz), against 0.37 MHz untuned in the sign-off run of the same
  revision: better than 0.85 MHz, still above the untuned spread. Not pursued further in
  this build: the next steps are chopping the servo as well, and larger devices in the
  current chain.


Mismatch samples on ngspice's transient op (ac bench)
-----------------------------------------------------

What failed
  In a CI run of d18cbe0 (62.7 minutes of wall time, 17,104 s of user time) the ac bench's
  35 runs took 6,439 s of wall time, 50 to 480 s each: 13 of the 30 fixed-seed samples at
  tt failed Newton, dynamic and true gmin stepping and source stepping, and fell back to
  ngspice's transient op, at 2 to 9 of a run's 9 operating points. One such sample
  (sample 3) took 246 CPU-s against 57 CPU-s once it converged, and its transient op left
  the supply current at code 3 1 % high (416.8 against 412.4 uA) and the ratio 0.2 % low
  (2.0456 against 2.0499).

Cause
  With CLK held low, two kinds of node have no DC path but leakage: the nodes between two
  off devices in ctrl's series stacks (NOR pull-ups, the flip-flops' NAND3 pull-downs),
  which a run of sample 3 found at 1.76 V and at 0.81 V depending on the method, and
  tune's switched-capacitor nodes (p, the replica's output, Cs's top plate: 0.04 V against
  0.78 V). The Jacobian is near singular there whatever the mismatch draw, and 13 of the
  30 draws tip it over.

Fix
  The ac deck (benches/ac_codes.spice) puts 100 GOhm from every node to ground
  (``.option rshunt=1e11``). 1 TOhm left 2 of 30 samples on the transient op; 100 GOhm
  left none, and the 35 runs took 30.9 CPU-minutes, 53 CPU-s a run (``signoff sim
  signoff/shadowband.toml ac --samples 30 -j 6``). f0 and Q at tt moved by under 0.01 %.
  The ratio's tail reads 2.028 (its row stays pending). The design itself still gives
  these nodes no defined DC state: a DC path for tune's servo with the clock stopped and a
  reset state for every flip-flop are later work (plan, section 15).


The tuned deck's lock from tune's locked control: the servo's inputs at the operating point
-------------------------------------------------------------------------------------------

What failed
  To shorten the tuned deck (its 13 us lock took 238 of its 264 CPU-s at tt), its lock's
  record was started with PD low and the servo's integrator, its output and the low-pass
  (vo, vz, vctl) set by ``.ic`` to the locked vctl that tune's bench finds at the corner.
  At tt vctl did not stay: it fell from 0.878 to 0.413 V in the first microsecond and stood
  at 0.932 V at 3 to 4 us (1 us averages 116 mV apart), and the deck fell back to its lock
  from a wake.

Cause
  The servo's inputs p and n have no path at DC but the replica's steered output current
  and the switched capacitors: the operating point put them where that current pushed them,
  far from their locked levels (0.888 and 0.889 V at tt), and from t = 0 the servo
  integrated the difference.

Fix
  tune's bench prints p and n's locked levels, make tune-lock writes them into the table
  beside vctl, and the deck sets them by ``.ic`` too. At tt vctl then moved 3.0 mV (the
  table's level is tune's bench's, 3 mV from the whole macro's) and settled to 0.88054 V,
  within 0.05 mV of the 0.88058 V that the lock from a wake reaches at 13 us; its 1 us
  averages at 2 to 3 and 3 to 4 us stood 0.43 mV apart, and the run took 150 CPU-s against
  264 (``signoff sim signoff/shadowband.toml tuned --corner tt``, analog blocks extracted,
  tune and ctrl schematics: the deck of 0d93b2a and the one c31db12 committed). f0 at each code
  moved by at most 0.02 %, Q by at most 0.0002, the supply currents by 0.04 uA, the
  settling by 0.04 ns and HD3 by 0.001 dB, the ratio not in its printed digits; the wake reads 1.217 against 1.231 us, its reference
  level now read at 3 us rather than 13 us.


CI over its time
----------------

What failed
  CI on a clean clone of d18cbe0 took 62.7 minutes of wall time and 17,104 s of user time,
  against the plan's 30 minutes. The macro's rows ended at 3,225 s and its faults 490 s
  later; modes, the longest single run (36 us of the whole macro with CLK running), began
  2,077 s in, since signoff starts runs in the order of the rows and the locked rows come
  first.

Cause
  Three things: 13 of the ac bench's 30 mismatch samples fell back to ngspice's transient
  operating point (the entry above); each drawn block's configuration ran the macro's whole
  ac bench (four codes) at every corner, beside the macro's runs; and every bench of TUNE = 1
  simulated the whole macro from a wake through the loop's lock (the tuned deck 13 us at each
  corner, power_tune 21.5 us, modes 36 us, clockvout 27.5 us).

Fix
  The ac deck's 100 GOhm shunts; the blocks' configurations on decks of the codes their rows
  read (0d93b2a); the tuned deck's lock from the locked control that tune's bench finds at
  the corner (the entry above); modes from the locked, handed-over state, 20 us; the supply
  current on ITUNE from clockvout's record and power_tune dropped; the power-down current on
  a 3 us record; KLU on hop and step. CI on a clean clone of 55c6e2e took 23 minutes 16 s,
  6,969 s of user and 154 s of system time, with the same rows met; clockvout (27.5 us from
  a wake, 612 s) is now the longest run.

The model in TUNE = 1 at K*fclk*Cs
----------------------------------

What failed
  The model in TUNE = 1 read f0 2.3 % (ff_cold) to 8.1 % (ss_cold) under the transistors'
  tuned f0 (``make tuned`` at c9ad3e5, doc/tuned.rst), against the 5 % that the model is
  held to untuned.

Cause
  It set every integrator cell to g = K*fclk*Cs, tune's target with Cs's strays. The loop
  locks the gm 3.0 to 7.4 % above that over the corners (tune's bench, gm_err_pct): K as
  the sampled Cs sees it and the servo's p - n offset ("The tuning loop's first servo",
  above).

Fix
  The model takes the gm that tune's bench reads at the locked tails (gm_us, two integrator
  cells on ITUNE's line), from a run whose ITUNE stays within 1 % of its final value through
  the window the gm is read over, and the model bench runs with tune in CI, against the
  tuned deck with full = 0; row model_tune holds the worst error over the codes at 5 %.
  Worst error over the four codes, and in brackets the same bench's at K*fclk*Cs: 0.85 %
  (4.33 %) at tt, 1.24 % (8.13 %) at ss_cold, 1.23 % (6.20 %) at ss_hot, 1.31 % (4.16 %) at
  ff_hot, 1.22 % (2.55 %) at ff_cold (``signoff sim signoff/shadowband.toml model --corner
  CORNER`` at d46fcf9, analog blocks extracted, tune and ctrl schematics).

What remains
  The error left is of the size of the untuned model's own (row model, 0.53 to 1.45 % in
  the same runs); how it splits between that error, the scaling of gd, gin and the output
  conductances by the integrator's ratio, and the whole macro's lock against tune's bench's
  was not measured. tune's bench reads its lock at 9.39 us with a time constant of 2.5 us
  at ss_hot, and at 8.55 us with 1.39 us at ff_cold, so its final window opens 1.85 and 3.92
  time constants after the lock, not the five that the lock's reading asks for (section
  13 of the architecture); through that window ITUNE stays within 1 % of its final value,
  which is what the model's gm needs.

The tuning loop's share of f0's sigma (tune)
--------------------------------------------

What failed
  ``make loop-share`` at 31c3afa (doc/loop_share.rst): tune's block bench at tt, the loop
  handed over, with one group of the loop's devices at a time raised by one sigma of the
  kit's threshold mismatch. The groups' shifts of the gm that the slaves see add to 5.44% in
  root sum of squares, and f0 follows that gm one for one, against the budget's 1.5% for
  the loop's share (architecture, section 13, "Revision 6").

Cause
  The replica's own gain errors, which the chopper does not remove and which the loop
  passes to every slave at full weight: its nfet output mirror (lvt w 0.45 l 0.5, sigma 16.3 mV
  between copy and diode) 3.5%, its pfet mirrors (w 1.6 l 0.5, 9.3 mV) 2.8 and 2.0%, its
  tails 1.1% and its pair 0.8%; 5.1% together. The servo's offset against 2*K*dV: its
  mirror 1.5% and its pair 1.4%; 2.0% together. VBN's diode and the ITUNE copy are inside
  the loop since the hand-over (0.02% and -0.03%), and VBNT's diode is out of it (under
  0.001%).

Fix
  Not made yet: this table is the first step the plan asks for. By its figures, averaging
  four replicas (each replica term halved) leaves 2.5% from the replica and 3.2% in all;
  1.5% with 1.0% left to the servo needs the replica's terms cut from 5.1% to about 1.1%
  (about 21 times the area of its mirrors, tails and pair) and the servo's from 2.0% to
  1.0% (four times the area of its pair and mirror, or its offset chopped). Not reconciled
  yet: the architecture's trial over the 30 samples (section 13, "Revision 6": tuned 4.15%
  with the tails on VBN, untuned 3.1%) gives a loop share of about 3% by that section's
  sigma_tuned^2 = sigma_untuned^2 - sigma_IREF^2 + sigma_loop^2, below this table's 5.4%
  (one-sigma threshold terms one at a time here, every mismatch term drawn at once there).

Attempts on the loop's share (tune)
-----------------------------------

What failed
  With the loop closed on VBN (the replica's tails on VBN once handed over), f0 at code 0 in
  TUNE = 1 spread more than untuned over the 30 fixed-seed samples at tt, each sample read on
  ITUNE and on IREF in the same run (the tuned deck, ``signoff sim
  characterise/characterise.toml tuned_ac --corner tt --samples 30 --at full=0``, analog
  blocks extracted, tune and ctrl schematics):

  1. one replica, the servo's pair w 8 l 4 and mirror w 4 l 2 (at 44891c3): tuned 5.73 %,
     untuned 4.44 %, the ratio (the loop's share) 5.16 %;
  2. three replicas in parallel on the same inputs and output, the string's dV a third
     (K = 24.5, three like units in parallel each side of mid), the input chopper five times
     wider, the dV taps decoupled, and the servo's pair and mirror at four times their area
     (a scratch copy of 0c69ebe's tune): tuned 4.14 %, untuned 3.11 %, the ratio 3.78 %;
  3. one replica, the servo's pair and mirror at four times their area (as built; the same
     command on a scratch copy of 0c69ebe's tune with that change): tuned 4.03 %, untuned
     4.08 %, the ratio 4.68 %; with Cs two thirds MIM (``make tuned`` at dc177a5): tuned
     4.05 %, untuned 4.08 %, the ratio 4.71 %.

  The budget is tuned no larger than untuned, met by the third within 1 %, and the ratio at
  most 1.5 %, met by none. The untuned sigma moves with the draws (4.44, 3.11 and 4.08 %
  for one untuned circuit: each change of the device list draws anew), hence both from one
  run.

Cause
  The replica's own gain errors, which chopping does not remove and which the loop hands to
  every slave at full weight: by the contributions table (doc/loop_share.rst) its nfet output
  mirror (lvt w 0.45 l 0.5, 16.3 mV between copy and diode), its pfet mirrors (w 1.6 l 0.5,
  9.3 mV) and its tails, 5.1 % of gm together, against 2.0 % from the servo. The ratio also
  carries what the IREF path alone sees, the test set's reference mirror and VBN's diode
  (1.7 % of the tails for one sigma of the diode): about 2.2 % together, so the ratio cannot
  come under about 2 % whatever the loop, and the 1.5 % budget for it is out of reach by
  construction. Three replicas cut the ratio from 5.2 to 3.8 % but not the tuned sigma against
  the untuned (1.33 against 1.29 times), and they cost 60 uA (tune at 134 uA at tt, 188 uA at
  ss_hot) and a locked gm further over K*fclk*Cs at the slow corners (tune's bench: 9.3 % at
  ss_hot and 13.4 % at ss_cold with 17.6 MHz, against 6.9 and 8.7 % with one replica), which
  would spread f0 in TUNE = 1 over the corners; they were not kept.

What remains
  The plan's other cut, the mismatch-critical devices of the integrator cell enlarged in
  every copy (its mirrors at 0.8 and 0.23 um2), changes the drawn core and summer, their
  excess phase and Q; it was not tried. The rows stay in signoff/pending (tuned_spread).

Lock at the top of the clock's range at ss_hot (tune)
-----------------------------------------------------

What failed
  With the lock read as ITUNE within 1 % of its final value, tune's bench at ss_hot with CLK
  at 17.6 MHz locked in 12.7 us, the record of 16 us ending before the final value
  (``signoff sim signoff/shadowband.toml tune --corner ss_hot --at fclk=17.6e6`` at 44891c3),
  against 10 us. Attempts, each that command on a scratch copy of tune: the servo's tail at
  3 uA (1.5 times its gain) 10.4 us, its time constant 3.3 us; with the source's degeneration
  also cut to 70 kOhm, 4.1 us there, but at ff_cold with 14.4 MHz the loop rang and never
  settled in the record, and at ss_cold with 17.6 MHz vctl ran to its rail and locked the
  replica's gm 39 % low; the servo's zero and the low-pass to vctl moved (330 and 165 kOhm)
  with the 3 uA tail: ss_hot at 16 MHz no faster (9.7 us) and ff_cold at 14.4 MHz ringing.
  With the servo at four times its area, 16.3 us in make tune-lock's 24 us record (its final
  value only 1.4 time constants after the lock, at 0c69ebe); with Cs two thirds MIM, which
  asks 3 % less current there, 13.7 us and 2.5 time constants (make tune-lock at dfe2fe5).

Cause
  At 1.62 V and 85 C the tails carry 1.8 times their nominal current at 17.6 MHz, and their
  VDS margin is 6.7 mV (15 mV with the present Cs; tune's bench's probe integrator): the replica's gm flattens against
  its current, and the loop's gain with it, so ITUNE creeps. A larger loop gain that speeds
  this corner makes the cold, fast corners ring: the loop's gain spreads about five times
  over the corners (time constants 0.45 us at ss_cold to 2.5 us at ss_hot at 16 MHz).

What remains
  Rows lock_tune_ends and lock_final_tune_ends stay in signoff/pending with 13.7 us. The
  headroom is the integrator cell's and VCM's (drawn blocks): more of it at 1.62 V would
  serve the slaves at that corner as well.

Cs's composition for the crossings (tune)
-----------------------------------------

What failed
  With Cs 82 % MIM, f0 at code 0 in TUNE = 1 read 11.83 MHz (-4.6 %) at ss with low R and C,
  85 C, 11.83 (-4.6 %) at ff, 1.62 V, 85 C with low R and C, 11.93 (-3.8 %) at ss, low R and
  C, -40 C, and 12.91 MHz (+4.1 %) at ff, high R and C, 85 C, against +-3 % of 12.4 MHz, while
  the locked corners read 12.27 to 12.58 (the tuned deck on the crossings' configuration at
  44891c3, ``signoff sim crossings/crossings.toml tuned_ac --corner CORNER --samples 0 --at
  full=0``).

Cause
  The crossings take R and C low or high together. Cs followed the cap corner as sqrt(C1*C2)
  does (0.82 against 0.83 of it), so the cap corner left f0 alone, but the res corner did
  not: at low R, L0 falls (the constant-gm reference's G0, about -1.9 % in f0) and K as Cs
  sees it falls (about -1 %), and the replica's gm over K*fclk*Cs moves with the process.

Fix
  A Cs that follows the cap corner less than sqrt(C1*C2), so that the cap corner takes back
  the res corner's terms: a larger share of lvt gate capacitance, which follows the process
  instead. Attempts, each the same command at every corner and crossing on a scratch copy of
  tune:

  1. MIM 10.8 um and gate w 6 l 4 (about 45 % gate): the crossings within -1.3/+1.3 % of tt,
     but Cs 2.6 % large; scaled to MIM 10.65 um and gate w 5.85 l 4: 12.19 and 12.51 MHz at
     the two worst crossings, but 11.97 MHz (-3.4 %) at ss_hot and 12.84 (+3.5 %) at ff_hot:
     the gate's capacitance moves with the process (at ss the plates, 0.74 to 0.9 V, leave
     the lvt channel less inverted);
  2. MIM 11.73 um and gate w 4.2 l 4 (about 27 % gate): 12.02 (-3.06 %, ss, low R and C,
     85 C) to 12.64 MHz (+1.94 %) over the crossings, 12.15 to 12.59 MHz over the locked
     corners, 12.33 at tt;
  3. as built: the same mix with Cs 0.5 % larger (MIM 11.76 um, gate w 4.22 l 4), which
     moves every f0 up alike, to about -2.6/+2.4 %; ``make crossings`` and the sign-off run
     read it (doc/crossings.rst, README).
f0 in TUNE = 1 at the crossings
-------------------------------

What failed
  f0 at code 0 in TUNE = 1 against 12.4 MHz +-3 % (architecture, section 13, "Revision 6"),
  from ``make crossings`` at b8e1fe6 (the tuned deck with ``--at full=0`` at each corner, one
  corner at a time; every analog block but tune and ctrl extracted; doc/crossings.rst):
  11.82 MHz (-4.64 %) at ss_lowrc_hot, 11.83 (-4.59 %) at ff_lv_hot, 11.93 (-3.79 %) at
  ss_lowrc_cold and 12.91 (+4.14 %) at ff_highrc_hot; ff_highrc_cold reads +2.94 %, the
  locked corners 12.27 to 12.58 MHz (-1.06 to +1.44 %).

Cause
  The budget in doc/crossings.rst, every term from a run at the corner, adds up to the
  measured f0 at each corner. Against tt, the worst crossings move by L0 (fbamp's G at code
  0: -2.55 % at ss_lowrc_hot, -2.08 at ss_lowrc_cold, -1.00 at ff_lv_hot, +1.79 at
  ff_highrc_hot), K as Cs sees it (-1.00 to +1.13 %: its excess over the count goes as the
  string's R times Cs), the servo's offset (-2.06 to +1.29 % over all corners, largest at ss
  and 1.62 V) and the transistors against the model at tune's locked gm (-2.74 % at
  ff_lv_hot, against -1.30 % at ff_hot, which differs from it only by the supply). L0 and
  K follow the R corner, which the kit's corners move with the C corner. Cs's own
  composition is not what sets them: the MIM's three places (Cs, C1, C2) net -0.56 to
  +0.53 %, Cs's nfet gate and the switches' channels and junctions -0.43 to +0.11 %, since
  Cs's MIM share (0.81) matches sqrt(C1*C2)'s and the nfet gate moves only -2.5 to +1.9 % over
  the process and not with the C corner (benches/cs_parts.sp and a scratch deck of the
  kit's n+ diode and the gate at the same levels, at every corner). The meter's rest
  (what tune's Cs meter reads beyond the plates' own parts, 28 fF at tt: the charge taps'
  nodes seen through phase 1's switches, of which a scratch variant of the small deck, one
  plate's tap loaded with its two resistors, gave 5 fF at tt) moves -2.5 to +1.9 %, lowest at ss and 1.62 V, and the locked
  gm's remainder over K*fclk*Cs moves against it; the two together add +0.8 to +2.9 %
  against tt.

Fix (proposed; tried at three crossings and one locked corner; the mix as built is the next entry's)
  Let Cs follow the C corner less than sqrt(C1*C2) does, so that the C corner stands in for
  the R-driven L0 and K: a smaller MIM share, the rest the nfet gate, which moves with
  neither. Per plate MIM 11.6 x 11.6 um (from 13.2) and the gate w 3 l 6 (from l 2.3): Cs
  0.882 pF at tt (0.880), its MIM share 0.63 (0.81). The first-order prediction from the
  runs above (f0 as Cs, K's excess over 8 as Cs; the MIM from model_caps' densities, the
  gate from the scratch deck) puts every corner within -2.5 to +2.5 %: tt -0.08,
  ss_cold -0.65, ss_hot -1.99, ff_hot +2.50, ff_cold +2.02, ss_hv_cold +0.56, ff_lv_hot
  -2.28, ss_lowrc_cold -1.24, ss_lowrc_hot -2.47, ff_highrc_cold +1.40, ff_highrc_hot
  +2.34. A scratch copy of spice/tune.spice with those four sizes changed, on b8e1fe6, run
  by ``signoff sim crossings/crossings.toml tuned_ac --corner C --samples 0 --at full=0 -j 1``
  (and tune's bench at the first two):

  ============= ========== ============ ============ ========================
  corner        f0 before  f0 trial     predicted    tune's bench
  ============= ========== ============ ============ ========================
  ss_lowrc_hot  -4.64 %    -2.44 %      -2.47 %      Cs +2.15 %, gm +2.29 %
  ff_lv_hot     -4.59 %    -1.28 %      -2.28 %      Cs +2.26 %, gm +2.36 %
  ff_highrc_hot +4.14 %    +2.29 %      +2.34 %
  ff_hot        -0.37 %    +2.43 %      +2.50 %
  ============= ========== ============ ============ ========================

  (12.098, 12.241, 12.684 and 12.701 MHz; every lock settled, vctl's 1 us averages within
  0.65 mV). At ff_lv_hot f0 rose 1.1 % more than tune's gm, which is not explained here.
  Adding the kit's n+ diode to Cs (20 um2 a plate) narrows the prediction to +-2.3 % only.
  Not committed: the other locked corners and crossings were not run with it, ff_hot, a
  locked corner, stands at +2.43 %, within the budget by 0.6 %; it needs the tuned deck at
  every corner, ``make tune-lock`` and the rows of TUNE = 1 rerun, and it holds only while
  the kit's corners move R and C together. The terms at their source lie outside Cs: L0's
  spread in fbamp's reference (signoff/pending, loop_spread_crossings), the servo's offset
  (a chopped servo pair) and the supply dependence at ff, 85 C.
