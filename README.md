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
code-3 to code-0 ratio is then 2.10 to 2.11 at every locked corner and at least 2.06 at
every crossing, above the specification's stretch of 2.0.

Every block is transistors and the kit's resistors and capacitors. The biquad core
(`shadow_core`: both integrators with their common-centroid input pairs, C1, C2 and Rz) is
drawn, passes DRC and LVS, and every whole-macro row simulates its extracted netlist. The
other blocks are schematics with junction areas and estimated wire loads for the routes
between blocks.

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

| PD | code | units on | gain |
|---|---|---|---|
| 0 | 0 | 1 | G0 |
| 0 | 1 | 2 | 2 G0 |
| 0 | 2 | 4 | 4 G0 |
| 0 | 3 | 8 | 8 G0 |
| 1 | any | 0 | bias and reference off, IREF open, dividers open |

## Results

Every figure below is from the whole sign-off run of revision b085aa4 (`make signoff`,
which runs `signoff run signoff/shadowband.toml`, 2026-12-24 01:58 UTC), unless the row
names another run. In that run the core is its extracted netlist and the other blocks are
schematics. The worst corner is given where the row covers every corner. Both
configurations end SIGNOFF PASS: shadowband with 22 of 22 rows and 5 of 5 faults,
shadow_core with drc, lvs, pex, spec and its fault.

