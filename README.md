# Megrune SG13G2 analog blocks

This repository holds `sg13prims`, a Python library of layout primitives for the IHP SG13G2
process, and the analog blocks that prove it. The library draws through `klayout.db` and places
the kit's own SG13_dev PCells in `klayout -zz`, so every device is the one that the kit's LVS
expects. Rule values and layer numbers are read from the kit's technology files and never typed
in.

The first block is a low-output-impedance bandgap reference on 3.3 V devices, with a
source-follower (`sf`) or an LDO-style (`ldo`) output stage, after the low-output-impedance
bandgap paper. A single-slope ADC fed by the reference follows. The bandgap is built in steps. At
present its hand analysis is code (`blocks/bandgap/analysis`), its 1:8 npn13G2 array `bg_npn8`
and its resistor array `bg_res` are drawn and pass DRC, LVS and extraction, and the `sf` variant
exists as a transistor-level schematic with its startup, whose DC, load, PSRR, load-step, loop,
noise and startup rows are measured at every corner with both drawn cells taken from their
extractions. Everything still open is listed in `signoff/pending`, which CI prints
on every run.

## Commands

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. `make test` installs pytest and
the `klayout` Python module into `build/venv` on a fresh machine. `make` needs nothing beyond the
machine's tools.

| Command | What it does |
|---|---|
| `make` | runs the hand analysis, builds every netlist (xschem) and layout (`klayout -zz`) from source, then runs `signoff run signoff/bandgap.toml` and `signoff run signoff/sg13prims.toml` |
| `make analysis` | runs the hand analysis of the bandgap core with ngspice and fails when the committed `values.toml` differs from what it writes |
| `make values` | runs the hand analysis and rewrites `blocks/bandgap/analysis/values.toml` |
| `make test` | builds the netlists, layouts and bench decks that the tests read, then runs the unit tests with pytest on every core (pytest-xdist) |
| `make schematics` | types out the generated schematics and symbols again, from the unit patterns of the drawn cells and from `values.toml` |
| `make example` | draws the library's worked examples `npn_ratio4`, `pmos_pair` and `nmos_mirror` and writes their LVS netlists into `build/example` |
| `make signoff-lib` | draws the examples and runs `signoff run signoff/sg13prims.toml` on them |
| `make check` | runs the layout check on every drawn cell against the intent file beside its generator (`blocks/bandgap/layout/*_intent.toml`) and on the examples (`examples/*_intent.toml`) |
| `make pex` | writes the netlist that the benches simulate for `bg_res` into `build/pex`: signoff's Magic extraction (`signoff extract`), decoupled by `sg13prims/parasitics.py` |
| `make benches` | fills the bench decks of `blocks/bandgap/benches` for each variant into `build/benches/VARIANT/short` (the form that CI runs) and `build/benches/VARIANT/full` |
| `make characterise` | runs every bench in its full form at every corner (`signoff run signoff/bandgap.toml -D form=full --only spec`, outside CI) and writes the table to `blocks/bandgap/characterisation.md` and `.csv` |
| `python3 blocks/bandgap/benches/forms.py` | runs both forms of every bench at tt and at each row's worst corner of the characterisation file through `signoff sim` and fails where a figure of the short form leaves its bound against the full form's (outside CI) |
| `python3 blocks/bandgap/benches/crossings.py` | runs every bench of `bandgap_sf` at the corner crossings through `signoff sim` on the schematic, the `dc` bench with 40 mismatch samples, and prints the crossing tables (outside CI, about an hour on 8 cores) |
| `python3 blocks/bandgap/benches/live.py` | runs the cases that the repair of the benches answers, with the benches as they were at 908dcb9 and as they are now, and fails where an old case no longer misbehaves or a repaired one gives no figure (outside CI) |

`bash .ci/run` does the same as CI: it installs the apt packages it uses, runs `make test`,
`make analysis`, `make` and `make check`, prints `signoff/pending`, and fails when
the tests or the layout check fail, `signoff run signoff/bandgap.toml` ends in FAIL or ERROR, or `signoff run
signoff/sg13prims.toml` ends in anything but PASS. It passes with an empty HOME. It also prints the
minutes of each part against its budget for a machine of two cores, and the ngspice minutes of each
bench.

| Part | Budget on two cores (min) |
|---|---|
| setup, tests and hand analysis | 8 |
| DRC, LVS and extraction | 3 |
| benches and Monte Carlo, in their short form | 10 |
| faults | 5 |
| library examples and layout check | 2 |
| whole run | 28 |

## Sign-off

The project needs the machine's `signoff` command (version 1.6c was used). It runs the kit's
DRC and LVS, extracts parasitics, runs the benches at the locked corners and holds each figure
against the specification. The project configures it in `signoff/bandgap.toml`, which includes
the locked `signoff/bandgap.limits.toml`. Only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of the
project until every row is met.

