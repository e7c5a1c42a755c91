# Hand analysis of the bandgap core

The core is solved in Python by `run.py`, which `make analysis` (and `make`) runs. It simulates
the CTAT generator with ngspice at the five locked corners, chooses the V_T coefficient and the
resistor string, characterises the MOS devices and their mismatch, checks itself against a study
deck of the whole core and writes the design values to `values.toml`. The schematics take their
sizes from that file, and `tests/test_values.py` fails when a schematic disagrees with it. `make
analysis` fails when the committed `values.toml` is not what the analysis writes, and `make values`
rewrites it.

Every figure below was printed by one `make analysis` run on the committed sources (report in
`build/analysis/report.txt`). The run takes about 1.5 minutes on two ngspice threads.

## Equations

A resistor string runs from `vref` through R2 to `x`, through R1 to `vb` and through Rb to
ground. The mirror bank copies the current of p02, which opamp2 forces through Ra.

| Equation | Form used | Note |
|---|---|---|
| (1) | I_CTAT = (p107 / p02) VBE3 / R', R' = Ra (Rc + Rd) / Rd | p107 : p02 = 4, so p02 runs at I_CTAT / 4 |
| (2) | I_PTAT = (VBE2 − VBE1) / R1 | VBE2 − VBE1 from the CTAT run, in place of V_T ln 8 |
| (3) | V_b = Rb (I_PTAT + I_CTAT (1 + α)) | α = 1 / m |
| (4) | Vref = I_PTAT (R1 + R2 + Rb) + I_CTAT (Rb + α (Rb − R2)) | |

Each diode passes its whole emitter current into the string, so the paper's α = 1 / (m (β + 1))
becomes α = 1 / m, with m = p107 / p100 = 8. Written as Vref = a (VBE2 − VBE1) / ln 8 + b VBE3,
with a = ln 8 (R1 + R2 + Rb) / R1 and b = (p107 / p02)(Rb + α (Rb − R2)) / R', the first-order
tempco vanishes where a / b = K. Because all six resistors are made of one rppd unit, a and b
are ratios of unit counts and do not move between resistor corners. Equation (1) agrees with
the current of Ra in the CTAT runs to 1.1e-4 at every corner and temperature.

## V_T coefficient

The CTAT generator is simulated with real npn13G2 and rppd units and an ideal opamp2 and mirror
bank (`decks.py`), from −40 to 125 °C in steps of 1 °C at each corner. K is taken over the ends
of the range, so that Vref at −40 °C and at 125 °C is equal.

| Corner | hbt | res | K with V_T ln 8 | K with VBE2 − VBE1 | K of Nx = 1 at a fixed 2 uA |
|---|---|---|---|---|---|
| tt | typ | typ | 18.77 | 17.37 | 15.77 |
| ss_cold | wcs | wcs | 18.51 | 17.13 | 15.44 |
| ff_hot | bcs | bcs | 18.93 | 17.53 | 16.01 |
| sf_hot | bcs | wcs | 19.17 | 17.74 | 16.01 |
| fs_cold | wcs | bcs | 18.28 | 16.92 | 15.44 |

The design takes K = 17.344, the value that gives the lowest worst-corner box tempco.

