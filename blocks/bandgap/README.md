# Bandgap reference

The reference sums a PTAT and a CTAT current in one resistor string, after Section II-A of the
low-output-impedance bandgap paper, with diode-connected npn13G2 transistors in place of the
paper's substrate PNPs. Q1 (72 units) and Q2 (9 units) set the PTAT current through R1 from the
difference of their VBE, about V_T ln 8. Q3 and opamp2 set the CTAT current. Opamp1 drives the
output device, an nMOS follower in variant `sf` and a pMOS pass device in variant `ldo`. The
hand analysis in `analysis/` solves the core and writes the values that the schematics use.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | reference, sources 0 to 1 mA, stable with 0 to 1 nF of load capacitance |

## Cells

| Cell | Contents | State |
|---|---|---|
| `bg_npn8` | Q1 (72 units) and Q2 (9 units) with 40 dummies | drawn (`layout/bg_npn8.py`), schematic typed out by `xschem/bg_npn8_sch.py` from the same unit pattern, DRC, LVS (121 devices) and extraction pass |
| `bg_res` | R1, R2, Rb, Ra, Rc and Rd as chains of one rppd unit | schematic only |
| `bg_q3` | Q3 (4 units) | schematic only |
| `bg_pmirror` | the pMOS bank: p01, p02, p107, p100, p101, opamp2's tail, the gate diode and the feed of the nMOS reference | schematic only |
| `bg_ota1` | opamp1 and the nMOS reference with its copies (opamp1's tails, the sink on `vref`) | schematic only |
| `bg_ota2` | opamp2 | schematic only |
| `bandgap_sf` | the core and n99 | schematic only |
| `bg_start`, `bandgap_ldo` | startup, `ldo` variant | not drawn yet |

`bg_npn8` measures 6387.5 um² with 877.8 fF of wiring (figures `bg_npn8.area_um2` and
`bg_npn8.wiring_fF` of `signoff run signoff/bandgap.toml`). It holds 72 and 9 units rather than
8 and 1 because the kit draws a 10 % saturation current for every npn13G2 instance, which with
single units alone spreads Vref by 2.2 % one sigma (see the spread budget of the analysis).
Every unit is strapped exactly as its mirror image about the centre column, and a test holds
each metal and via layer of the built GDS to that symmetry.

The unit pattern of `bg_npn8` is in `layout/bg_npn8_pattern.py`. The other schematics and their
symbols are typed out by `xschem/cells_sch.py` from the `[cells.*]` sections of
`analysis/values.toml`, with one instance for each unit and every pin joined by a net label.
After a change to the pattern or the values, `make schematics` types them out again. Tests fail
while a committed schematic differs from its generator's output, and while any unit count,
width or length differs from the values file.

## Opamps

Both opamps have two stages, so that the two drains of each input pair sit at one voltage at any
supply.

| Opamp | First stage | Second stage | Output |
|---|---|---|---|
| opamp1 | nMOS pair 80/10 on `e1` (diode side) and `e2`, pMOS mirror 8/20, tail of two nMOS copies | two pMOS 8/20 from VDD, the load's current density, over two nMOS copies | gate of n99 |
| opamp2 | pMOS pair 10/8 on `tap` (diode side) and `a`, wells on the tail, nMOS mirror 8/20, tail of two bank units | one nMOS 8/20, the load's current density | the bank's gate diode (`pg`) |

The second stage of opamp1 takes the first stage's output at VDD − VSG, which is where the
diode side of the mirror sits. A five-transistor opamp1 would leave its output side at the gate of
n99, so the pair's offset would follow the supply (finding R1 of the design review). Opamp2 cannot
drive the bank gates itself, because a pMOS pair's output stays below its tail node while the bank
gate sits at VDD − VSG. Its second stage therefore sinks the current of a diode-connected bank
unit, and the bank copies that current.

Every size is in um (W/L). Opamp1's tail, its second stage and the sink on `vref` copy the nMOS
reference, which one bank unit feeds, so all of them follow I_CTAT.

## Benches

The benches in `benches/` are ngspice decks with `@name@` fields, which `render.py` fills for one
variant from the values file (`make benches` writes them to `build/benches/VARIANT/`). They
instantiate `bandgap_VARIANT` and take the corner's models, temperature and supply from
`signoff`. One rppd unit of the core's size, placed in the bench, gives the unit resistance at
the corner, from which `dc` prints I_PTAT, I_CTAT and the zero-load bias.

| Bench | Sweep | Figures |
|---|---|---|
| `dc` | VDD from 1.5 V to 3.6 V in 10 mV steps, read at the corner's supply | `vref_v`, `iq_ua`, `iptat_ua`, `ictat_ua`, `bias_ua` |
| `line` | VDD from 1.5 V to 3.6 V in 10 mV steps, judged from 1.8 V | `line_mv_per_v` |
| `tempco` | −60 °C to 125 °C in 0.25 °C steps, VDD rising to the corner's supply by −40 °C, judged from −40 °C | `tc_ppm` (box method), `tilt_ppm`, `curvature_ppm` |

The core has a zero and a negative state beside the working one, and no startup is drawn yet.
Newton from a `.nodeset` alone failed or landed in a wrong state in trials at tt and at high
supply, each temperature of a `dc temp` sweep restarts the solution, and at 3 V and above a
clamped start fell out of the working state within a few steps of 0.25 V. Each bench therefore
starts at 1.5 V with q3 and the gate of n99 clamped near their working values, and the clamps fade
from 1 S at 1.5 V to 1e-16 S at 1.77 V (`benches/release.inc`). Every measured point lies above
1.8 V, where the clamps carry at most 1e-16 S. From there ngspice follows the working state by
continuation, in 10 mV steps of the supply or 0.25 °C steps of temperature. The tolerances are
tightened to reltol = 1e-5, because the default of 1e-3 let two start paths of one sample end 62 uV
apart. A bench prints no figure when I_PTAT falls below 0.5 uA or Vref leaves 0.4 V to 0.8 V at any
point, so a core caught in a wrong state fails its rows.

`benches/standalone.py` runs the same decks on the simulation netlist without `signoff`. The
one-point comparison with the hand analysis and the crossings below use it.

## Results on the schematic

From `signoff run signoff/bandgap.toml`, schematic of `bandgap_sf` (no layout yet), at the corner's
temperature and supply. The spread is sigma over mean of 40 mismatch samples at tt.

| Corner | Vref (V) | iq (uA) | I_PTAT (uA) | I_CTAT (uA) | Zero-load bias (uA) | Tempco (ppm/°C) | Tilt | Curvature | Line (mV/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5897 | 17.13 | 2.073 | 5.014 | 1.447 | 22.2 | +2.5 | 23.5 | 0.074 |
| ss_cold | 0.5901 | 17.62 | 1.464 | 5.384 | 0.793 | 29.9 | +25.4 | 23.3 | 0.061 |
| ff_hot | 0.5849 | 15.09 | 3.062 | 3.996 | 2.569 | 30.6 | −12.8 | 23.6 | 0.096 |
| sf_hot | 0.5816 | 12.38 | 2.549 | 3.274 | 2.147 | 40.0 | −26.2 | 24.7 | 0.099 |
| fs_cold | 0.5922 | 21.24 | 1.756 | 6.487 | 0.946 | 38.9 | +38.5 | 22.2 | 0.058 |

The worst corner of each row and its margin to the specification: tempco at sf_hot, 40.0 ppm/°C
(margin 20.0), line at sf_hot, 0.099 mV/V (margin 4.90), iq at fs_cold, 21.24 uA (margin 18.76),
and spread 0.889 % one sigma over 40 samples against 1 % (3 sigma 2.67 % against 3 %). The
analysis budget for the spread is 0.849 %.

The zero-load bias is the current of R2, I_PTAT − I_CTAT/m. It is lowest at ss_cold and fs_cold,
where the sink on `vref` (one nMOS copy, about 0.7 uA) adds to it in n99. The supply current does
not include the startup, which is not drawn yet. The analysis budgets 2.6 uA for it at fs_cold.

Against the hand analysis, the tempco of each corner is within 0.6 ppm/°C, and tilt and curvature
within 0.9 ppm/°C. The line figure is about a fortieth of the five-transistor estimate of the
analysis, because neither opamp's offset now follows the supply. `tests/test_operating_point.py`
compares Vref, I_PTAT, I_CTAT and the zero-load bias at tt, 27 °C with the analysis (tolerances
1 %, 2 %, 2 % and 5 %).

## Mismatch probes

Outside CI, the `tempco` and `line` benches were run on 40 mismatch samples at tt with
`signoff sim signoff/bandgap.toml BENCH --schematic --corner tt --samples 40`. Every sample
reached the working state. Line stays between 0.072 and 0.076 mV/V. Tempco spreads from 21.0 to
69.3 ppm/°C (sigma 11 ppm/°C) and its tilt from −42.9 to +69.3 ppm/°C, while the curvature
stays between 22.3 and 24.7 ppm/°C. The offsets that spread Vref also tilt it, and one sample of
40 lies above the 60 ppm/°C of the tempco row. The row itself is judged at the nominal corners, so
this is listed as `miss:tempco_mismatch` rather than as a failed row.

## Corner crossings

The `dc` bench was run once outside CI at the crossings (`python3 benches/standalone.py`), and
`tempco` where the process and resistor corners cross. No crossing leaves the working state.

| Crossing | MOS | res | hbt | Temperature | VDD | Vref (V) | iq (uA) | Zero-load bias (uA) | Tempco (ppm/°C) |
|---|---|---|---|---|---|---|---|---|---|
| slow and cold at 3.6 V | ss | wcs | wcs | −40 °C | 3.6 V | 0.5901 | 17.63 | 0.792 | not run |
| fast and hot at 1.8 V | ff | bcs | bcs | 125 °C | 1.8 V | 0.5850 | 15.07 | 2.569 | not run |
| ss with bcs resistors, cold | ss | bcs | typ | −40 °C | 1.8 V | 0.5888 | 21.05 | 0.953 | 24.7 |
| ss with bcs resistors, hot | ss | bcs | typ | 125 °C | 1.8 V | 0.5898 | 15.30 | 2.559 | 24.7 |
| ff with wcs resistors, cold | ff | wcs | typ | −40 °C | 3.6 V | 0.5867 | 17.50 | 0.798 | 26.6 |
| ff with wcs resistors, hot | ff | wcs | typ | 125 °C | 3.6 V | 0.5863 | 12.59 | 2.139 | 26.6 |

The tempco bench sweeps temperature, so each of its two runs serves the cold and the hot row.
The lowest zero-load bias of the crossings (0.792 uA at ss, wcs, −40 °C and 3.6 V) is the string's
share alone, as in the corner table.

## Rules for the benches

These rules hold for benches that are not built yet, and each case is a row of
`signoff/bandgap.toml` on the pending list.

- The load-step bench prints no figure when Vref at the end of a step lies outside 1 % of the DC
  operating point of the working state at that load. A loop that collapses under the step (vref
  pulled below ground and opamp1's inputs below the nMOS threshold) therefore fails both
  load-step rows instead of reading a short settling time.
- Both startup ramps run unloaded and again with a resistor on VREF that draws 1 mA at the
  corner's Vref (rows `startup_fast_loaded` and `startup_slow_loaded`). Opamp1's common-mode range
  must hold from vref = 0 V, because the load keeps vref there while the output device is held off.
- The startup and load-step benches run with no capacitor on VREF (the locked rows) and with
  1 nF, the top of the permitted range (rows `startup_fast_cload`, `loadstep_settle_cload`,
  `loadstep_ripple_cload`).
- The current that the startup still injects once Vref has settled is a binding row at every
  corner (`startup_residual`) and at 3.6 V and 125 °C at every process corner
  (`startup_residual_hot`), with a limit of 0.02 uA.