The library's worked examples are signed off on their own configuration, `signoff/sg13prims.toml`,
which has no pending list, so it must end in `SIGNOFF PASS`. It runs DRC, LVS and extraction on
`npn_ratio4`, `pmos_pair` and `nmos_mirror`, and one bench, `examples/benches/dvbe.sp`, on the extracted cell: 1 uA into each
base-collector node and V(BC2) − V(BC1) read. The row `dvbe` holds it at tt, ss_wcs and ff_bcs
(27 °C) to n_f V_T ln 4 within 1.5 %, and the row `dvbe_sigma` holds its sigma over 20 mismatch
samples at tt to the kit's draw of 10 % in area for each instance, averaged over 8 and 2 units.
Both bounds are printed by `examples/hand.py` from the kit's HBT model files, and
`tests/test_example_bench.py` holds the configuration to them and runs the bench on the
schematic netlist once, where a 1:2 pair and a swapped pair fall outside the `dvbe` row.

Each bench is a command of `signoff/bandgap.toml`, `blocks/bandgap/benches/attempts.py`, which runs
the rendered deck once, and again in named ways only where ngspice stops it without a solution (see
the block description).

## Cells

| Cell | Contents | Ports | State |
|---|---|---|---|
| `bg_npn8` | Q1 (160 units) and Q2 (20 units) of npn13G2, Nx = 1, le = 0.9 um, we = 0.07 um, in a 15 × 12 common centroid with each Q2 unit in the middle of its own 3 × 3 tile of Q1 units, a border of 58 dummy units and a ptap ring | `BC1`, `E1`, `BC2`, `E2`, `VSS` | DRC, LVS, extraction and the layout check pass; the benches simulate the extracted cell |
| `bg_res` | R1 (17 units), R2 (18), Rb (42), Ra, Rc and Rd (162 each) of rppd, w = 0.5 um, l = 2.8 um, in one interdigitated array of 7 rows of 81 units, each resistor a series chain, a border of dummy units and a ptap ring | `VREF`, `X`, `VB`, `A`, `Q3`, `TAP`, `VSS` | DRC, LVS, extraction and the layout check pass; the benches simulate the project's extraction (`make pex`) |
| `bg_q3` | Q3 (4 units of npn13G2, as in `bg_npn8`) in a 2 × 2 block with a border of 12 dummy units and a ptap ring | `Q3`, `VSS` | DRC, LVS, extraction and the layout check pass; the benches simulate the extracted cell |
| `bg_pmirror` | the pMOS bank, 20 units of sg13_hv_pmos, w = 8 um, l = 10 um, in two rows of ten with a dummy at each row end, in one NWell with an ntap ring on `VDD` | `VDD`, `PG`, `Q3`, `A`, `VB`, `E1`, `E2`, `TAIL`, `NREF` | DRC, LVS, extraction and the layout check pass; the benches simulate the extracted cell |
| `bg_ota1`, `bg_ota2`, `bg_start`, `bandgap_sf` | the opamps, the startup, the `sf` output stage and the compensation of both loops (see the block description) | | schematic, not laid out; every row of the specification is met with the four cells above extracted |
| `bandgap_ldo` | the `ldo` variant | | not drawn yet |

In `bg_npn8` each unit is diode-connected (base tied to collector). `BC1` and `BC2` are the
base-collector nodes and `E1` and `E2` the emitters of Q1 and Q2. Every dummy has all its
terminals on `VSS`, in the layout and in the schematic. LVS extracts the dummies, but it merges
devices whose terminals are all on one net, so it cannot tell how many there are. A `bg_npn8`
with one edge dummy removed passed the kit's DRC and LVS in signoff, and so did one with a
1.5 um gap cut through the left side of its ring. Neither LVS nor DRC catches a missing dummy
or a broken ring, so `make check` holds every drawn cell to its intent file (see Layout check
below), and the faults `dummy` and `guard_ring` of `signoff/bandgap.toml` show that it does. The ports are labelled on Metal4 (`BC1`,
`BC2`, `E1`, `E2`) and on the Metal1 ring (`VSS`).

In `bg_res` R2 runs from `VREF` to `X`, R1 from `X` to `VB`, Rb from `VB` to `VSS`, Ra from `A`
to `VSS`, Rc from `Q3` to `TAP` and Rd from `TAP` to `VSS`. The ports other than `VSS` are
labelled on Metal4 buses above and below the array, and `VSS` on the Metal1 ring, to which the
dummies and the ends of Rb, Ra and Rd are tied.

## Library

