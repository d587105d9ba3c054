# shadowband

shadowband is a gm-C band-pass channel filter for the IF strip of a low-power receiver
that hops between adjacent channels, on SKY130 at 1.8 V. A feedback amplifier of gain G
closes a shadow loop around a multi-input OTA-C biquad, so the centre frequency scales as
sqrt(1 + L), with the loop factor L = G*gx/g2. Two static code pins switch G through G,
2G, 4G and 8G by enabling binary-weighted gm units, while the integrators, their bias and
their capacitors stay untouched. Nothing is trimmed.

The loop's input gx is three copies of the integrator's own cell, so gx/g2 = 3 is a count
of like cells, and the units' tail current comes from a constant-gm reference whose
resistor Rb is res_high_po of R2's width beside R2, so G = N*gu*R2 goes as R2/Rb. The
code-3 to code-0 ratio is then 2.09 to 2.12 at every locked corner and at least 2.04 at
every crossing, above the specification's stretch of 2.0.

Every block is transistors and the kit's resistors and capacitors. The five analog
blocks are drawn, each by its own short script: the biquad core (`shadow_core`: both
integrators with their common-centroid input pairs, C1, C2 and Rz), the summing OTAs
(`summer`), the damping OTA (`ota_damp`), the feedback amplifier (`fbamp`: the eight units,
R2 and Rb) and the bias block (`bias`). Each passes DRC and LVS in its own configuration,
and every whole-macro row simulates their extracted netlists. The control logic is a
schematic of static CMOS cells, and the routes between blocks are estimated wire loads
until the macro is drawn whole.

A mode TUNE (pin TUNE = 1, a 16 MHz clock on CLK) puts the filter on its channel: a new
cell, tune, holds a replica of the integrator cell (ota_int itself, its input chopped at
fclk/2 with its output steered alike) at the conductance of a switched capacitor,
g = K*fclk*Cs, and hands its tail current ITUNE to the bias block in place of IREF once
ctrl's lock counter has seen 256 clock periods after a wake; a missing clock falls back to
IREF. tune and the clocked ctrl are schematics until the whole macro is drawn. In TUNE = 0
(CLK and TUNE low) the macro is as before, every row of the specification judged there.

The datasheet, with the pins, the modes and every figure with its source, is
doc/datasheet.rst.

## Block diagram

```
            1k                                          VOUT = node 1
  VIN --/\/\--+                                  +-----------+----> 0.5 pF + next gate
              |                                  |           |
          [gin OTA]---> node 1 <---[-g1 OTA]-- node 2 <--[+g2 OTA]---+
              |           |  C1        C2 + Rz   ^                   |
              |      [gd OTA to VCM]             +---[+gx: 3 OTAs]<-- VF against VCMR
              |                                                ^
              |        fbamp: N x gm_unit (node 1 vs VCM) -> VF --R2--> VCMR
              |                N = 1, 2, 4, 8;  Rb beside R2, to the bias block
  IREF --> bias: VBN (fixed tails), VCM, VCMR; constant-gm reference on Rb -> VBNU
          (unit tails), with its start-up; all open in power-down
  PD, CODE1:0 --> ctrl: EN3:0 / ENB3:0 break-before-make, PD buffers
  CLK, TUNE  --> ctrl: CLK gated by PD (ck), the chopper's phase (chp), the lock counter,
                 seli / selt break-before-make: IREF or ITUNE onto the VBN diode
  ck, chp --> tune: ota_int replica on VBNT, chopped; Cs from a poly string about VCM;
          servo -> low-pass -> source -> VBNT and ITUNE (to bias); mclk (missing clock)
```

With g1 = g2 = g and gx = 3g, the node equations give

    H(s) = gin*s*C2 / (s^2*C1*C2 + s*gd*C2 + g1*(g2 + G*gx))
    f0 = fb*sqrt(1 + L),   fb = sqrt(g1*g2/(C1*C2)) / (2*pi),   L = G*gx/g2 = 3G
    G = N*gu*R2,   gu*Rb = constant of the reference,   so G goes as N*R2/Rb

The feedback enters the low-pass input, so it is negative at DC and adds to the constant
term only. At tt the loop factor at code 0 is L0 = 1.10 (G0 = 0.367), fb = 8.6 MHz.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | input | signal, biased at VDD/2 by its source, driven through 1 kOhm |
| VOUT | output | node 1 at VCM; drives 0.5 pF and the next stage's input device; high impedance in power-down |
| IREF | input | 10 uA reference current into the macro; opens in power-down |
| PD | input | 1 powers down |
| CODE0, CODE1 | input | static gain code k = 2*CODE1 + CODE0 |
| CLK | input | reference clock for TUNE = 1, CMOS levels, 16 MHz (14.4 to 17.6); gated by PD at its input; low in TUNE = 0 |
| TUNE | input | static: 1 runs the integrators' tails from the tuning loop once locked, 0 from IREF |

| PD | code | units on | gain |
|---|---|---|---|
| 0 | 0 | 1 | G0 |
| 0 | 1 | 2 | 2 G0 |
| 0 | 2 | 4 | 4 G0 |
| 0 | 3 | 8 | 8 G0 |
| 1 | any | 0 | bias and reference off, IREF open, dividers open |

## Results