The three figures differ for two reasons. Q3 runs at p01 less the divider current, which
scales as VBE3 / R and so falls with temperature, while the rppd units rise by about 120 ppm/K
(the sheet's +170 ppm/K less the heads). VBE3 therefore falls faster than at a fixed current,
and K with V_T ln 8 is 2.7 to 3.2 above the fixed-current figure. The npn13G2 model also has a
forward emission coefficient of 1.018 that rises by 1.5e-4 per K, so VBE2 − VBE1 of Q2 and Q1
rises 8.0 % faster than V_T ln 8. The design uses the simulated difference, which lowers K by
1.4. The paper's figure of about 22 belongs to its substrate pnp devices at their own bias, and
no figure here depends on it.

## Design values

| Item | Value |
|---|---|
| Q1 : Q2 | 72 : 9 npn13G2 units, Nx = 1 |
| Q3 | 4 npn13G2 units, Nx = 1 |
| rppd unit | w 0.5 um, l 2.8 um, 1562 Ω at tt, 27 °C |
| R1, R2, Rb | 21, 32 and 43 units (32.8, 50.0 and 67.2 kΩ) |
| Ra, Rc, Rd | 162 units each (253.1 kΩ), so R' / Ra = 2 |
| mirror bank units | p107 8, p02 2, p01 4, p100 1, p101 1, opamp2 tail 2, nMOS reference 1, startup 2 |
| nMOS copies of the reference | opamp1 tail 2, sink on `vref` 1 |
| Vref, V_b | 0.5993 V, 0.4917 V at tt, 27 °C |
| I_PTAT, I_CTAT | 1.678 uA, 5.016 uA at tt, 27 °C |

The Vref target is 0.60 V. At 1.8 V the `sf` stage needs Vref + VGS(n99) + VDSAT of opamp1's
load below the supply. With Vref 3 sigma high (2.5 %) the margin is 0.144 V at ss_cold, and
with 1 mA at 2.5 V it is 0.278 V. A higher Vref would eat that margin, and a lower one would
need a smaller unit and more units in Ra, Rc and Rd, because Rb must hold at least 20 units.

## Currents and tempco at every corner

| Corner | Vref (V) | I_PTAT (uA) | I_CTAT (uA) | V_b (V) | opamp1 input (V) | Box tempco (ppm/°C) | Tilt | Curvature |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5993 | 1.678 | 5.016 | 0.492 | 1.087 | 29.4 | −1.8 | 28.5 |
| ss_cold | 0.6025 | 1.538 | 4.640 | 0.495 | 1.096 | 38.3 | +18.7 | 27.8 |
| ff_hot | 0.5972 | 1.846 | 5.486 | 0.489 | 1.081 | 36.6 | −14.9 | 28.9 |
| sf_hot | 0.5945 | 1.538 | 4.534 | 0.486 | 1.076 | 48.4 | −33.6 | 29.7 |
| fs_cold | 0.6053 | 1.846 | 5.613 | 0.498 | 1.107 | 49.2 | +36.8 | 27.1 |

Currents and voltages are at 27 °C. Tilt is the end-to-end slope of Vref and curvature the box
tempco of what is left. The hbt corners shift VBE3 and the resistor corners shift Q3's current,
and at sf_hot and fs_cold both tilt the same way. The worst corner is fs_cold at 49.2 ppm/°C,
which leaves 10.8 ppm/°C to the 60 ppm/°C limit for the real opamps, offsets and layout.

That is less than the 15 ppm/°C the plan asks for, so a curvature correction was tried in the
ideal deck by feeding Q3 and its divider from a current of the same size at 27 °C that goes as
T to a chosen power.

| Q3 fed by | K | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| p01 (as designed) | 17.34 | 29.4 | 38.3 | 36.6 | 48.4 | 49.2 |
| a current constant over temperature | 15.70 | 9.3 | 20.8 | 19.9 | 25.6 | 25.6 |
| a PTAT current | 13.74 | 30.2 | 20.0 | 36.6 | 53.8 | 53.8 |

The PTAT feed that the plan names makes the worst corner worse, because the steeper VBE2 − VBE1
already bends Vref the other way. A current constant over temperature halves the worst corner.
The circuit that supplies it is not chosen yet, so the values above are for the p01 feed, and
the open item is listed in `signoff/pending`.

## Supply current

Zero-load current by branch at each corner's own temperature and supply, in uA.

| Branch | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| string (p100, p101, p107 and the output device) | 7.32 | 7.24 | 6.97 | 5.74 | 8.72 |
| p01 and p02 | 3.76 | 4.04 | 3.00 | 2.46 | 4.87 |
| opamp1 tail and its reference | 1.88 | 2.02 | 1.50 | 1.23 | 2.43 |
| opamp2 tail | 1.25 | 1.35 | 1.00 | 0.82 | 1.62 |
| sink on `vref` | 0.63 | 0.67 | 0.50 | 0.41 | 0.81 |
| startup sense and comparator | 1.25 | 1.35 | 1.00 | 0.82 | 1.62 |
| startup divider (budget, 1 uA at 3.6 V) | 0.89 | 0.36 | 1.00 | 0.36 | 1.00 |
| total | 16.99 | 17.03 | 14.97 | 11.83 | 21.08 |

The worst corner is fs_cold at 21.08 uA, 18.92 uA inside the 40 uA limit. The startup is
counted as two bank units and a divider budget of 1 uA at 3.6 V, which the startup step must
keep.

## Zero-load bias of the output device

At zero load the output device carries I_PTAT − I_CTAT/m and the sink. The opamp1 loop offset
is everything that adds to VBE2 − VBE1, which is the Q1 and Q2 saturation currents, the opamp1
input and load pairs and p100 against p101. It is 0.994 mV one sigma.

| Corner at −40 °C | I_PTAT − I_CTAT/m (uA) | After a 3 sigma loop offset | With the sink |
|---|---|---|---|
| tt | 0.563 | 0.472 | 1.201 |
| ss_cold | 0.512 | 0.429 | 1.102 |
| ff_hot | 0.622 | 0.522 | 1.321 |
| sf_hot | 0.522 | 0.439 | 1.102 |
| fs_cold | 0.610 | 0.510 | 1.321 |

The string alone cannot hold 1 uA, so one nMOS copy of the bank reference (I_CTAT/8) sinks
current from `vref`. It is the fewest copies that keep 1 uA at every corner.

## Common-mode ranges and headroom at 1.8 V

The MOS devices are simulated at their bias from −40 to 125 °C in steps of 15 °C at every
process corner. The saturation voltage of a device is the lowest drain voltage at which a copy
on the same gate carries 95 % of its diode's current. Opamp1's input pair is taken with its
source 0.4 V above its bulk. Each row gives the smallest margin over all corners and
temperatures.

| Limit | Margin (V) | Corner | Temperature (°C) |
|---|---|---|---|
| opamp1 input above its lowest common mode | +0.096 | sf_hot | 125 |
| opamp1 input below its highest common mode | +0.062 | fs_cold | −40 |
| opamp2 input below its highest common mode | +0.260 | fs_cold | −25 |
| opamp2 input above its lowest common mode | +0.040 | sf_hot | 125 |
| p100 and p101 above `e1` and `e2` | +0.335 | fs_cold | −25 |
| p107 above `vb` | +1.026 | fs_cold | −25 |
| p01 above Q3 | +0.827 | fs_cold | −25 |
| p02 above Ra | +1.188 | fs_cold | −25 |
| opamp2 output reaches the bank gate | +0.511 | fs_cold | −10 |
| `sf` stage at zero load, Vref 3 sigma high | +0.144 | ss_cold | 5 |
| `sf` stage at 1 mA and 2.5 V | +0.278 | ss_cold | 125 |

The opamp margins hold for five-transistor stages of the sizes in `values.toml`. The schematic
step chooses the opamp topologies and must hold these limits with them.

## Spread budget

Each term is the one-sigma spread of a device parameter, from 64 draws of the device at its bias
with the kit's mismatch models at tt, 27 °C (`spread.py`), times its gain into Vref. The gains
come from a model of the core that applies each error branch by branch. Its gain for an opamp1
offset is 4.571, which is the paper's (R1 + R2 + Rb) / R1 of Section II-D.

| Term | Sigma | dVref / d | Vref sigma (%) |
|---|---|---|---|
| Q1 and Q2 (72 and 9 units), saturation current | 0.932 mV | 4.57 | 0.711 |
| opamp1 input pair (80/10 um) | 0.324 mV | 4.57 | 0.247 |
| opamp1 load pair, referred to its input | 0.100 mV | 4.57 | 0.077 |
| Q3 (4 units) | 1.32 mV | 0.571 | 0.126 |
| opamp2 input pair (10/8 um) | 0.691 mV | 1.19 | 0.137 |
| opamp2 load pair, referred to its input | 0.888 mV | 1.19 | 0.176 |
| p02, p01, p107, p100, p101 currents | 0.07 to 0.20 % | | 0.005 to 0.088 |
| R1, R2, Rb | 0.18 to 0.26 % | | 0.018 to 0.149 |
| Ra, Rc, Rd | 0.094 % | | 0.028 to 0.059 |
| total | | | 0.829 |

The total of 0.829 % meets the design target of 0.9 %. The kit draws a 10 % saturation current
for every npn13G2 instance, so with Q1 and Q2 as 8 and 1 single units the total is 2.175 %.
That is why `bg_npn8` now holds 72 and 9 units. Gradients across the layout are not in this
budget, and the Monte Carlo of the `spread` row sees them only after extraction.

## Second simulation

`study.py` simulates the whole core with ideal opamps and mirrors, real npn13G2 and rppd units and
the generated values. It is a study deck and never part of a signed-off cell. `make analysis`
fails where it disagrees with the analysis.

| Figure at tt | Analysis | Study | Error | Tolerance |
|---|---|---|---|---|
| Vref at 27 °C | 0.599288 V | 0.599281 V | −1.1e-5 | 2 % |
| I_PTAT at 27 °C | 1.67792 uA | 1.67806 uA | +8.6e-5 | 2 % |
| I_CTAT at 27 °C | 5.01581 uA | 5.01632 uA | +1.0e-4 | 2 % |
| dVref/dT at −40 °C | 63.41 uV/K | 63.38 uV/K | −0.03 uV/K | 15 uV/K |
| dVref/dT at 125 °C | −76.06 uV/K | −76.21 uV/K | −0.16 uV/K | 15 uV/K |

A factor of 2 in the PTAT term moves dVref/dT by about 0.7 mV/K, and a swapped sign by twice the
slope, so either fails the 15 uV/K tolerance. The tests in `tests/test_analysis.py` plant both.

## Limits of the analysis

The opamps and mirrors of the decks are ideal, so line, load, PSRR and loop stability are not
predicted here. The opamp sizes are first values for five-transistor stages. Sigma estimates
from 64 draws carry about 9 % of their own. The diodes of each device in the decks are one unit
and a controlled copy of its current, which is the same operating point without mismatch.