| Module | Contents |
|---|---|
| `kit` | finds the kit under `$PDK_ROOT`, reads layers and rule values from the kit's DRC rule decks |
| `pcell` | places SG13_dev PCells from lengths in um, each checked against the range in the kit's PCell technology file |
| `pattern` | unit placement as a grid of device names with dummies, centroids, the centroid error and the check of the caller's unit counts |
| `mos` | hv nMOS and pMOS units of one gate each from a pattern, for pairs and mirrors, with row-end dummies tied off to their source rail, a shared NWell on a given net with an ntap ring (pMOS) or a ptap ring (nMOS), and their LVS netlist; reads every gate and the nets of its terminals and body back from a GDS |
| `bjt` | diode-connected npn13G2 arrays from a pattern inside a tied ptap ring, with strapping mirrored about the centre, and their LVS netlist; reads emitter windows and their nets back from a GDS |
| `resistor` | interdigitated arrays of rppd or rhigh units from a pattern, each resistor a series chain, with row-end dummies tied to the ring, and their LVS netlist; reads resistor bodies, their device and size and the chains they form back from a GDS |
| `chain` | the series order of each resistor's units through the rows of a pattern, shared by the layout, the LVS netlist and a schematic generator |
| `ring` | closed, contacted ptap and ntap guard rings, and a reader that reports whether a ring is closed and contacted |
| `route` | rectangles, via stacks and port labels |
| `check` | the layout check: for each matched group named in a cell's intent file, the units on a full grid, dummies at the ends that the file names, and a closed, contacted tap ring of the named kind on the named net, read from the built GDS alone (`make check`) |
| `parasitics` | the project's extraction of a drawn cell for its benches: signoff's Magic netlist with each coupling capacitor under 1 fF grounded on both nets (`make pex`) |

## Using the library

A cell is a KLayout Python script. The SG13_dev PCells load only inside the KLayout application
with `KLAYOUT_PATH` on the kit's `libs.tech/klayout`, so the script runs under `klayout -zz`,
and because KLayout's Python does not see `build/venv`, the script puts the project's root on
`sys.path` itself. The worked example `examples/npn_ratio4.py` draws a 1:4 npn13G2 pair (Q1 of
8 units, Q2 of 2) in common centroid with a dummy border and a ptap ring, and writes its GDS and
its LVS netlist to `build/example`. From the project's root:

    make example

The target exports `KLAYOUT_PATH` and runs `klayout -zz -r examples/npn_ratio4.py -rd
output=build/example`. The script is the whole recipe:

```python
kit = Kit()
layout = new_layout(kit)
pattern = Pattern.parse("""
    Q1 Q1 Q2 Q1 Q1
    Q1 Q1 Q2 Q1 Q1
""", ["Q1", "Q2"]).with_dummy_border()
nets = {"Q1": ("BC1", "E1"), "Q2": ("BC2", "E2")}
array = npn_array(layout, kit, pattern, nets, {"Q1": 8, "Q2": 2}, dummy_net="VSS",
                  name="npn_ratio4", le=0.9, we=0.07, labels=True)
layout.write("build/example/npn_ratio4.gds")
netlist = npn_netlist("npn_ratio4", pattern, nets, dummy_net="VSS", le=0.9, we=0.07)
```

The conventions hold for every primitive:

| Convention | Rule |
|---|---|
| lengths | numbers in um (`le=0.9`, not `"0.9u"`); a string, a boolean or a value outside the range in the kit's `sg13g2_tech.json` is refused with the PCell's and the parameter's name |
| npn13G2 sizes | the kit fixes le = 0.9 um and we = 0.07 um; its technology file names the two the other way round, and `pcell` reads them through that exchange |
| unit counts | the caller passes the units meant for each device, and a pattern that holds other counts is refused |
| centroid error | the largest distance between the centroids of two devices, in unit pitches, must not exceed `centroid_bound` (default 0.25, see `pattern.py` for the reason) |
| dummies | every dummy has all its terminals on `dummy_net`, which is the ring's net in npn and resistor arrays and the source rail in MOS arrays |
| ring | a closed, contacted tap ring is placed at the least gap that the kit's Activ and Metal1 spacings allow from the units; `array.guarded` is the box inside it, the one that `inspect_ring` takes |
| pins | `array.pins` maps each net to its metal and box (buses on Metal4, the ring's net on Metal1); `labels=True` labels them in the array's cell, which must then be the top cell |
| netlist | `npn_netlist`, `resistor_netlist` and `mos_netlist` write the LVS netlist from the same pattern, ports in the pattern's device order and then the ring's net |

A resistor array takes the same arguments with `nets` mapping each resistor to the net bussed
above the array and the net bussed below it, and `device` naming the unit (`rppd` or `rhigh`):

```python
array = resistor_array(layout, kit, pattern, {"RA": ("P", "M"), "RB": ("VSS", "M")},
                       {"RA": 6, "RB": 6}, device="rppd", w=0.5, l=2.8, dummy_net="VSS", labels=True)
```

Each chain starts at the left end of the highest row that holds it, turns at each row's end and
leaves at the bottom, and a chain end on the ring's net is tied to the ring. A net cannot be
bussed both above and below, so a net that joins two resistors is the last net of both or the
first of both. The dummies must stand at the ends of the rows, where they are tied to the ring on
Metal1, and a pattern with a dummy between two units is refused.

An npn13G2 instance has four terminals in a netlist, in the order collector, base, emitter and
substrate, so a diode-connected unit reads `QQ1_1 BC1 BC1 E1 VSS npn13G2 le=0.9u we=0.07u`.
A MOS array takes `nets` as (gate, source, drain) for each device, `kind` (`pmos` or `nmos`),
`w` and `l` of one gate, `dummy_net` (the source rail to which each dummy's gate, source and drain
are tied) and `well_net`. A pMOS well is not always on the supply: opamp2's input pair has its
well and ring on its tail. `mirror_nets` writes the nets of a mirror whose diode device has its
drain on the gate. Every row of the pattern must start and end with a dummy:

```python
pattern = Pattern.parse("""
    D P1 P2 P2 P1 D
    D P2 P1 P1 P2 D
""", ["P1", "P2"])
array = mos_array(layout, kit, pattern, {"P1": ("INP", "TAIL", "OUTN"), "P2": ("INN", "TAIL", "OUTP")},
                  {"P1": 4, "P2": 4}, kind="pmos", w=10.0, l=8.0, dummy_net="TAIL", well_net="TAIL",
                  labels=True)
```

Each net is brought to a Metal3 track over every column that uses it, from the source and drain
bars on Metal2 stubs and from a contact row on the gate's poly above the diffusion. Gate nets get
Metal4 buses above the array and the other nets below it, and the tracks of the well's net land
on the ring. The kit's hv PCells take at most 10 um of width and of length a gate, so a wider or
longer device is several units. `examples/mos_pairs.py` draws that pair (`pmos_pair`) and an
nMOS mirror of 1, 2 and 2 units (`nmos_mirror`).

`signoff/sg13prims.toml` signs the examples off as cells of their own (see Sign-off).

## Packages

Every package named in the request is served on this machine: KLayout 0.30 (the application
and the `klayout` Python module from PyPI), the SG13_dev PCells of the kit, xschem 3.4,
ngspice 45 with the kit's `cornerMOShv`, `cornerHBT` and `cornerRES` libraries, Magic and netgen
(run by `signoff`), and Verilator 5 for the ADC's digital part.

## Layout check

`sg13prims/check.py` reads a built GDS and the intent file beside the cell's generator, and never
the generator's pattern. The intent file names the cell and, for each matched group, its unit
device (`npn13G2`, `rppd`, `rhigh`, `sg13_hv_pmos` or `sg13_hv_nmos`), the kind and net of its ring and the ends that carry
dummies (`row_ends`, `column_ends` or `border`):

    cell = "bg_res"

    [[group]]
    name = "core resistors"
    device = "rppd"
    ring = "ptap"
    net = "VSS"
    dummies = "border"

The check finds the group's units by their device (emitter windows with the nets of the emitter and
of the base and collector, resistor bodies with the net at each end, or MOS gates with the nets of
gate, source and drain), places them on the grid of their centres and fails on an empty site of that
grid, and on a unit at a named end that is no dummy. A dummy has every terminal on the ring's net,
or on the net that the group names as `dummy_net`, for a pair whose dummies sit on its source rail
(an nMOS pair on its tail inside a ptap ring on VSS).
It then looks for a tap diffusion of the named kind around the group, from the unit bodies out to
the cell's edge. An opening in that diffusion or in its Metal1 is reported with its length along
the ring and its side, the widest first. A closed ring must also carry contacts on all four sides
and a Metal1 loop labelled with the named net. A group entry with no ring or no dummies, a missing
or garbled file, a missing cell or a cell without the group's devices fails with a message that
names it. An intent file with no group passes its cell, which has no matched group to protect.
`make check` takes about 10 s for the four drawn cells and the three examples on two cores.

## Layout

| Path | Contents |
|---|---|
| `sg13prims/` | the library |
| `examples/` | the library's worked examples, the bench of the npn pair and the hand values of its rows |
| `blocks/bandgap/` | hand analysis (`analysis`), schematics (`xschem`), bench decks (`benches`), layout scripts (`layout`) and the block description |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, `cases/` for inputs the project writes, `fixtures/` for files from elsewhere |
| `doc/` | the table of design review findings |
| `build/` | everything generated, ignored by git |
