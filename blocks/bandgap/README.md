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

| Cell | State |
|---|---|
| `bg_npn8` | drawn (`layout/bg_npn8.py`), schematic typed out by `xschem/bg_npn8_sch.py` from the same unit pattern, DRC, LVS (121 devices) and extraction pass |
| `bg_res`, `bg_q3`, `bg_pmirror`, `bg_ota1`, `bg_ota2`, `bg_start`, `bandgap_sf`, `bandgap_ldo` | not drawn yet |

`bg_npn8` measures 6387.5 um² with 877.8 fF of wiring (figures `bg_npn8.area_um2` and
`bg_npn8.wiring_fF` of `signoff run signoff/bandgap.toml`). It holds 72 and 9 units rather than
8 and 1 because the kit draws a 10 % saturation current for every npn13G2 instance, which with
single units alone spreads Vref by 2.2 % one sigma (see the spread budget of the analysis).
Every unit is strapped exactly as its mirror image about the centre column, and a test holds
each metal and via layer of the built GDS to that symmetry.

The unit pattern of `bg_npn8` is in `layout/bg_npn8_pattern.py`. After a change to it,
`make schematics` types the schematic out again, and a test fails while the committed schematic
differs from the generator's output.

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