The four rows that the specification holds on the extracted core, with the same benches run
on the core's schematic beside them (`signoff sim signoff/shadowband.toml ac noise
--schematic --out build/schematic_run`, same revision):

| row | limit | schematic | extracted | where |
|---|---|---|---|---|
| centre-frequency ratio, code 3 to code 0 | >= 1.4 | 2.103 (2.103 to 2.118) | 2.100 (2.100 to 2.114) | ff_hot |
| code-0 centre frequency | 8 to 20 MHz | 10.38 to 17.60 MHz | 9.79 to 16.36 MHz | ss_hot to ff_cold |
| code-0 centre frequency, 30 mismatch samples | 8 to 20 MHz | 11.72 to 14.18 MHz | 11.38 to 13.00 MHz | tt |
| output noise, 1 to 50 MHz, code 0 | <= 400 uVrms | 303.7 uVrms | 299.2 uVrms | tt |

The schematic reads about 7 % higher in f0 (13.30 against 12.46 MHz at tt) because it
lacks what the extraction adds: about 28 fF at the edges of each MIM unit and the wiring
inside the core. signoff prints these rows as "met on the schematic", which is its word
for a row that names no cell; the runs' netlists (`cells.spice` in each run folder) hold
the core as Magic extracted it, and the core's own configuration, whose row names the
cell, reports the same code-0 figures (9.79 to 16.36 MHz) as measured on the layout.

The other rows, extracted core:

| row | limit | result | where |
|---|---|---|---|
| stretch: ratio, code 3 to code 0 | >= 2.0, gates nothing | 2.100, met at every corner | ff_hot |
| smallest step between adjacent codes | >= 1.01 | 1.228 | ss_hot |
| Q over codes | 1 to 8 | 1.85 to 5.27 | ss_hot, ff_cold |
| step settling, slowest code | <= 2 us | 0.31 us | ss_hot |
| HD3, 50 mVpp at the code-0 centre | <= -40 dBc (stretch -46) | -57.3 dBc | tt |
| supply current, code 3 | <= 1.6 mA | 0.308 mA | tt |
| power-down current, I(VDD) + I(IREF) | <= 2 uA | 0.034 uA, of which I(IREF) 0.15 nA | ff_hot |
| whole macro through its pins: ring ratio, code 3 to code 0 | >= 1.4 | 2.10 at tt, 2.09 worst | tt; ss_hot |
| wake from power-down, nodes at VSS | <= 10 us | 0.97 us | ss_hot |
| code-0 centre frequency, core's own configuration | 8 to 20 MHz | 9.79 to 16.36 MHz | ss_hot to ff_cold |
| model against transistors, worst f0 error over the codes | <= 5 % | 1.91 % | ff_cold |
| project row startup: unit tail within 2 % after a 50 us supply ramp and after a PD wake | <= 3 us | 0.72 us | ss_cold |
| project row loop0: L0 = G0*gx/g2 | 1.067 to 1.133 | 1.084 to 1.124 | ss_cold, ff_cold |
| control logic, self-checking bench on the RTL: mismatching outputs | 0 | 0 of 1472 checks | once |
| control logic, reset test: outputs X or Z after PD settles | 0 | 0 in 4002 samples | once |
| control logic through the OpenROAD flow: worst setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 5.87 ns, 0.40 ns | ss -40 C 1.60 V; ff -40 C 1.95 V |
| routing violations after detailed routing | 0 | 0 | once |

The rows startup and loop0 are the project's own (signoff/shadowband.toml), not the
specification's: the plan's wake budget with the reference (3 us) and its loop factor of
1.1 within 3 %.

The ratio, G0 and L0 per corner, from the same run (ac, fbamp and model benches):

| corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ratio, code 3 to code 0 | 2.105 | 2.113 | 2.101 | 2.100 | 2.114 |
| stretch row, >= 2.0 | met | met | met | met | met |
| G0 | 0.367 | 0.361 | 0.363 | 0.369 | 0.375 |
| L0 | 1.102 | 1.084 | 1.090 | 1.108 | 1.124 |

The tt figures per code, from the `ac` bench in the same run:

| code | f0 (MHz) | Q | peak gain (dB) | unit tail current (uA) |
|---|---|---|---|---|
| 0 | 12.46 | 1.92 | -0.63 | 10.0 |
| 1 | 15.31 | 2.40 | -0.49 | 20.1 |
| 2 | 19.74 | 3.19 | -0.21 | 40.1 |
| 3 | 26.23 | 4.51 | +0.35 | 80.2 |

Block benches, schematic, tt, as the model bench runs them in the same sign-off run (each
biased by the macro's own bias cell; build/signoff/shadowband/spec/model/tt):

| block | gm | gm*Rout | phase lag at 20 MHz | tail | output noise at 10 MHz |
|---|---|---|---|---|---|
| ota_int (g1, g2, each gx copy) | 115.6 uS | 94 | 2.23 degrees | 14.0 uA | 3.47 pA/rtHz |
| ota_gd (gd, gin) | 80.5 uS | 85 | 2.02 degrees | 10.5 uA | 2.99 pA/rtHz |
| fbamp | G = 0.367 at code 0, 2.808 at code 3 (read at 10 MHz); one unit 61.8 uS | | 2.95 degrees | VF pole 604 MHz | VF 17.2 nV/rtHz at code 0 |

The VF pole sits at 604 MHz at tt and 494 MHz at ss_cold: R2*C_VF is 0.26 to 0.32 ns
with the three gx copies' gates on VF, against the first plan's 0.3 ns, and Rz*C2
(525 Ohm, 1.1 ns) answers the loop's delay at code 3.

The output noise at tt, 299.2 uVrms, splits by block as the noise bench prints it: the
summer 181.7 uVrms (gin and the three gx cells), the core 148.6, the units 120.2, the
damping OTA 104.5, R2 84.4, the bias block 41.9 and the 1 kOhm source 11.9.

doc/crossings.rst holds the block benches at every corner and crossing.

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
| model f0 error, worst code | 1.44 % | 1.01 % | 1.07 % | 1.66 % | 1.91 % |

At tt the model's noise from 1 to 50 MHz is 289.7 uVrms against the transistors'
299.2 uVrms; it leaves out the bias block's noise. The error shares per code are in the
datasheet. `make model-check` is the model's own budget test: the model's G at code 0 must
lie within the plan's G0 = 1.1/3 = 0.367 within 10 % (0.33 to 0.40) at every locked
corner (0.361 at ss_cold to 0.375 at ff_cold). The planted fault
tests/faults/r2_decade_low.patch (R2 drawn ten times as wide) is caught by row ratio and,
in a second entry, by this test.

The hop bench (`signoff sim signoff/shadowband.toml hop --corner tt`, extracted core,
schematic ctrl) shows VBN moving by at most 0.26 mV at a code change, while VBNU dips by
up to 25.7 mV when a group's tail gates join it (the skewed 1-to-2 hop, which passes
through code 3) and the output glitch stays under 15 mV (14.3 mV at that hop). No enable
pair's EN and ENB are both above half the supply at any hop or at the wake at any locked
corner (overlap 0). The ring ratio at tt (2.102) agrees with the ac bench's 2.105.

The power bench takes the power-down current in two windows, 30 to 45 and 45 to 60 us
after PD rises: at ff_hot they read 0.03361 and 0.03357 uA, of which the control logic
takes 0.0314 uA and the bias block's dividers, mirrors, reference and IREF switch 0.2 nA.

The start-up bench (benches/startup.sp, row startup) ramps the supply from 0 over 50 us
with PD low, then powers down and wakes, and reads a copy of a unit's tail under its own
pair on VBNU. At every locked corner the tail is already within 2 % of its settled value
when the ramp ends (it enters the band at 1.42 to 1.67 V on the ramp), and comes within
2 % 0.30 us (ff_hot) to 0.72 us (ss_cold) after PD falls. The planted fault
tests/faults/startup_injector.patch (the injector's gate tied off) leaves the reference at
zero current and is caught by that row. The bias bench (`signoff sim
signoff/shadowband.toml bias --corner tt --out build/biastt`, schematic, the bench as
committed in 85d85ca) prints the integrator and unit tail
currents against IREF at 1.62 and 1.98 V: 1.401 and 1.396 times IREF for an integrator
tail, 0.995 and 1.009 for a unit tail, which now follows the reference, not IREF.

### Mismatch

The fixed-seed mismatch run (30 samples at tt, the `ac` bench of the same sign-off run),
summarised by `python -m shadowband.spread build/signoff/shadowband/spec/ac`:

The last column names the devices whose matching mainly sets each figure, from the
circuit's equations; no run splits the spread by device.

| figure | mean | sigma | least | greatest | mainly set by the matching of |
|---|---|---|---|---|---|
| f0 code 0 | 12.32 MHz | 0.33 MHz | 11.38 MHz | 13.00 MHz | the integrator tails against the bias reference (VBN), the pfet mirrors in each integrator, then C1 and C2 |
| ratio, code 3 to code 0 | 2.111 | 0.038 | 2.031 | 2.183 | the constant-gm reference's diode against its eight degenerated devices (about 100 mV across Rb), the unit tails against the VBNU diode, the units' pairs, and R2 against Rb |
| highest Q | 4.54 | 0.24 | 4.14 | 5.10 | gd against the integrators' gm (damping and integrator tails), and the loop's excess delay |
| VOUT DC level, code 0 | 0.903 V | 13.3 mV | 0.873 V | 0.933 V | the offset of integrator 2's lvt pair and the three gx pairs, which close the DC loop on node 1 |

Every sample keeps the ratio above 2.0. A development check of the reference alone (12
seeds at tt, not kept in the project) put its tail current's sigma at 8.1 % against 4.9 %
for the fixed IREF copy it replaced.

### The drawn core

![shadow_core layout](doc/shadow_core_layout.png)

The picture is generated from build/gds/shadow_core.gds by `make figures`
(doc/plot_layout.py, with the klayout module). `layout/shadow_core.py` draws the core:
the kit's Magic generators write the device cells, and the script places and wires them.
Each integrator has its input pair as one row A B B A with a dummy at each end, flanked by
its two 7 um tail fingers, with the output mirror at the row's end, all in one p-tap ring.
The pfet diodes sit beside their copies in one n-well with an n-tap ring. C1 (three units,
the middle column) and C2 (four units, the corners) share a 3 x 3 array of equal 15.5 um
MIM units, common-centroid, with the two remaining units as dummies. Rz is one straight
res_high_po body (l 8) under the array. The two integrators are mirror images about the
core's axis.

| figure | value | run |
|---|---|---|
| size, area | 116.0 x 79.0 um, 9160.9 um2 (`shadow_core.area_um2`) | `signoff run signoff/shadow_core.toml`, revision b085aa4 |
| DRC (Magic full rules and the kit's KLayout deck), LVS, extraction | pass, match, capacitance only | same run |
| wiring capacitance in the core (`shadow_core.wiring_fF`) | 360.4 fF | same run |
| wiring on v1, v2 and C2's node | 102, 37 and 118 fF | the extracted netlist of the sign-off run (model/tt/cells.spice) |

The plan allowed 50 fF of wiring on v1 and v2. v2 is inside it. On v1 about 84 fF of the
102 fF is the three C1 units' edges, which the extraction finds in every unit and the
units' size allows for. The planted layout fault (an A B B A drain slipped to the other
side's node, tests/faults/core_pair_drain.patch) is caught by LVS in the core's
configuration.

### Crossings

The crossings of the specification's ranges outside the locked corners (slow transistors
at high supply and cold, fast at low supply and hot, passives against transistors) are
run by `make crossings` and tabulated in doc/crossings.rst, with the revision they ran on.
Every row holds there. The worst ratio over the locked corners and the crossings is 2.061,
with ss transistors and low R and C at 85 C; Q peaks at 5.81 (ss, low R and C, -40 C) and
HD3 at -53.8 dBc there.

The loop factor misses the plan's spread of 3 % at the crossings: G0 runs from 0.339
(ss, low R and C, 85 C) to 0.391 (ff, high R and C, 85 C), so L0 from 1.02 to 1.17,
about 7 % either side, against about 2 % over the locked corners. Where R moves against the
transistors, the reference's current moves about twice as far as R, and a beta
multiplier's gm*Rb falls as its devices move from weak toward strong inversion (ln 8 at
the one end, 2(1 - 1/sqrt 8) at the other). The ratio still holds 2.0 with margin there.
This item is listed in signoff/pending.

### Characterisation

`make characterise` (outside CI; run on revision 9c82d95, 17.8 min wall, with
characterise/characterise.toml on the extracted core) writes doc/characterisation.rst,
whose tables each name their run. Its main figures:

- Supply to VOUT: -6.1 to -6.3 dB at 1 MHz at every corner and code, and near f0 above
  the signal's own gain, by 1.3 to 1.6 dB at code 0 and 6.4 to 6.7 dB at code 3 (+6.9 dB
  absolute at code 3, tt). The single-ended macro passes supply ripple near f0 at about
  the signal's gain or more: VCM is VDD/2 from a divider and every OTA mirrors from VDD.
  The fully differential variant is the remedy.
- 50 mVpp at each code's centre: HD3 -57.3 dBc at code 0 and -46.7 dBc at code 3 (tt),
  -44.4 dBc at worst (ff_cold, code 3); HD2 -46.2 dBc at code 0 and -40.4 dBc at code 3
  (tt), -36.1 dBc at worst (ff_cold, code 3). The loop factor of 1.1 swings VF by
  G3 = 2.8 times V1 at code 3.
- Code 0 at tt against amplitude: HD3 -57.3, -47.4, -44.1, -44.3, -42.1 and -35.3 dBc at
  50, 100, 150, 200, 300 and 400 mVpp, with the gain down 0.0, 0.1, 0.5, 1.0, 2.4 and
  4.0 dB.
- Logic pins (VIL, VIH, worst over both sweep directions): PD 0.837 and 0.843 V, CODE0
  0.804 and 0.859 V, CODE1 0.799 and 0.853 V at tt; 0.703 V (ss_cold) to 0.973 V
  (ff_hot) over every pin and corner; sweeps up and down agree within 1.1 mV.

## Running it

The main run is the sign-off, and the tests are the README's test command:

    make signoff          # signoff run signoff/shadowband.toml
    make test             # pytest, the whole sign-off, then signoff/pending and each bench's time

Both make their own Python environment (build/venv, from requirements.txt) first, and put
it first on PATH so that signoff's post scripts use it. `make test` builds the layout from
source, runs pytest, runs `signoff run` whole on both configurations in signoff/, then
prints signoff/pending and each bench's time. `.ci/run` installs the system packages it
needs and calls `make test`.

`make datasheet` writes the datasheet's plots and tables from the last `make signoff`.
`make layout` draws the core into build/gds/shadow_core.gds, `make sim BENCH=ac CORNER=tt`
runs one bench at one corner, `make gmid` builds the gm/ID tables in build/gmid, `make
crossings` runs the crossings (outside CI), and `make figures` redraws the layout picture
(with a Python that has the klayout module, `PYTHON_EXE` by default). `make flow` takes the
control logic's RTL through the stock OpenROAD-flow-scripts at `$FLOW_HOME` (sky130hd, slow
and fast corners) into build/flow, prints the flow bench's slacks and route violations, and
leaves the routed netlist at build/flow/ctrl.v. `python3 -m shadowband.logic` runs the
control logic's two Icarus benches on rtl/ctrl.sv, and `--netlist FILE` runs them on a
gate-level netlist of sky130_fd_sc_hd cells written without power pins, with the kit's
cell models.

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
| layout/ | the script that draws shadow_core |
| crossings/ | the crossings configuration |
| characterise/ | the characterisation configuration: benches whose figures no row gates |
| rtl/ | the control logic's decoder and power-down in SystemVerilog |
| flow/ | the control logic's OpenROAD-flow-scripts configuration, constraints and timing script |
| benches/ | plain ngspice decks; fixture.spice holds the bench reference and load; the control logic's Icarus benches |
| shadowband/ | gm/ID tables, the finders, the post scripts the benches call, the model and its bench, the logic and flow benches |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet with its generated plots and tables, design review, design failures, crossings, the layout picture, and the scripts that make the pictures |
