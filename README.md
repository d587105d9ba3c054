# shadowband

shadowband is a gm-C band-pass channel filter for the IF strip of a low-power receiver
that hops between adjacent channels, on SKY130 at 1.8 V. A feedback amplifier of gain G
closes a shadow loop around a multi-input OTA-C biquad, so the centre frequency scales as
sqrt(1 + G). Two static code pins switch G through G, 2G, 4G and 8G by enabling
binary-weighted gm units, while the integrators, their bias and their capacitors stay
untouched. Nothing is trimmed.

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
              |      [gd OTA to VCM]             +---[+gx OTA]<-- VF against VCMR
              |                                                ^
              |        fbamp: N x gm_unit (node 1 vs VCM) -> VF --R2--> VCMR
              |                N = 1, 2, 4, 8
  IREF --> bias: VBN (fixed tails), VBNU (unit tails), VCM, VCMR; opens in power-down
  PD, CODE1:0 --> ctrl: EN3:0 / ENB3:0 break-before-make, PD buffers
```

With gx equal to g2, the node equations give

    H(s) = gin*s*C2 / (s^2*C1*C2 + s*gd*C2 + g1*(g2 + G*gx))
    f0 = sqrt(g1*g2/(C1*C2)) / (2*pi) * sqrt(1 + G),   G = N*gu*R2

The feedback enters the low-pass input, so it is negative at DC and adds to the constant
term only.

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
| 1 | any | 0 | bias off, IREF open, dividers open |

## Results

Every figure below is from the whole sign-off run of this revision (`.ci/run` on a clean
clone, which runs `signoff run signoff/shadowband.toml` and `signoff run
signoff/shadow_core.toml`), unless the row names another run. In that run the core is its
extracted netlist and the other blocks are schematics. The worst corner is given where the
row covers every corner.

The four rows that the specification holds on the extracted core, with the same benches run
on the core's schematic beside them (`signoff sim signoff/shadowband.toml ac --schematic`
and `... noise --corner tt --schematic`):

| row | limit | schematic | extracted | where |
|---|---|---|---|---|
| centre-frequency ratio, code 3 to code 0 | >= 1.4 | 1.532 (1.532 to 1.663) | 1.531 (1.531 to 1.662) | ff_hot |
| code-0 centre frequency | 8 to 20 MHz | 10.26 to 17.50 MHz | 9.66 to 16.24 MHz | ss_hot to ff_cold |
| code-0 centre frequency, 30 mismatch samples | 8 to 20 MHz | 12.31 to 14.23 MHz | 11.73 to 13.14 MHz | tt |
| output noise, 1 to 50 MHz, code 0 | <= 400 uVrms | 288.1 uVrms | 285.4 uVrms | tt |

The schematic reads about 7 % higher in f0 because it lacks what the extraction adds: about
27 fF at the edges of each MIM unit and the wiring inside the core. The MIM units are sized
so that the extracted core sits at the plan's 12.3 MHz (see doc/failures.rst). signoff
prints these rows as "met on the schematic", which is its word for a row that names no
cell; the runs' netlists (`cells.spice` in each run folder) hold the core as Magic
extracted it, and the core's own configuration, whose row names the cell, reports the same
code-0 figures (12.356, 11.914, 9.660, 12.700 and 16.237 MHz) as measured on the layout.

The other rows, extracted core:

| row | limit | result | where |
|---|---|---|---|
| smallest step between adjacent codes | >= 1.01 | 1.095 | ff_hot |
| Q over codes | 1 to 8 | 1.85 to 3.77 | ss_hot, ff_cold |
| step settling, slowest code | <= 2 us | 0.35 us | ss_hot |
| HD3, 50 mVpp at the code-0 centre | <= -40 dBc | -63.2 dBc | tt |
| supply current, code 3 | <= 1.6 mA | 0.28 mA | tt |
| power-down current, I(VDD) + I(IREF) | <= 2 uA | 0.034 uA, of which I(IREF) 0.15 nA | ff_hot |
| whole macro through its pins: ring ratio, code 3 to code 0 | >= 1.4 | 1.59 at tt, 1.53 worst | tt; ff_hot |
| wake from power-down, nodes at VSS | <= 10 us | 0.94 us | ss_hot |
| code-0 centre frequency, core's own configuration | 8 to 20 MHz | 9.66 to 16.24 MHz | ss_hot to ff_cold |
| model against transistors, worst f0 error over the codes | <= 5 % | 1.49 % | ff_cold |
| control logic, self-checking bench on the RTL: mismatching outputs | 0 | 0 of 1472 checks | once |
| control logic, reset test: outputs X or Z after PD settles | 0 | 0 in 4002 samples | once |
| control logic through the OpenROAD flow: worst setup and hold slack, slow and fast, 5 % derate | >= 0 ns | 5.87 ns, 0.40 ns | ss -40 C 1.60 V; ff -40 C 1.95 V |
| routing violations after detailed routing | 0 | 0 | once |

The tt figures per code, from the `ac` bench in the same run:

| code | f0 (MHz) | Q | peak gain (dB) | unit tail current (uA) |
|---|---|---|---|---|
| 0 | 12.36 | 1.93 | -0.13 | 10.0 |
| 1 | 13.69 | 2.18 | +0.02 | 20.0 |
| 2 | 15.99 | 2.64 | +0.32 | 40.0 |
| 3 | 19.66 | 3.47 | +0.89 | 79.9 |

Block benches, schematic, tt, as the model bench runs them in the same sign-off run (each
biased by the macro's own bias cell; build/signoff/shadowband/spec/model/tt):

| block | gm | gm*Rout | phase lag at 20 MHz | tail | output noise at 10 MHz |
|---|---|---|---|---|---|
| ota_int (g1, g2, gx) | 137.8 uS | 91 | 1.96 degrees | 18.0 uA | 3.76 pA/rtHz |
| ota_gd (gd, gin) | 80.5 uS | 85 | 2.02 degrees | 10.5 uA | 2.99 pA/rtHz |
| fbamp | G = 0.306 at code 0, 2.354 at code 3 (read at 10 MHz); one unit 61.7 uS | | | VF pole 1.32 GHz | VF 14.8 nV/rtHz at code 0 |

doc/crossings.rst holds the block benches at every corner and crossing as they stood
before they took the macro's bias cell.

### Model

The model (shadowband/model.py) writes the biquad's node equations with each OTA's gm,
output conductance, excess delay and pin capacitance, the feedback gain with its VF pole,
C1 and C2 with every parasitic and load on their nodes, and Rz. It sweeps the response
and reads f0, Q and peak gain with the ac bench's own finder, integrates the output noise
from each block's noise current, and splits f0's error against the plan's ideal design
among gm, G, the capacitors, the parasitics, the output conductance and the excess
delay, with shares that add up to the whole.

Its command bench (`model`, shadowband/modelbench.py) runs at every locked corner. Under
that corner's models it runs the ota_int, ota_gd and fbamp block benches, a deck that
measures one MIM unit, Rz and the next stage's gate, and the whole macro's ac bench; it
counts the MIM units and sums the wiring from the extracted core's netlist. Worst f0
error over the four codes, same sign-off run:

| corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| model f0 error, worst code | 1.17 % | 0.62 % | 0.99 % | 1.31 % | 1.49 % |

The model reads f0 high by up to 1.5 % and Q low by 5 to 12 %. At tt its noise from 1 to
50 MHz is 275 uVrms against the transistors' 285 uVrms; it leaves out the bias block's
noise. The error shares per code are in the datasheet. `make model-check` is the model's
own budget test: the model's G at code 0 must lie in the plan's 0.23 to 0.40 at every
locked corner (0.257 at ff_hot to 0.364 at ss_cold). The planted fault
tests/faults/r2_decade_low.patch (R2 drawn ten times as wide) is caught by row ratio and,
in a second entry, by this test, which then reads G at code 0 near 0.031.

The hop bench (`signoff sim signoff/shadowband.toml hop --corner tt`, extracted core,
schematic ctrl) shows VBN moving by at most 0.11 mV at a code change, while VBNU dips by
up to 25.8 mV when a group's tail gates join it (the skewed 1-to-2 hop, which passes
through code 3) and the output glitch stays under 6 mV. No enable pair's EN and ENB are both above half
the supply at any hop or at the wake (overlap 0); both stand below it for 0.12 to
0.13 ns at each switch, the break-before-make dead time. The ring ratio at tt (1.59)
agrees with the ac bench's 1.59.
The power bench takes the power-down current in two windows, 30 to 45 and 45 to 60 us
after PD rises: at ff_hot they read 0.03354 and 0.03350 uA, of which the control logic
takes 0.0314 uA and the bias block's dividers, mirrors and IREF switch 0.19 nA. At tt the
figure is 0.63 nA and still falling by 18 % between the windows. The bias bench prints the
integrator and unit tail currents against IREF at 1.62 and 1.98 V: 1.802 and 1.800 times
IREF for an integrator tail, 0.997 and 1.001 for a unit tail at tt (schematic, `make
crossings`, which has every corner).

### Mismatch

The fixed-seed mismatch run (30 samples at tt, the `ac` bench of the same sign-off run),
summarised by `python -m shadowband.spread build/signoff/shadowband/spec/ac`:

The last column names the devices whose matching mainly sets each figure, from the
circuit's equations; no run splits the spread by device.

| figure | mean | sigma | least | greatest | mainly set by the matching of |
|---|---|---|---|---|---|
| f0 code 0 | 12.26 MHz | 0.32 MHz | 11.73 MHz | 13.14 MHz | the integrator tails against the bias reference (VBN), the pfet mirrors in each integrator, then C1 and C2 |
| ratio, code 3 to code 0 | 1.585 | 0.023 | 1.535 | 1.627 | the unit tails against the VBNU reference, the units' pairs, and R2 against the gx and g2 OTAs |
| highest Q | 3.43 | 0.20 | 3.08 | 3.82 | gd against the integrators' gm (damping and integrator tails), and the loop's excess delay |
| VOUT DC level, code 0 | 0.905 V | 9.1 mV | 0.886 V | 0.925 V | the offset of integrator 2's lvt pair and the gx pair, which close the DC loop on node 1 |

### The drawn core

![shadow_core layout](doc/shadow_core_layout.png)

The picture is generated from build/gds/shadow_core.gds by `make figures`
(doc/plot_layout.py, with the klayout module). `layout/shadow_core.py` draws the core:
the kit's Magic generators write the device cells, and the script places and wires them.
Each integrator has its input pair as one row A B B A with a dummy at each end, flanked by
its two 9 um tail fingers, with the output mirror at the row's end, all in one p-tap ring.
The pfet diodes sit beside their copies in one n-well with an n-tap ring. C1 (three units,
the middle column) and C2 (four units, the corners) share a 3 x 3 array of equal MIM
units, common-centroid, with the two remaining units as dummies. Rz is one straight
res_high_po body under the array. The two integrators are mirror images about the core's
axis.

| figure | value | run |
|---|---|---|
| size, area | 114.5 x 73.5 um, 8412.6 um2 (`shadow_core.area_um2`) | sign-off run above |
| DRC (Magic full rules and the kit's KLayout deck), LVS, extraction | pass, match, capacitance only | sign-off run above |
| wiring capacitance in the core (`shadow_core.wiring_fF`) | 351.2 fF | sign-off run above |
| wiring on v1, v2 and C2's node | 98, 36 and 112 fF | `signoff extract signoff/shadow_core.toml shadow_core` |

The plan allowed 50 fF of wiring on v1 and v2. v2 is inside it. On v1 about 80 fF of the
98 fF is the three C1 units' edges, which the extraction finds in every unit and the units'
size allows for; the wiring itself is about 18 fF. The planted layout fault (an A B B A
drain slipped to the other side's node, tests/faults/core_pair_drain.patch) is caught by
LVS in the core's configuration.

The crossings of the specification's ranges outside the locked corners (slow transistors
at high supply and cold, fast at low supply and hot, passives against transistors) are
run by `make crossings` and tabulated in doc/crossings.rst. Every row holds there; the
worst ratio is 1.495, with ss transistors and low R and C at 85 C.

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
