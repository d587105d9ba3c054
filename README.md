# shadowband

shadowband is a gm-C band-pass channel filter for the IF strip of a low-power receiver
that hops between adjacent channels, on SKY130 at 1.8 V. A feedback amplifier of gain G
closes a shadow loop around a multi-input OTA-C biquad, so the centre frequency scales as
sqrt(1 + G). Two static code pins switch G through G, 2G, 4G and 8G by enabling
binary-weighted gm units, while the integrators, their bias and their capacitors stay
untouched. Nothing is trimmed.

The macro is a first cut: every block is transistors and the kit's resistors and
capacitors, simulated as a schematic with junction areas and estimated wire loads. No
block is drawn yet.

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

Every figure below is from the schematic (no extracted layout yet), in the whole
sign-off run `signoff run signoff/shadowband.toml` of this revision, unless the row names
a `signoff sim` run. The worst corner is given where the row covers every corner.

| row | limit | result | where |
|---|---|---|---|
| centre-frequency ratio, code 3 to code 0 | >= 1.4 | 1.53 | ff_hot (1.53 to 1.65 over corners) |
| code-0 centre frequency | 8 to 20 MHz | 9.61 to 16.24 MHz | ss_hot to ff_cold |
| code-0 centre frequency, 30 mismatch samples | 8 to 20 MHz | 11.59 to 12.80 MHz | tt |
| smallest step between adjacent codes | >= 1.01 | 1.095 | ff_hot |
| Q over codes | 1 to 8 | 1.79 to 3.39 | ss_hot, ff_cold |
| step settling, slowest code | <= 2 us | 0.29 us | ss_hot |
| HD3, 50 mVpp at the code-0 centre | <= -40 dBc | -63.8 dBc | tt |
| output noise, 1 to 50 MHz, code 0 | <= 400 uVrms | 278 uVrms | tt |
| supply current, code 3 | <= 1.6 mA | 0.28 mA | tt |
| power-down current, I(VDD) + I(IREF) | <= 2 uA | 0.60 uA, of which I(IREF) 0.15 nA | ff_hot |
| whole macro through its pins: ring ratio, code 3 to code 0 | >= 1.4 | 1.58 at tt, 1.54 worst | tt; ff_hot |
| wake from power-down, nodes at VSS | <= 10 us | 0.93 us | ss_hot |
| model against transistors | <= 5 % | not built | pending |
| control logic bench, reset test, flow | | not built | pending |

The tt figures per code, from the `ac` bench in the same run:

| code | f0 (MHz) | Q | peak gain (dB) | unit tail current (uA) |
|---|---|---|---|---|
| 0 | 12.34 | 1.86 | -0.55 | 9.9 |
| 1 | 13.66 | 2.08 | -0.46 | 19.8 |
| 2 | 15.95 | 2.48 | -0.29 | 39.5 |
| 3 | 19.62 | 3.18 | +0.05 | 79.1 |

Block benches, schematic, `signoff sim signoff/shadowband.toml BENCH --corner tt`:

| block | gm | gm*Rout | phase lag at 20 / 30 MHz | Cin / Cout |
|---|---|---|---|---|
| ota_int (g1, g2, gx) | 138.9 uS | 91 | 1.95 / 2.92 degrees | 8.8 / 1.3 fF |
| ota_gd (gd, gin) | 80.7 uS | 85 | 2.02 / 3.03 degrees | 5.1 / 0.9 fF |
| fbamp | G = 0.302, 0.598, 1.171, 2.248 by code; one unit 61.2 uS | | -2.03 / -3.34 degrees at code 3 | VF node 24 fF, pole 1.43 GHz |

The hop bench (same sign-off run, tt) shows VBN moving by under 0.1 mV at every code
change, while VBNU dips by up to 17 mV when a group's tail gates join it and the output
glitch stays under 6 mV. The ring ratio at tt (1.58) agrees with the ac bench's
1.59. The power-down current at ff_hot is above the plan's 0.5 uA target, though well
inside the row. The power bench breaks it down by branch: 0.592 of 0.594 uA is the
control logic's off L 0.15 pfets, and the bias block's branches take 0.19 nA (schematic,
`signoff sim signoff/shadowband.toml power --corner ff_hot`). The design failures
met so far and the project's review of the plan are kept under doc/.

## Running it

The main run is the sign-off, and the tests are the README's test command:

    make signoff          # signoff run signoff/shadowband.toml
    make test             # pytest, the whole sign-off, then signoff/pending and each bench's time

`make gmid` builds the gm/ID tables in build/gmid, and `make sim BENCH=ac CORNER=tt` runs
one bench at one corner. `.ci/run` installs the Python packages in a virtual environment
and calls `make test`.

The project needs the machine's `signoff` command (the project's sign-off, which it
neither contains nor tests), ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run
whose last line reads SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN,
and everything still unmet or unbuilt is listed in `signoff/pending`, with its reason.

Kind `models` does not check that the corners are there, that the cells are transistors,
or that a bench's figure came from a simulation. The project's own benches and netlists
carry that, and are the place to read it.

## Layout of the project

| path | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| benches/ | plain ngspice decks; fixture.spice holds the bench reference and load |
| shadowband/ | gm/ID tables, the finders and the post scripts the benches call |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | design review and design failures |