The latest whole sign-off run is of revision 498954d (`bash .ci/run` on a clean clone with
an empty HOME, 2026-12-25: 31 minutes 28 s of wall time, 10,902 s of user and 146 s of
system time on the eight cores, every bench's time printed): shadowband ends SIGNOFF OPEN
with 42 of its 46 rows met and 6 of 6 faults caught, the four open rows the project's own and
in signoff/pending: ratio_tail (2.016 against 2.05, after three recorded attempts),
lock_tune_ends and lock_final_tune_ends (ss_hot at 17.6 MHz) and gm_tune_spread; shadow_core,
bias, fbamp, ota_damp and summer each end SIGNOFF PASS. No run of a row fell back to
ngspice's transient operating point; one run of a planted fault did (chopper_phase at
ss_cold: the Cs meter's operating point after tune's transient, with the servo driven to a
rail by the reversed steering; the row gm_tune catches the fault there). Its every row, worst value and corner is
doc/datasheet_results.rst (generated by `make datasheet` from that run), and mode TUNE below
quotes it. The tables that follow in this section are from the earlier run of c19678a,
before tune and the clocked ctrl were in the netlist; that run's untuned figures and this
one's agree within 0.1 MHz on f0 at code 0 at every corner.

Every figure below is from the whole sign-off run of revision c19678a (`make test` on a
clean clone, which runs `signoff run` on each configuration under signoff/, 2026-12-24
05:25 UTC), unless the row names another run. In that run every analog block (the core,
the summer, the damping OTA, the feedback amplifier and the bias block) is its netlist as
Magic extracted it, with capacitance only, and the control logic is its schematic; the
routes between blocks are estimated loads (spice/shadowband.spice). The worst corner is
given where the row covers every corner. All six configurations end SIGNOFF PASS:
shadowband with 22 of 22 rows and 5 of 5 faults; shadow_core, fbamp, summer, ota_damp
and bias each with drc, lvs, pex and its row, and shadow_core and fbamp with their
layout faults.

The four rows that the specification holds on extracted blocks, with the core alone
drawn beside them (`make core-only`: `signoff sim characterise/core_only.toml ac noise -j 4
--out build/core_only/run`, revision 158d16f, the same circuits and layouts as c19678a):

| row | limit | core alone extracted | all five extracted | where (all five) |
|---|---|---|---|---|
| centre-frequency ratio, code 3 to code 0 | >= 1.4 | 2.102 (2.102 to 2.118) | 2.094 (2.094 to 2.115) | ff_hot |
| code-0 centre frequency | 8 to 20 MHz | 9.77 to 16.32 MHz | 9.56 to 15.88 MHz | ss_hot to ff_cold |
| code-0 centre frequency, 30 mismatch samples | 8 to 20 MHz | 10.98 to 12.96 MHz | 11.12 to 12.80 MHz | tt |
| output noise, 1 to 50 MHz, code 0 | <= 400 uVrms | 271.8 uVrms | 281.5 uVrms | tt |
| highest Q over the codes (row q_high, <= 8) | <= 8 | 3.82 (ff_hot) | 5.73 | ff_cold |

Drawing the other four blocks lowers f0 at code 0 by 2 to 3 % (their wiring on nodes 1 and 2 and on
the gx and gin gates) and raises Q at code 3 most: fbamp's extracted VF carries 44 fF of
wiring (the eight units' drains and the bus to R2), which lowers the VF pole from 886 to
489 MHz at tt and adds delay to the shadow loop. Rz, lengthened from l 8 to l 11
(696 Ohm, doc/failures.rst), answers it: with l 8, Q at code 3 reached 8.39 at ff_cold.
signoff prints these rows as "met on the schematic", which is its word for a row that
names no cell; the runs' netlists (`cells.spice` in each run folder) hold each drawn block
as Magic extracted it.

The other rows, every analog block extracted:

| row | limit | result | where |
|---|---|---|---|
| stretch: ratio, code 3 to code 0 | >= 2.0, gates nothing | 2.094, met at every corner | ff_hot |
| smallest step between adjacent codes | >= 1.01 | 1.228 | ss_hot |
| Q over codes | 1 to 8 | 1.88 to 5.73 | ss_hot, ff_cold |
| step settling, slowest code | <= 2 us | 0.32 us | ss_hot |
| HD3, 50 mVpp at the code-0 centre | <= -40 dBc (stretch -46) | -57.5 dBc | tt |
| supply current, code 3 | <= 1.6 mA | 0.386 mA | tt |
| power-down current, I(VDD) + I(IREF) | <= 2 uA | 0.035 uA, of which I(IREF) 0.15 nA | ff_hot |
| whole macro through its pins: ring ratio, code 3 to code 0 | >= 1.4 | 2.09 at tt, 2.085 worst | tt; ss_hot |
| wake from power-down, nodes at VSS | <= 10 us | 1.22 us | ss_cold |
| model against transistors, worst f0 error over the codes | <= 5 % | 1.49 % | ff_cold |
| project row startup: unit tail within 2 % after a 50 us supply ramp and after a PD wake | <= 3 us | 1.62 us | ss_cold |
| project row loop0: L0 = G0*gx/g2 | 1.067 to 1.133 | 1.079 to 1.119 | ss_cold, ff_cold |
| control logic, self-checking bench on the RTL: mismatching outputs | 0 | 0 of 1472 checks | once |
| control logic, reset test: outputs X or Z after PD settles | 0 | 0 in 4002 samples | once |
| control logic through the OpenROAD flow: worst setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 5.87 ns, 0.40 ns | ss -40 C 1.60 V; ff -40 C 1.95 V |
| routing violations after detailed routing | 0 | 0 | once |

The rows startup and loop0 are the project's own (signoff/shadowband.toml), not the
specification's: the plan's wake budget with the reference (3 us) and its loop factor of
1.1 within 3 %. The wake and the start-up are slower than with the earlier 2.5 pF on VBNU
(0.97 and 0.72 us at the b085aa4 sign-off): VBNU's decoupling is now 10 pF, 25 times the
four-unit group's tail gates, which the reference charges at wake.

Each drawn block's own configuration (same run) holds one row of the specification with
that block alone extracted and the rest of the macro as schematics:

| configuration | row | limit | worst | where |
|---|---|---|---|---|
| shadow_core | f0 at code 0 | 8 to 20 MHz | 9.77 MHz | ss_hot |
| fbamp | ratio, code 3 to code 0 | >= 1.4 | 2.100 | ff_hot |
| summer | f0 at code 0 | 8 to 20 MHz | 10.27 MHz | ss_hot |
| ota_damp | Q at most 8 | <= 8 | 3.63 | ff_hot |
| bias | power-down current | <= 2 uA | 0.035 uA | ff_hot |

The ratio, G0 and L0 per corner, from the same run (ac and model benches; the model bench
runs the fbamp bench on the extracted fbamp):

| corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ratio, code 3 to code 0 | 2.104 | 2.115 | 2.102 | 2.094 | 2.109 |
| stretch row, >= 2.0 | met | met | met | met | met |
| G0 | 0.367 | 0.360 | 0.363 | 0.368 | 0.373 |
| L0 | 1.100 | 1.079 | 1.090 | 1.105 | 1.119 |

The tt figures per code, from the `ac` bench in the same run:

| code | f0 (MHz) | Q | peak gain (dB) | supply current (uA) |
|---|---|---|---|---|
| 0 | 12.14 | 1.98 | -0.70 | 245.8 |
| 1 | 14.92 | 2.46 | -0.56 | 265.9 |
| 2 | 19.23 | 3.27 | -0.28 | 306.0 |
| 3 | 25.53 | 4.65 | +0.34 | 386.3 |

Each unit adds 20 uA of tail current (the fbamp bench: 20.06, 40.12, 80.24 and 160.47 uA
over the codes at tt). The power-down current by branch, which reads devices inside the
blocks, is a schematic run of its own: `make breakdown`, doc/power_breakdown.rst.

Block benches at tt, as the model bench runs them in the same sign-off run (each biased by
the macro's own bias cell; build/signoff/shadowband/spec/model/tt); ota_int and ota_gd are
the schematic cells, fbamp its extraction:

| block | gm | gm*Rout | phase lag at 20 MHz | tail |
|---|---|---|---|---|
| ota_int (g1, g2, each gx copy) | 115.6 uS | 94 | 2.23 degrees | 14.0 uA |
| ota_gd (gd, gin) | 80.5 uS | 85 | 2.02 degrees | 10.5 uA |
| fbamp | G = 0.367 at code 0, 2.800 at code 3 (read at 10 MHz); one unit 123.7 uS | | 3.38 degrees | 20.1 uA a unit |

The VF pole sits at 489 MHz at tt on the extracted fbamp (R2*C_VF 0.33 ns with 116 fF on
VF: the three gx copies' gates, the units' drains and the drawn wiring), against 886 MHz on
fbamp's schematic; Rz*C2 (696 Ohm, 1.45 ns) answers the loop's delay at code 3.

The output noise at tt, 281.5 uVrms, splits by block as the noise bench prints it: the
summer 182.8 uVrms (gin and the three gx cells), the core 149.8, the damping OTA 103.1, the
units 86.0, R2 60.7, the bias block 39.7 and the 1 kOhm source 11.5.

doc/crossings.rst holds the block benches, tune's bench and the tuned deck at every corner
and crossing, with the budget of f0 at code 0 in TUNE = 1.

### Mode TUNE

TUNE = 1 with CLK at 16 MHz, every analog block but tune and ctrl extracted (tune and the
clocked ctrl are schematics). The bench `tuned` wakes the macro with the clock running and
reads the wake on IREF (the lock counter hands over 16 us after it); it then locks the loop
in a 4 us record that starts from the locked control that tune's bench finds at the same
corner (benches/tune_lock.spice, generated by `make tune-lock`), checks the lock (vctl's
1 us averages at 2 to 3 and 3 to 4 us within 1 mV and vctl off its rails; where they are
not, the loop locks from a wake in a 13 us record and is checked the same way), then holds
the servo's control and the two selects with bench sources, stops the clock and runs .op,
.ac, the steps and, at tt, the hd3 tone as the untuned benches do.
Figures from the whole sign-off run of revision 498954d (`bash .ci/run` on a clean clone
with an empty HOME; build/signoff/shadowband), every analog block but tune and ctrl
extracted, TUNE = 0 from the ac bench of the same run; the tuned deck also reads f0 at code
0 on IREF in the same run (beside TUNE = 0's column):

| corner | f0 code 0, TUNE = 0 | f0 code 0, TUNE = 1 | ratio, TUNE = 1 | highest Q, TUNE = 1 | step settling, TUNE = 1 | wake on IREF, TUNE = 1 |
|---|---|---|---|---|---|---|
| tt | 12.13 MHz | 12.39 MHz | 2.104 | 4.62 | 0.29 us | 1.28 us |
| ss_cold | 11.78 MHz | 12.36 MHz | 2.121 | 3.91 | 0.25 us | 1.23 us |
| ss_hot | 9.54 MHz | 12.22 MHz | 2.113 | 3.73 | 0.25 us | 1.04 us |
| ff_hot | 12.59 MHz | 12.66 MHz | 2.091 | 5.57 | 0.32 us | 1.04 us |
| ff_cold | 15.90 MHz | 12.62 MHz | 2.107 | 5.93 | 0.35 us | 1.13 us |

The window for f0 at code 0 in TUNE = 1 is 12.028 to 12.772 MHz (12.4 MHz +-3 %); untuned,
f0 at code 0 spreads 9.54 (ss_hot) to 15.90 MHz (ff_cold) over the same corners. HD3 at 50 mVpp, code 0, tt:
-57.7 dBc in TUNE = 1.

tune's block bench, same run (schematic): lock from a wake, read as ITUNE within 1 % of its
final value, 5.37 (tt) to 8.80 us (ss_hot) at 16 MHz, the final value over the record's last
2 us, at least five of the loop's time constants later; the integrators' gm at the locked
tails 3.0 % (ff_cold) to 7.5 % (ss_cold), 3.6 % at tt, above K*fclk*Cs; ITUNE 10.16 uA at tt
(7.38 at ff_cold to 14.53 at ss_hot); tune's supply 75 uA at tt (92 uA at ss_hot, against
the plan's 150 uA); the slaves' stand-in's tails 41 mV above VDSAT at ss_hot (177 mV at tt);
dead time of the two phases 0.85 ns at tt; the missing-clock flag 0.93 us after the clock
stops at tt. CI runs tune's bench at 14.4 and 17.6 MHz too (10 more runs) and its locked gm
over the 30 mismatch samples (bench tune_gm: 8.12 % sigma/mean against the contributions
table's 6.3 %, pending). The whole sign-off run took 31 min 28 s on 8 cores (10,902 s of user
time, the benches 9,859 s of it in the macro's configuration), within the 32 minutes of the
run before the tuned mode's accuracy work, over the plan's 25 (section 15), which the next
work on CI's budget takes up.

Every switch in tune that passes a mid-rail level is of lvt devices: with 01v8 devices they
were nearly off at 1.62 V and -40 C, where the loop then never locked, and the loop locked
8.9 % above K*fclk*Cs at ss_hot (doc/failures.rst, "The servo at its rail at ss_cold").

The other tuned benches at tt, the sign-off run of 498954d: TUNE 1 to 0 and 0 to 1 at two clock phases and
CLK stopped for 5 us keep VBN, averaged over a clock period, at 0.889 of its settled level
at the least; IREF holds VBN again 0.94 us after the clock stops; each change of TUNE
selects the right current (4 of 4); through all of it VOUT moves 7.0 mV at most. The modes
bench starts locked and handed over, with the chopper's flip-flop set so that the clock
stops in the phase that sags VBN more (0.889 and 7.0 mV; the other phase, and the earlier
36 us record from a wake, read 0.917 and 5.9 to 6.0 mV: `signoff sim` at tt, analog blocks
extracted, tune and ctrl schematics, on the deck c31db12 committed and on that of 0d93b2a).
The clock's tones at VOUT at fclk and 2 fclk, input at rest, are 14.7 uV peak at worst
against 100 uV, with the chopper's kicks on the replica's tails on VBN itself. The
chopper's tone at fclk/2, inside the pass band, is not in this figure. That record wakes
the macro and lets the counter hand VBN over (16.0 us after the wake). In TUNE = 1 the
supply current at code 3 is 0.479 mA at tt (from the same record), and the power-down
current with CLK running 0.073 uA at ff_hot.

Once the lock counter hands over, the replica's tails move from its own line VBNT to VBN
(break-before-make on ctrl's selects), so the loop closes through VBN's diode and the ITUNE
copy and holds the slaves' own line; VBNT keeps the loop locked while TUNE = 0.

Over the 30 fixed-seed mismatch samples at tt (`make tuned` at dc177a5, doc/tuned.rst), each
sample reads f0 at code 0 on ITUNE and then, in the same run, with the held selects moved to
IREF: sigma 4.05 % tuned against 4.08 % untuned on the same draws (12.47 and 12.04 MHz mean),
so the tuned mode spreads no more than the untuned; their ratio, the loop's share, spreads
4.71 % against the budget's 1.5 %, which the test set's reference mirror and VBN's diode,
about 2.2 % together and carried by the IREF reading alone, put out of reach (signoff/pending
`tuned_spread`). The loop's own contributions, one group of its devices at a time with its
threshold raised by one sigma of the kit's mismatch (`make loop-share` at 31c3afa, tune's
block bench at tt, doc/loop_share.rst; the servo then at a quarter of its present area): the
replica's nfet output mirror 3.5 %, its pfet mirrors 2.8 and 2.0 %, its tails 1.1 % and its
pair 0.8 %; the servo's mirror 1.5 % and pair 1.4 %, now about halved; VBN's diode and the
ITUNE copy, inside the loop, 0.02 and -0.03 %. Three averaged replicas cut the ratio to
3.8 % but not the tuned sigma against the untuned, and cost 60 uA and a wider spread over
the corners; they were not kept (doc/failures.rst, "Attempts on the loop's share").

The clock's range, `make tuned` at dc177a5: f0 at code 0 within -2.3 % (ss_hot, 14.4 MHz)
to +2.5 % (ff_hot, 17.6 MHz) of 12.4 MHz * fclk/16 MHz at every locked corner and both ends
of 14.4 to 17.6 MHz. tune's bench runs at both ends too (rows gm_tune_ends, lock_tune_ends,
lock_final_tune_ends); its lock, read as ITUNE within 1 % of its final value, stays within
10 us but at ss_hot with 17.6 MHz, 13.7 us, where the tails carry 1.8 times their current
with 15 mV of VDS margin at 1.62 V (pending; doc/failures.rst, "Lock at the top of the
clock's range at ss_hot"). The model in TUNE = 1 takes the locked gm from tune's bench at
the same corner: 0.85 to 1.32 % from the transistors at every code and corner (row
model_tune; `make tuned` at dc177a5). The output noise with the loop held: doc/tuned.rst.

### Model

The model (shadowband/model.py) writes the biquad's node equations with each OTA's gm,
output conductance, excess delay and pin capacitance, gx as three integrator cells, the
feedback gain with its VF pole, C1 and C2 with every parasitic and load on their nodes,
and Rz. It sweeps the response and reads f0, Q and peak gain with the ac bench's own
finder, integrates the output noise from each block's noise current, and splits f0's error
against the plan's ideal design among gm, G, the capacitors, the parasitics, the output
conductance and the excess delay, with shares that add up to the whole.

Its command bench (`model`, shadowband/modelbench.py) runs at every locked corner. Under
that corner's models it runs the ota_int, ota_gd and fbamp block benches, a deck that
measures two MIM sizes, two Rz lengths and the next stage's gate, and the whole macro's ac
bench. It reads C1, C2, Rz, the wiring on nodes 1 and 2 and gx's copies by net name from
the netlist that the ac bench simulates, flattened under the macro, so it follows a
resized MIM unit or a flat extraction without estimated loads. Worst f0 error over the
four codes, same sign-off run:

| corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model f0 error, worst code | 0.98 % | 0.56 % | 0.59 % | 1.18 % | 1.49 % |

CI runs the bench with `tune`, which puts the model in TUNE = 1 as well: tune's block bench
gives the gm at the locked tails (two integrator cells on ITUNE's line), every integrator
cell of the model takes it (gd and gin by the same ratio), and the tuned deck with full = 0
(the loop locked in the whole macro, then held; .ac at the four codes) gives the
transistors' f0. Row `model_tune` (the project's own, 5 %) holds the worst error over the
codes. No figure comes from a loop that did not lock: tune's ITUNE must stay within 1 % of
its final value through the window its gm is read over, with vctl inside the rails, and
the tuned deck's vctl must settle within 1 mV. At g = K*fclk*Cs alone the model read up to
8.1 % low (doc/failures.rst). `signoff sim signoff/shadowband.toml model --corner CORNER -j 1`
at d46fcf9 (analog blocks extracted, tune and ctrl schematics), one corner at a time:

| corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model f0 error in TUNE = 1, worst code | 0.85 % | 1.24 % | 1.23 % | 1.31 % | 1.22 % |
| the same at g = K*fclk*Cs | 4.33 % | 8.13 % | 6.20 % | 4.16 % | 2.55 % |
| locked gm over K*fclk*Cs (tune's bench) | 3.61 % | 7.42 % | 6.93 % | 4.78 % | 2.93 % |
| CPU time of the bench (user + sys) | 272 s | 291 s | 307 s | 304 s | 437 s |

TUNE = 1 adds about 1,400 CPU-s to CI over the five corners (tune's bench and the tuned
deck's lock, wake and ac runs, at every corner).

At tt the model's noise from 1 to 50 MHz is 261.5 uVrms against the transistors'
281.5 uVrms; it leaves out the bias block's noise. The error shares per code are in the
datasheet. `make model-check` is the model's own budget test: the model's G at code 0 must
lie within the plan's G0 = 1.1/3 = 0.367 within 10 % (0.33 to 0.40) at every locked
corner (the model bench of the same run reads 0.360 at ss_cold to 0.373 at ff_cold). The
planted fault tests/faults/r2_decade_low.patch (R2 drawn ten times as wide, in the
schematic and in fbamp's layout script alike) is caught by row ratio and, in a second
entry, by this test.

The hop bench (the sign-off run's hop/tt, every analog block extracted, schematic ctrl)
shows VBN moving by at most 0.37 mV at a code change, while VBNU dips by up to 27.2 mV
when a group's tail gates join it (the skewed 1-to-2 hop, which passes through code 3)
and the output glitch is at most 15.7 mV (at that hop). No enable pair's EN and ENB are
both above half the supply at any hop or at the wake at any locked corner (overlap 0).
The ring ratio at tt (2.090) agrees with the ac bench's 2.104 within 0.7 %.

The power bench takes the power-down current in two windows, 30 to 45 and 45 to 60 us
after PD rises: at ff_hot they read 0.03495 and 0.03481 uA on the extracted blocks. The
schematic breakdown (doc/power_breakdown.rst, `make breakdown` at revision 158d16f) puts
31.4 nA of its 33.8 nA at ff_hot in the control logic, 0.2 nA in the bias block's divider
switches, mirrors and IREF switch, and the rest in junction and gate leakage.

The start-up bench (benches/startup.sp, row startup) ramps the supply from 0 over 50 us
with PD low, then powers down and wakes, and reads a copy of a unit's tail under its own
pair on VBNU. At every locked corner the tail is already within 2 % of its settled value
when the ramp ends (it enters the band at 1.46 to 1.66 V on the ramp), and comes within
2 % 0.68 us (ff_hot) to 1.62 us (ss_cold) after PD falls. The planted fault
tests/faults/startup_injector.patch (the injector's gate tied off, in the schematic and in
bias's layout script alike) leaves the reference at zero current and is caught by that
row. The bias bench on the extracted bias block (`signoff sim signoff/bias.toml bias
--corner tt --out build/bias_tt`, revision 158d16f) prints the integrator and unit tail
currents against IREF at 1.62 and 1.98 V: 1.401 and 1.396 times IREF for an integrator
tail, 1.991 and 2.019 for a unit tail (20 uA at tt), which follows the constant-gm
reference, not IREF.

### Mismatch

The fixed-seed mismatch run (30 samples at tt, the `ac` bench of the sign-off run of c9ad3e5),
summarised by `python -m shadowband.spread build/signoff/shadowband/spec/ac`:

The last column names the devices whose matching mainly sets each figure, from the
circuit's equations; no run splits the spread by device.

| figure | mean | sigma | least | greatest | mainly set by the matching of |
|---|---|---|---|---|---|
| f0 code 0 | 11.96 MHz | 0.37 MHz | 11.27 MHz | 12.76 MHz | the integrator tails against the bias reference (VBN), the pfet mirrors in each integrator, then C1 and C2 |
| ratio, code 3 to code 0 | 2.107 | 0.027 | 2.046 | 2.156 | the constant-gm reference's diode against its eight degenerated devices (about 100 mV across Rb), the unit tails against the VBNU diode, the units' pairs, and R2 against Rb |
| highest Q | 4.57 | 0.25 | 4.04 | 5.18 | gd against the integrators' gm (damping and integrator tails), and the loop's excess delay |
| VOUT DC level, code 0 | 0.902 V | 11.6 mV | 0.867 V | 0.921 V | the offset of integrator 2's lvt pair and the three gx pairs, which close the DC loop on node 1 |

Every sample keeps the ratio above 2.0, and mean less three sigma is 2.027 against the
project's row ratio_tail of 2.05 (1.994 before the unit reference's change, doc/failures.rst). A development check of the reference alone (12
seeds at tt, not kept in the project) put its tail current's sigma at 8.1 % against 4.9 %
for the fixed IREF copy it replaced.

### The drawn blocks

![the five drawn blocks](doc/drawn_blocks.png)

The picture is generated from the five GDS files under build/gds by `make figures`
(doc/plot_layout.py, with the klayout module), at one scale, from revision c19678a's
layout scripts. Each block has its own short script under layout/, which places and wires
the cells that the kit's Magic generators write; what the scripts share (the kit's layers,
via stacks, the call to the generators and a row of like devices) is layout/kit.py. Every
figure in this table is from the sign-off run of c19678a (`make test`): each block's own
configuration (signoff/BLOCK.toml) runs Magic's full DRC and the kit's KLayout deck, LVS
with netgen and a capacitance-only extraction, and holds one row of the specification on
the whole macro with that block extracted.

| block | size (um) | area (`CELL.area_um2`) | wiring (`CELL.wiring_fF`) | DRC, LVS | its locked row, worst |
|---|---|---|---|---|---|
| shadow_core | 116.0 x 82.0 | 9509.0 um2 | 362.0 fF | 0 errors, match | f0 at code 0 9.77 MHz (8 to 20), ss_hot |
| summer | 111.9 x 29.8 | 3338.0 um2 | 235.9 fF | 0 errors, match | f0 at code 0 10.27 MHz (8 to 20), ss_hot |
| ota_damp | 27.8 x 25.4 | 707.0 um2 | 55.1 fF | 0 errors, match | highest Q 3.63 (<= 8), ff_hot |
| fbamp | 153.7 x 35.2 | 5408.6 um2 | 552.0 fF | 0 errors, match | ratio 2.100 (>= 1.4), ff_hot |
| bias | 172.5 x 187.9 | 32412.6 um2 | 1697.8 fF | 0 errors, match | power-down current 0.035 uA (<= 2), ff_hot |

The arrangements, each for the matching that sets a figure of the specification:

- shadow_core: each integrator has its input pair as one row A B B A with a dummy at each
  end, flanked by its two 7 um tail fingers, with the output mirror at the row's end, all
  in one p-tap ring; the pfet diodes sit beside their copies in one n-well with an n-tap
  ring. C1 (three units, the middle column) and C2 (four units, the corners) share a 3 x 3
  array of equal 15.5 um MIM units, common-centroid, with the two remaining units as
  dummies. Rz is one straight res_high_po body (l 11) under the array. The two integrators
  are mirror images about the core's axis. Wiring on v1, v2 and C2's node: 102, 37 and
  118 fF (the run's extracted netlist, ac/tt/cells.spice).
- summer: gx as three of the core's own integrator cells side by side in one row, their
  outputs facing node 2, and gin (the ota_gd cell) beside them, so gx/g2 is a count of like
  cells; VF on the bus nearest the cells, 0.3 um wide, over its three drops only (26 fF).
- ota_damp: one ota_gd cell (its pair as an A B B A quad between two tail fingers, its
  mirrors in one n-well), wired as a grounded 1/gd from node 1 to VCM.
- fbamp: the eight units in one row at one pitch, the groups placed 3 2 3 1 0 3 2 3 (the
  4-unit and 2-unit groups centred on the row, 1 and 0 beside the centre); each unit's pair
  an A B B A quad of w 1 halves between its two tail fingers, the pfet mirrors of all units
  in one n-well, dummies at both ends of both rows. R2 sits in the middle of Rb's eight
  segments (Rb x4, R2, Rb x4, a dummy at each end), all w 1 in one direction, so G, which
  goes as R2/Rb, follows their ratio. VF is one 0.3 um bus between the rows: 44.4 fF, V1
  41.4 fF.
- bias: three rows in their tap and well rings: xm1 beside xm8 and the cascode replicas
  xm7a xm2 xm7b centred; xg1 centred among the eight xg2 (4 + 1 + 4, a dummy at each end)
  with the start-up beside them; the pfet mirror as D 3a 1 2 3b D. The dividers' fourteen
  res_high_po bodies lie straight, side by side in one direction between two dummies; the
  eight 35.2 um MIMs (VBNU's and VCMR's 10 pF) sit under the bus channel, the 2 pF of VBN
  and VCM over the rows. The inner nets xn, xu, pgu, vgu and d2 are labelled in the top
  cell, so the bias bench reads them on the extraction.

Each drawn block's planted faults: the core's (an A B B A drain slipped to the other
side's node, tests/faults/core_pair_drain.patch) and fbamp's (a unit's tail switch on
another group's enable in the layout alone, tests/faults/fbamp_enable_crossed.patch) are
caught by LVS in their own configurations. A circuit fault in a drawn block
(enable_neighbour and r2_decade_low in fbamp, startup_injector in bias) patches the block's
schematic and its layout script together and rebuilds the layout, so the extraction that
the rows simulate carries it and LVS still matches; each is caught by its row in the
macro's configuration.

The routes between blocks are not drawn yet (the plan's section 12): spice/shadowband.spice
keeps estimated loads for them, from the blocks' port positions in a floorplan of 332 x
188 um (VOUT 25 fF, v2 4 fF, VF 4 fF, VCM 20 fF, VCMR 20 fF, VBN 15 fF, VBNU 2 fF, Rb's two
ends 11 fF each).

### Crossings

The crossings of the specification's ranges outside the locked corners (slow transistors
at high supply and cold, fast at low supply and hot, passives against transistors) are
run by `make crossings` and tabulated in doc/crossings.rst, with the revision they ran on
(b8e1fe6, every analog block extracted, tune and ctrl schematics; 103 minutes of wall time
on a shared machine, one simulation at a time, the tuned deck and tune's bench one corner at
a time). Every
row that those benches print holds there. The worst ratio over the locked corners and the
crossings is 2.046, with ss transistors and low R and C at 85 C; Q peaks at 6.44 (ss, low R
and C, -40 C) and HD3 at -53.9 dBc there.

The loop factor misses the plan's spread of 3 % at the crossings: G0 runs from 0.331
(ss, low R and C, 85 C) to 0.395 (ff, high R and C, -40 C), so L0 from 0.99 to 1.18, 10 %
below and 8 % above the plan's 1.1, against about 2 % over the locked corners. Where R
moves against the transistors, the reference's current moves about twice as far as R, and a beta
multiplier's gm*Rb falls as its devices move from weak toward strong inversion (ln 8 at
the one end, 2(1 - 1/sqrt 8) at the other). The ratio still holds 2.0 with margin there.
This item is listed in signoff/pending.

In TUNE = 1, f0 at code 0 stays within 12.4 MHz +-3 % at every crossing and every locked
corner: 12.08 MHz (-2.6 %, ss, low R and C, 85 C) to 12.70 MHz (+2.4 %, ff, high R and C,
85 C) over the crossings, 12.22 (ss_hot) to 12.66 MHz (ff_hot) over the locked corners, 12.39
at tt (the tuned deck's stage of `make crossings` at 68d1917, every corner and crossing,
analog blocks extracted, tune and ctrl schematics; the target was stopped in its next stage,
tune's bench, whose rows at the clock's ends it could not yet take, so doc/crossings.rst,
its budget included, is still that of b8e1fe6, with Cs 82 % MIM). With Cs 82 % MIM it missed at four
crossings (-4.64 %, -4.59 %, -3.79 %, +4.14 %, make crossings at b8e1fe6): the crossings
take R and C low or high together, and L0 and K as Cs sees it follow R, while a Cs that
followed the cap corner as sqrt(C1*C2) does left the cap corner no say. Cs is now two thirds
MIM and a third lvt gate (MIM 11.76 um a plate, gate w 4.22 l 4), so the cap corner takes
back the R terms; a larger gate share moved f0 with the process at the locked corners
(doc/failures.rst, "f0 in TUNE = 1 at the crossings" and "Cs's composition for the
crossings"). doc/crossings.rst budgets f0 term by term at every corner, each term from a
run, and the terms add up to the measured f0; spice/tune.spice carries the budget beside
Cs.

### Characterisation

`make characterise` (outside CI; run on revision 158d16f, 39.8 min wall, with
characterise/characterise.toml, every analog block extracted) writes
doc/characterisation.rst, whose tables each name their run. Its main figures:

- Supply to VOUT: -6.2 to -6.4 dB at 1 MHz at every corner and code, and near f0 above
  the signal's own gain, by 1.1 to 1.8 dB at code 0 and 6.1 to 6.9 dB at code 3 (+6.8 dB
  absolute at code 3, tt). The single-ended macro passes supply ripple near f0 at about
  the signal's gain or more: VCM is VDD/2 from a divider and every OTA mirrors from VDD.
  The fully differential variant is the remedy.
- 50 mVpp at each code's centre: HD3 -57.5 dBc at code 0 and -46.8 dBc at code 3 (tt),
  -44.3 dBc at worst (ff_cold, code 3); HD2 -46.4 dBc at code 0 and -39.7 dBc at code 3
  (tt), -35.5 dBc at worst (ff_cold, code 3). The loop factor of 1.1 swings VF by
  G3 = 2.8 times V1 at code 3.
- Code 0 at tt against amplitude: HD3 -57.5, -47.6, -44.4, -44.4, -41.3 and -34.9 dBc at
  50, 100, 150, 200, 300 and 400 mVpp, with the gain down 0.0, 0.1, 0.5, 1.0, 2.5 and
  4.0 dB.
- Logic pins (VIL, VIH, worst over both sweep directions): PD 0.837 and 0.843 V, CODE0
  0.804 and 0.859 V, CODE1 0.799 and 0.853 V at tt; 0.703 V (ss_cold) to 0.973 V
  (ff_hot) over every pin and corner; sweeps up and down agree within 1.9 mV.

## Running it

The main run is the sign-off, and the tests are the README's test command:

    make signoff          # signoff run signoff/shadowband.toml
    make test             # pytest, the whole sign-off, then signoff/pending and each bench's time

Both make their own Python environment (build/venv, from requirements.txt) first, and put
it first on PATH so that signoff's post scripts use it. `make test` builds the layout from
source, runs pytest, runs `signoff run` whole on each of the six configurations in
signoff/ (the macro's, and one for each drawn block; the five blocks' runs beside the
macro's at a lower priority, two cores each, each printed when it ends), then prints
signoff/pending and each configuration's bench times. `.ci/run` installs the system packages it
needs, calls `make test`, and prints its wall time and the user and system time of all it ran.

`make datasheet` writes the datasheet's plots and tables from the last `make signoff`. `make
tune-lock` runs tune's block bench at every locked corner and writes benches/tune_lock.spice
(generated: the locked control from which the tuned deck starts its lock); rerun it after a
change to tune or bias, and commit the table with the change.
`make loop-share` (outside CI) runs tune's block bench at tt once as it is and once for each
group of the loop's devices (shadowband/loopshare.py's table) with the group's threshold
raised by one sigma of the kit's mismatch, eleven runs one at a time (16 minutes here), and writes
doc/loop_share.rst.
`make layout` runs every block's script under layout/ into build/gds/, `make sim BENCH=ac CORNER=tt`
runs one bench at one corner, `make gmid` builds the gm/ID tables in build/gmid, `make
crossings` runs the crossings (outside CI; `CROSSED=DIR` puts its runs elsewhere than
build/crossings, `CROSSINGS_JOBS=N` gives the benches that run every corner at once N cores, and
`python3 -m shadowband.crossings budget DIR` prints the budget of f0 in TUNE = 1 from its runs), `make breakdown` the power-down current by
branch (a schematic run, doc/power_breakdown.rst), `make core-only` the rows held on
extracted blocks with the core alone drawn, and `make figures` redraws the layout pictures
(with a Python that has the klayout module, `PYTHON_EXE` by default). `make flow` takes the
control logic's RTL through the stock OpenROAD-flow-scripts at `$FLOW_HOME` (sky130hd, slow
and fast corners) into build/flow, prints the flow bench's slacks and route violations, and
leaves the routed netlist at build/flow/ctrl.v. `python3 -m shadowband.logic` runs the
control logic's two Icarus benches on rtl/ctrl.sv, and `--netlist FILE` runs them on a
gate-level netlist of sky130_fd_sc_hd cells written without power pins, with the kit's
cell models. `make ctrl-tran` (outside CI) runs ctrl's transistor netlist alone through
benches/ctrl_tran.sp at tt and ff_hot (characterise/ctrl.toml): the clock gating, the
chopper phase, the lock counter's hand-over and the bias-current selects, checked against
the behaviour that the RTL's bench checks, and the power-down current with CLK running.

`make characterise` (outside CI) runs the figures that no row gates (supply to output,
distortion against code and amplitude, the logic pins' thresholds) at every locked corner
with characterise/characterise.toml, and writes doc/characterisation.rst, each table
naming its run.

The project needs the machine's `signoff` command (the project's sign-off, which it
neither contains nor tests), ngspice 45, Magic and netgen, Icarus Verilog, OpenROAD-flow-scripts
under `$FLOW_HOME` (`/opt/orfs/flow` by default) with its OpenROAD, Yosys, OpenSTA and
KLayout, and
the SKY130 kit under `$PDK_ROOT`. Only a run
whose last line reads SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN,
and everything still unmet or unbuilt is listed in `signoff/pending`, with its reason.

Kind `models` does not check that the corners are there, that the cells are transistors,
or that a bench's figure came from a simulation. The project's own benches and netlists
carry that, and are the place to read it.

## Layout of the project

| path | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| layout/ | one script a drawn block (shadow_core, summer, ota_damp, fbamp, bias), and kit.py, which they share: the kit's layers and via stacks, the call to Magic's device generators, a row of like devices |
| crossings/ | the crossings configuration |
| characterise/ | the characterisation configuration (benches whose figures no row gates, the power-down breakdown) and the core-only configuration |
| rtl/ | the control logic's decoder and power-down in SystemVerilog |
| flow/ | the control logic's OpenROAD-flow-scripts configuration, constraints and timing script |
| benches/ | plain ngspice decks; fixture.spice holds the bench reference and load; the control logic's Icarus benches |
| shadowband/ | gm/ID tables, the finders, the post scripts the benches call, the model and its bench, the logic and flow benches |
| signoff/ | the macro's configuration, one for each drawn block, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet with its generated plots and tables, design review, design failures, crossings, the layout picture, and the scripts that make the pictures |
