# Bandgap reference

The reference sums a PTAT and a CTAT current in one resistor string, after Section II-A of the
low-output-impedance bandgap paper, with diode-connected npn13G2 transistors in place of the
paper's substrate PNPs. Q1 (160 units) and Q2 (20 units) set the PTAT current through R1 from the
difference of their VBE, about V_T ln 8. Q3 and opamp2 set the CTAT current. Opamp1 drives the
output device, an nMOS follower in variant `sf` and a pMOS pass device in variant `ldo`. The
hand analysis in `analysis/` solves the core and writes the values that the schematics use.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | reference, sources 0 to 1 mA from a VDD of 2.5 V (less at 1.8 V, `miss:load_1v8`), stable with 0 to 1 nF of load capacitance |

## Cells

| Cell | Contents | State |
|---|---|---|
| `bg_npn8` | Q1 (160 units) and Q2 (20 units) with 58 dummies | drawn (`layout/bg_npn8.py`), schematic typed out by `xschem/bg_npn8_sch.py` from the same unit pattern, DRC, LVS (238 devices), extraction and the layout check (`layout/bg_npn8_intent.toml`) pass, and every bench simulates its extraction |
| `bg_res` | R1, R2, Rb, Ra, Rc and Rd as chains of one rppd unit, with 184 dummies | drawn (`layout/bg_res.py`), schematic typed out by `xschem/cells_sch.py` from the same unit pattern, DRC, LVS (747 devices), extraction and the layout check (`layout/bg_res_intent.toml`) pass, and every bench simulates the project's extraction of it |
| `bg_q3` | Q3 (4 units) with 12 dummies | drawn (`layout/bg_q3.py`), schematic typed out by `xschem/bg_npn8_sch.py` from the same unit pattern, DRC, LVS (16 devices), extraction and the layout check (`layout/bg_q3_intent.toml`) pass, and every bench simulates its extraction |
| `bg_pmirror` | the pMOS bank: p01, p02, p107, p100, p101, opamp2's tail, the gate diode and the feed of the nMOS reference, 20 units with 4 dummies | drawn (`layout/bg_pmirror.py`), schematic typed out by `xschem/cells_sch.py` from the same unit pattern, DRC, LVS (24 devices), extraction and the layout check (`layout/bg_pmirror_intent.toml`) pass, and every bench simulates its extraction |
| `bg_ota1` | opamp1 and the nMOS reference with its copies (opamp1's tails, the sixteen sink copies on `vref`), with its first stage's output on port `COMP` | schematic only |
| `bg_ota2` | opamp2, with eight cmim units of 52 × 52 um from its first stage's output to VSS | schematic only |
| `bandgap_sf` | the core, n99, the Miller network of the output loop and the startup | schematic only |
| `bandgap_sf_loop`, `bandgap_sf_coreloop` | testbench copies of `bandgap_sf` with the output loop opened at n99's gate or the core loop opened at the bank's gates | testbench only |
| `bg_start` | the startup: a bank unit into eighteen rhigh units, the supply-fed diode with its divider, the comparator, the hold devices on n99's gate and opamp1's `COMP`, and the injection devices into `q3` and opamp2's tail | schematic only |
| `bandgap_ldo` | `ldo` variant | not drawn yet |

`bg_npn8` measures 11918 um² with 1798 fF of wiring (figures `bg_npn8.area_um2` and
`bg_npn8.wiring_fF` of `signoff run signoff/bandgap.toml --only drc,lvs,pex`). It is drawn by the
library's `npn_array`, which places the ptap ring at the least gap that the kit's Activ and Metal1
spacings allow from the units and ties the dummies to it, and the ring's former gap of 0.6 um
had cost 262 um². It holds 160 and 20 units rather than
8 and 1 because the kit draws a 10 % saturation current for every npn13G2 instance, which with
single units alone spreads Vref by 2.2 % one sigma. With 72 and 9 units (6388 um²) a draw of 40
samples missed the `spread` row, and the option table of the analysis chose 160 and 20 (see
Spread below). Each Q2 unit sits in the middle of a 3 × 3 tile of Q1 units, and the tiles form a
15 × 12 array inside its border of dummies, so Q2 needs Metal3 tracks in four columns only.
Every unit is strapped exactly as its mirror image about the centre column, and a test holds
each metal and via layer of the built GDS to that symmetry.

`bg_res` measures 5789 um² (figure `bg_res.area_um2` of the same run). Magic finds 816 fF of
wiring in it, and the project's extraction that the benches simulate holds 1216 fF (figure
`bg_res.wiring_fF`, see Extracted cells in the benches). Its 563 units of 0.5 × 2.8 um stand in 7 rows of 81 inside a
border of dummies, drawn by the library's `resistor_array`. The three rows above the middle row
and the three below it each hold 27 units of Ra, Rc and Rd in a repeating order, rotated from row to
row, and each row below the middle mirrors the row at the same distance above it, so the three
sit on the centre. The middle row holds R1, R2 and Rb symmetric about the centre column, with R1's
odd unit on it and two spare sites at each end left as dummies. R1's centre unit then trades
places with the Rc unit above it, so R1's centroid lies 1/17 of a row (0.47 um) above the centre
and Rc's 1/162 below it. A test reads R1's offset back from the drawn cell through its chain's
nets and holds it to that value, which a cell drawn upside down or with its middle row one site
off would not meet. The largest centroid error is therefore 0.065 row pitches, under the bound of
0.07 written beside the pattern. Every channel between two rows of resistors is as tall as the
fullest one (eight Metal2 tracks, 8.02 um of row pitch), so the rows stand at one pitch and the
pattern's centroids are the drawn ones. The implant and EXTBlock shapes of each row are drawn as
one band over its units, because neighbouring units leave 40 nm slivers between them that the
kit's pSD.b and EXTB.b rules (0.31 um) refuse.

`bg_q3` measures 857 um² with 17 fF of wiring (figures `bg_q3.area_um2` and `bg_q3.wiring_fF`).
Its four units form a 2 × 2 block inside a border of twelve dummies, 4 × 4 units at a pitch of
6.7 × 7.11 um in a ptap ring on VSS, drawn by `npn_array` as `bg_npn8` is. With one device the
centroid is the centre of the array, and the bound written beside the pattern is 0. The emitters
of Q3 are on VSS, the net of the dummies and of the ring, and share the centre Metal3 track of
each column with the dummies, which is tied to the ring at both ends. The bases and collectors are
bussed on Metal4 above the array. Because the emitters alone cannot tell a Q3 unit from a dummy,
the layout check also reads each unit's base-collector net, from the nearest Metal1 beside the
emitter's own, and counts a unit as a dummy only when both nets are VSS.

`bg_pmirror` measures 4160 um² with 351 fF of wiring (figures `bg_pmirror.area_um2` and
`bg_pmirror.wiring_fF`). Its 20 units of 8/10 um stand in two rows of ten, each row closed by a
dummy at both ends, drawn by the library's `mos_array` at a pitch of 11.68 × 9.6 um in one NWell
with an ntap ring on `VDD`. The dummies have gate, source and drain on `VDD`. Every device of more
than one unit is placed point-symmetric about the centre of the bank, so its centroid is the
centre. The four devices of one unit (P100, P101, the gate diode and NREF) fill the central 2 × 2
block, P100 above P101, because their ratio sets the PTAT voltage most directly. Each of them lies
half a pitch from the centre in both directions, and the bound written beside the pattern is the
diagonal of that block, sqrt(2) pitches. The generator prints every device's distance from the
centre. Each net has a Metal3 track over every column that uses it. The gates (`PG`) are bussed
on Metal4 above the bank, the drains below it, and the `VDD` tracks land on the ring.

The unit patterns of `bg_npn8`, `bg_q3`, `bg_res` and `bg_pmirror` are in `layout/bg_npn8_pattern.py`,
`layout/bg_q3_pattern.py`, `layout/bg_res_pattern.py` and `layout/bg_pmirror_pattern.py`; the
third is typed out by `layout/bg_res_arrange.py`. The other schematics and their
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

## Compensation

The core has two loops. The output loop runs from opamp1 through n99 and the string back to `e1`
and `e2`; the core loop runs from opamp2 through the bank to `a` and `tap`. Both opamps have two
high-impedance nodes, and neither loop is stable uncompensated. At tt the core loop had −52° of
phase margin at 792 kHz, and a transient from the clamped start settled into a 100 kHz oscillation
of `q3` and `pg`.

| Loop | Network | Values (from `analysis/values.toml`) |
|---|---|---|
| output | Miller: n99's gate, eight cmim units, twenty rppd units in series, opamp1's first stage (`COMP`) | 8 × 22 × 22 um (5.84 pF), 20 × 0.5 × 40 um (about 446 kohm) |
| output | sink on `vref` that keeps n99 biased at zero load | 16 nMOS copies of the reference (10.0 uA at tt, 13.0 uA at fs_cold) |
| core | opamp2's first stage to VSS | 8 × 52 × 52 um cmim (32.5 pF) |

With 1 nF on `vref` and no load, n99 forms a pole near 41 kHz at tt (hand analysis), so the sink is
sized for that pole and the series resistor puts the network's zero next to it (61 kHz). The
analysis prints both with the hand estimate of the unity-gain frequency, beta gm1 / 2 pi Cc, where
beta = R1 / (R1 + R2 + Rb) = 0.224 is the fraction of a change of `vref` that reaches `e1` − `e2`.

The Miller capacitor sets the PSRR. Above the dominant pole it makes opamp1's pMOS second stage
act as a diode from VDD, so n99's gate follows VDD and the PSRR at 100 Hz is the output loop's gain
there plus about 2 dB. A 10.1 pF capacitor with eight sink copies left 48.4 dB at sf_hot. The
present values trade phase margin for loop gain: 5.84 pF with sixteen sink copies gives 53.1 dB at
sf_hot and at least 51.5° of phase margin. Opamp2 is compensated to ground for the same reason. A
Miller network of 10 pF and 300 kohm around its second stage also held 64° to 95° of margin, but
it ties the bank's gates, which follow VDD, to its first stage, which follows ground, and took
6 dB off the PSRR at every corner.

## Startup

The startup follows circuit (III) of the bandgap startup paper (Section III-B), with the sensed
voltage taken from the core instead of from Vref, which n99 can hold up while the core is dead. One
bank unit copies I_CTAT / 8 into eighteen rhigh units (`sense`, about 0.9 V at tt). A supply-fed
npn13G2 diode behind forty rhigh units, divided by three, gives the rough level V_RS (about 0.2 V).
A pMOS pair compares the two. While `sense` is below V_RS its output turns the node `hold` high,
and then

- the injection devices pull current from VDD into `q3` (1/10 um) and into opamp2's tail (2/10 um),
- the hold device pulls n99's gate to VSS (2/1 um), and
- a pMOS (1/1 um) pulls opamp1's first stage (`COMP`) to VDD, so that opamp1's second stage is off.

With `q3` raised and `a` left at ground, opamp2 sees `tap` above `a` and pulls the bank's gates
down, so the core starts. No current is injected at `a`. There it would raise `a` linearly while
`tap` rises only with VBE3, and an injector sized to start the core at 1.8 V carries several
times as much at 3.6 V (1.8 to 12.1 uA into `q3` in the analysis), so it could lift `a` above
`tap` and turn opamp2 the wrong way. Once the core runs, `sense` rises far above V_RS (0.27 V at ff_hot, the least, to 1.27 V at
ss_cold, in the analysis), the comparator turns `hold` low, and an inverter takes the injection
gate (`inject`) to VDD. The devices that touch the core then sit at zero VGS, so what is left is
their leakage.

Clamping `COMP` matters for the release. With only n99's gate held, opamp1 winds up while Vref is
at 0 V. In the design runs (`standalone.py` decks, before the clamp) Vref rose to 2.16 V at tt when
the hold let go, and with 1 nF the fast ramp settled in 123 us at tt and 111 us at fs_cold and not
within the run at ff_hot. With `COMP` clamped, opamp1 starts from its off state and its tail slews the Miller
capacitor, which is what lets the fast ramp with 1 nF settle inside the startup rows, while Vref
still overshoots well above its final value before it settles when the hold lets go with no
capacitance on `vref`, and on the return from a supply dip.

The comparator's tail and the pull-up of `hold` are supply-fed pMOS 0.3/120 um with their gates on
VSS (0.2 to 0.4 uA at 3.6 V). During a 1 us ramp the channel charge of such long devices pulled
`hold` and the tail node below ground, so the hold did not act until the ramp had ended and 1 nF on
`vref` had charged to 1.7 V. A cmim from VDD to `hold` (14 × 14 um) and one from VDD to the tail
node (10 × 10 um) carry both nodes up with the supply, and the output stays held through the ramp.

| Branch | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| sense (bank unit) | 0.63 | 0.67 | 0.50 | 0.41 | 0.81 |
| feed and divider | 0.82 | 0.28 | 1.59 | 0.43 | 1.01 |
| comparator tail | 0.22 | 0.00 | 0.24 | 0.04 | 0.32 |
| pull-up of `hold` | 0.25 | 0.06 | 0.24 | 0.04 | 0.37 |

Supply current of the startup in uA, from the analysis at each corner's temperature and supply
(`make analysis`, which counts it in the supply-current sum: 35.90 uA at fs_cold, the worst). The
analysis also runs the startup alone with the core's nodes as sources, running and in the zero
state, and stops when the running sense voltage is less than 0.1 V above V_RS or the zero state
leaves the injection gate above 0.2 V at any corner.

## Benches

The benches in `benches/` are ngspice decks with `@name@` fields, which `render.py` fills for one
variant from the values file (`make benches` writes them to `build/benches/VARIANT/`). They
instantiate `bandgap_VARIANT` and take the corner's models, temperature and supply from
`signoff`. One rppd unit of the core's size, placed in the bench, gives the unit resistance at
the corner, from which `dc` prints I_PTAT, I_CTAT and the zero-load bias. The table gives the
full form; the short form that CI runs differs as listed under Forms of the benches.

| Bench | Sweep | Figures |
|---|---|---|
| `dc` | VDD from 1.5 V to 3.6 V in 10 mV steps, read at the corner's supply | `vref_v`, `iq_ua`, `iptat_ua`, `ictat_ua`, `bias_ua` |
| `line` | VDD from 1.5 V to 3.6 V in 10 mV steps, judged from 1.8 V | `line_mv_per_v` |
| `tempco` | −60 °C to 125 °C in 0.25 °C steps, VDD rising to the corner's supply by −40 °C, judged from −40 °C | `tc_ppm` (box method), `tilt_ppm`, `curvature_ppm` |
| `load` | VDD to 2.5 V, then the load from 0 to 1 mA in 10 uA steps, reltol 1e-7 | `load_mv_per_ma`, `vref_noload_v`, `vref_1ma_v` |
| `psrr` | ac from VDD at zero load, 10 Hz to 10 MHz | `psrr_db` (100 Hz), `psrr_1mhz_db` |
| `noise` | output noise at zero load, 100 Hz to 1 MHz | `nv_1khz`, `nv_100khz` (nV/√Hz) |
| `loop` | Tian's method at n99's gate in `bandgap_sf_loop`, at `iload` and `cload` | `pm_deg`, `ugf_khz`, `dc_gain_db`, `gain_100hz_db` |
| `coreloop` | Tian's method at the bank's gates in `bandgap_sf_coreloop` | the same |
| `loadstep` | dc continuation for the targets, then a transient: VDD ramps from 1.5 V in 50 us, idle to 100 us, load 0 to 1 mA at 100 us and to 10 uA at 210 us with 1 us edges, to 320 us, fixed 50 ns step, reltol 1e-4 | `settle_us`, `tail_mv` |
| `startup_fast`, `startup_fast_loaded` | dc continuation for the target, then a transient: VDD from 0 V in 1 us, to 120 us, fixed 40 ns step, gear, reltol 1e-3; loaded with the resistor that draws 1 mA at the unloaded target | `settle_us`, `residual_ua` |
| `startup_slow`, `startup_slow_loaded` | the same with VDD from 0 V in 10 ms, to 10.2 ms, fixed 5 us step | `settle_us`, `residual_ua` |
| `zout`, `tone` | second measurements for the tests: the real part of the output impedance at 10 Hz, and a 10 mV, 100 Hz tone on VDD | `zout_ohm`, `tone_psrr_db` |
| `rampop` | second reading of `dc` for `live.py`: VDD from 0 V in 1 us with the clamps off, 100 us of transient, then an operating point with the loop nodes held at the values reached | `vref_v`, `iq_ua` |
| `mirror` | `bg_pmirror` alone at its working point, one operating point (see Mirror ratios) | `ratio_q3` to `ratio_nref`, `ratio_err_pct` |

Before the startup existed, the core had a zero and a negative state beside the working one.
Newton from a `.nodeset` alone failed or landed in a wrong state in trials at tt and at high
supply, each temperature of a `dc temp` sweep restarts the solution, and at 3 V and above a
clamped start fell out of the working state within a few steps of 0.25 V. Each bench therefore
starts at 1.5 V with q3 and the gate of n99 clamped near their working values, and the clamps fade
from 1 S at 1.5 V to 1e-16 S at 1.77 V (`benches/release.part`, which `render.py` writes into every
bench). The bank's gates are clamped too, at VDD − 0.85 V, because with sixteen sink copies a start
at ss_cold otherwise settled with the bank off. Every measured point lies above
1.8 V, where the clamps carry at most 1e-16 S. From there ngspice follows the working state by
continuation, in 10 mV steps of the supply or 0.25 °C steps of temperature. The tolerances are
tightened to reltol = 1e-5, because the default of 1e-3 let two start paths of one sample end 62 uV
apart.

With the startup in the core, every bench was run once at the five corners without its
`.nodeset`, and once more without the `.nodeset` and with the clamps off (design runs with
`standalone.py` decks). `dc`, `line`, `psrr`, `noise`, `loop`, `coreloop` and `loadstep` reached
the working state both ways with the same figures, and `zout` and `tone` did at tt, so they carry no
`.nodeset` now. `tempco` and `load` stopped at ss_cold with a time step too small in Q3 (at −40 °C
and at 1.59 V of the continuation), so they keep theirs (`benches/nodeset.part`) as a starting
guess. Even with it, their first operating point at ss_cold needs more Newton steps than ngspice's
defaults (itl1 = 1000, itl2 = 500, itl6 = 200 in the same part). These limits stay out of the
other benches, where they made the runs three to five times slower (`psrr` at tt took 12 s with
the defaults and 54 s with itl1 = 1000 alone, `signoff sim ... --schematic` runs).
The clamps stay in every bench, because the runs without them covered the five corners only, not
the mismatch samples or the crossings. A bench prints no figure when I_PTAT falls below 0.5 uA or
Vref leaves 0.4 V to 0.8 V at any point. These bounds catch a core stuck in its zero or latched
state, but not a sweep that reads a wrong state inside them, nor a sweep that ngspice stops. Both
are handled as described under "Wrong states and stopped runs" below.

The small-signal benches need an operating point at one supply and load, and `op` from scratch
there failed in trials. In its first Newton step the npn's self-heating node runs away (ngspice
reports a NaN temperature), and without that the solution lands in another state. These benches
therefore sweep one source that raises the supply from the clamped start and then the load, and
read every loop node at the wanted point. The parameters of sixteen holds (1 mohm and 1e12 H to a
source at the value read) take those values, `reset` rebuilds the circuit, and `op` then starts
with every self-heating node at zero (`thermal.inc`, which `render.py` writes from the netlist).
A bench that names the drawn `bg_npn8` in its `cell` list takes it from its extracted layout, whose
devices signoff renumbers X0 to X237, so `thermal.inc` lists those names as well. `attempts.py`
includes a copy that keeps only the nodesets on nodes of the netlist that signoff gives the run,
walked from `bandgap_VARIANT` with the first definition of each cell, as ngspice takes it, and it
fails the run where a nodeset names no node of that netlist at all. The extracted `bg_res` holds no npn and
adds no names. Every bench names both drawn cells (see Extracted cells in the benches). Before the nodesets, the `coreloop` bench at ff_hot found no working state
in the full run, where 81 self-heating nodes started unset, while the same bench on the schematic
(`signoff sim`) passed (design review T10). A
hold is a short at dc and open above about 1 Hz. A bench prints nothing if the holds carry more
than 10 nA in all, or more than a thousandth of the load at `vref`, because the held point is
then not a solution of the free circuit. The transient benches instead ramp the same source from
the clamped start at 1.5 V, since a transient from the held point failed at its first step.

`benches/standalone.py` runs the same decks on the simulation netlist without `signoff`, once and
without the retries below. The one-point comparisons with the hand analysis use it.

## Wrong states and stopped runs

Two faults of the continuation belong to the simulator, not to the core. In one mismatch sample the
sweep hopped between two solutions on every step and read a state that the core leaves, and in
other runs ngspice stopped a sweep or a transient without a solution, so the bench printed nothing
and a row failed for the simulator's sake. The benches handle both.

Each bench checks that the points it reads lie on one smooth branch of its sweep
(`benches/branch.part`). The bend between neighbouring points, v[k] − 2 v[k−1] + v[k−2], must
stay below 50 uV in Vref and in n99's gate. Above 1.8 V a working sweep bends by about 0.5 uV at
most (the recorded sweep of sample 1 at the ff, bcs, wcs crossing), while the sample that hopped
bent Vref by 0.36 V. The gate is left out where the load changes from point to point, because it
then follows the square root of the load.

| Bench | Points checked | Off one branch |
|---|---|---|
| `dc`, the targets of the startup benches, the held benches (`psrr`, `noise`, `loop`, `coreloop`, `zout`) | the last five up to the point read | the settled state is read |
| `line`, `tempco` | the judged range, from 1.8 V or −40 °C | no figure |
| `load`, `loadstep` | from four points before the load to the end of the load ramp | no figure |

The settled state (`benches/settle.part`) comes from a 60 us transient at the point's supply and
load, started with every loop node at its value there through `.ic`, which ngspice lets go when
the transient starts. It is read once Vref has stayed within 50 uV for the last 20 us, and
otherwise the bench prints no figure. These benches print `settled` (1 where the state was
settled). The `.ic` values are 0 in every other transient, which starts from VDD = 0 V, so they
change nothing there.

In `signoff run` every bench is a command, `benches/attempts.py`, that runs the rendered deck with
the corner's header and the netlist that `signoff` gives it. Where ngspice stops the run without a
solution, or a sweep ends off one branch so that the bench prints no figure, the deck is run again
in the next way that can help.

| Way | Change to the deck | Tried |
|---|---|---|
| 0 | none | first |
| 1 | every transient at reltol 1e-4 with a fifth of its time step | after a stop in a transient |
| 2 | 1 pS from every node to ground (`.options rshunt=1e12`) | after any stop, and after a sweep off one branch |
| 3 | no tolerance tighter than reltol 1e-6 | after any stop, in a bench that asks for less (`load` runs at 1e-7) |
| 4 | ways 1 to 3 together | last, where the runs stopped in two kinds of analysis |

Every bench but `tempco` also starts each npn's self-heating node at zero (`thermal.inc`), which
stopped `tempco`'s first point at tt and −60 °C in Q3. Without it, the
sweep of sample 20260001 at fs_cold stopped at 1.64 V after a NaN temperature, and three
mismatch samples at 125 °C (sample 24 with ss MOS and bcs resistors, samples 24 and 39 with ff MOS
and wcs resistors) fell back to ngspice's transient operating point at 1.5 V and were still there
after 10 to 20 minutes, when the crossing run was stopped.

Each way starts again from the rendered deck, the run prints `way` with the number of the way that
gave its figures, and every way's deck and log stay in the run's folder. A run that every way
stops fails (the command exits with 1), and so does any other ngspice error, for which no way is
tried. Where every way tried leaves the sweep off one branch, the last of them is reported with the
bench's own lines, and the row gets no figure. A run that goes to its end is run once, so CI spends time on retries only where a run
stops. As commands, the benches lose what `signoff` does for a deck alone. It no longer renames the
probed nodes of a cell taken from its extracted layout (`xdut.xota1.mirror` becomes
`xdut.xota1_mirror` once the top is drawn). It no longer checks the temperature that a deck ran
at, and no longer notes an operating point found by ngspice's transient fallback. Only `bg_npn8`
and `bg_res` are drawn so far, and no bench probes a node inside them, but the step that draws the top must
rename the held and `.ic` nodes itself. A `.ic` on a missing node stops the run, so that step
cannot pass unnoticed. The shunt moves Vref by +0.10 mV at tt and +0.07 mV at the ff, bcs, wcs crossing, and the
supply current by 1 nA (`dc` decks with and without it, design runs), which is a fiftieth of the
spread's sigma.

The cases that showed both faults, run once outside CI with `python3 benches/live.py` (benches as
at 908dcb9 beside the repaired ones, `signoff sim` on the schematic):

| Case | Bench and run | Benches at 908dcb9 | Repaired benches |
|---|---|---|---|
| a wrong state in sample 10 of CI's draw, ff MOS, bcs resistors, wcs HBT, −40 °C, 3.6 V | `dc`, sample 10 | 0.69239 V, 40.03 uA | 0.59436 V, 36.14 uA (way 2), against 0.59429 V and 36.14 uA from the operating point after a supply ramp |
| no operating point, tt at −40 °C and 3.6 V | `startup_fast` | stopped in the sweep | 19.4 us (way 2) |
| | `startup_fast` with 1 nF | stopped in the sweep | 21.6 us (way 2) |
| | `startup_slow` | stopped in the sweep | 0 us (way 2) |
| no operating point, ff at −40 °C and 3.6 V | `psrr` | stopped in the sweep | 60.0 dB (way 2) |
| | `loadstep` at 2.5 V | stopped in the sweep | 10.8 us (way 2) |
| | `loadstep` at 2.5 V with 1 nF | stopped in the sweep | 13.4 us (way 2) |
| no operating point at fs_cold (`--seed 2026`) | `dc`, sample 20260001 | stopped in the sweep | 0.58637 V, 35.84 uA (way 0) |
| | `dc`, sample 20260025 | stopped in the sweep | 0.59409 V, 36.14 uA (way 2) |
| slow ramps that stall (`--seed 7070`) | `startup_slow`, ss_cold samples 70700010, 70700013 and 70700020 | stopped in the transient | 0 us each (way 0) |
| | `startup_slow`, fs_cold sample 70700001 | stopped in the transient | 0 us (way 1) |
| | `startup_slow`, ff_hot sample 70700013 | stopped in the transient | 0 us (way 1) |
| | `startup_slow` at 125 °C and 3.6 V, ff MOS, bcs resistors, wcs HBT | stopped in the transient | 0 us (way 1) |

Every case gives its figure. With the `dc` bench starting its self-heating nodes at zero, the sweep
of sample 10 stops at 1.52 V instead of hopping, and the shunt gives the figure, 0.07 mV above the
operating point after a ramp. Before that change the same bench read it from the settled state,
0.59429 V and 36.14 uA (way 0, an earlier run of `live.py`). The crossing runs below read 18 runs
from a settled state. The three stalled ramps at ss_cold run to their end as written, because the
repaired deck differs from the old one, and fs_cold, ff_hot and the 125 °C run needed the finer
transient.

`tests/test_branch.py` runs `branch.part` in ngspice on the recorded vectors alone: the sweep of
sample 10, a working sweep, and bends of 0.95 and 1.05 times the bound on each node, with a
missing and a garbled recording. `tests/test_attempts.py` plays the recorded logs of the stopped
runs to `attempts.py` in place of ngspice and holds the way it chooses next. The recordings are in
`tests/cases/`, because any change to the netlist draws every mismatch sample anew, so sample 10
will soon be an ordinary sample (design review N1). The live cases run outside CI with
`python3 benches/live.py`, which renders the benches as they were at 908dcb9, checks first that
each of them still misbehaves at its case, and fails loudly where one no longer does.

## Forms of the benches

Every bench is rendered in two forms from one source (`benches/render.py`, table `FORMS`). The full
form is the characterisation bench, which `make characterise` runs at every corner outside CI
(`signoff run signoff/bandgap.toml -D form=full --only spec --out build/characterise`), and whose
table is committed as `characterisation.md` with its figures in `characterisation.csv`. The short
form runs in CI (`form = "short"` in the `[vars]` of `signoff/bandgap.toml`). It keeps every row,
every corner, every `at` combination and the 40 samples of the spread row.

| Bench | Full form | Short form |
|---|---|---|
| every bench that includes `thermal.inc`, but `load` | a `.nodeset` of 0 V on the self-heating node of every npn13G2 | 1 Gohm from each of those nodes to ground, no nodesets |
| `load` | the same nodesets | the same nodesets (`thermal_nodesets.inc`) |
| `startup_fast`, `startup_fast_loaded` | transient at a largest step of 40 ns | 200 ns |
| `loadstep` | 50 ns | 200 ns |
| `startup_slow`, `startup_slow_loaded` | 5 us | the same |
| `tempco` | 0.25 °C steps from −60 °C, read from −40 °C | the same |

Most of the time of a bench went into its operating points, not into its sweep. ngspice applies
each `.nodeset` in every Newton step of an operating point by clearing that node's row against every
node of the circuit, and with the extracted cells the 256 self-heating nodesets cost about 20 s in
each operating point. A `dc` run at tt took 24.8 s with them, 5.3 s without them and 5.4 s with
1 Gohm from each node to ground in their place, with the same Vref to 6 nV, and a run that stopped
at 1.52 V took 22 s and 2.5 s (runs of the rendered deck on one core). The sweep's own 845 Newton
steps took under a second in each. The nodesets were added so that no npn self-heating node runs
away in the first Newton step. With the nodes left unset, `psrr` at ff_hot stopped in way 0 after
136 s (a NaN in the npn's temperature limiting), and with the resistors it ended in way 0 in 12 s
with the full form's 54.8656 dB. The resistor is a hundred thousandth of the npn's own thermal
conductance (Rth of 11.4 kK/W at Nx = 1). `loadstep` at ff_hot still stops in way 0, in the
operating point of its transient, and ends in way 2. `load` at ss_cold with the resistors had found
no solution in way 0 after more than 20 minutes in two CI runs (the `dc` stall of
`miss:bench_stall` in another bench), where the full form stops in way 0 after about 190 s and ends in
way 2, so the short form of `load` keeps the nodesets. As with the nodesets, `attempts.py` includes a
copy of each thermal include with only the lines on nodes of the netlist it runs. Both forms keep the
clamps of `release.part`.

The transients fix their largest step so that their point count is bounded, and the short form
takes four or five times fewer points in the fast ramp and the load step. Settling times are read
to the step, so 200 ns still resolves the 1 us bound of the forms' comparison. A slow ramp at 25 us
stopped in four of ten runs of a first short form and needed way 1, so the slow ramps keep 5 us.

`tempco` keeps the full form's sweep in both forms. Each point of a temperature sweep cost about
ten times a point of a supply sweep (12 Newton steps of 13 ms against about 7 of 3.5 ms, because
every device is evaluated again at each temperature), and a coarser step took more Newton steps at
each point or stopped the run. These sweeps were tried on the rendered deck with the four drawn
cells extracted, on a machine shared with other runs, so their seconds compare only roughly with
the full form's 167 to 243 s at the five corners of the characterisation run.

| Sweep tried | Outcome |
|---|---|
| 1, 2.5 and 5 °C steps with the full form's ramp (supply steps of 105 to 525 mV) | every way stopped at tt |
| 1 °C from −120 °C, so that the ramp keeps its 26 mV steps | tt in 88 s and the same figures to 0.01 ppm/°C, ff_hot and sf_hot in way 0; fs_cold met a NaN in the npn's temperature limiting at −117 °C and ended in way 2 after 238 s |
| the same with itl1 alone | tt, ss_cold and fs_cold ended in way 2 (tt 321 s, 0.8 ppm/°C below way 0) |
| 2.5 °C from −140 °C (52 mV supply steps), itl1 alone | ss_cold in way 2 after 215 s, 1.3 ppm/°C from the full form |
| 0.5 °C from −80 °C | ss_cold in way 0 in 89 s, tt in way 2 after 546 s |
| 1 °C down from 205 °C, the supply ramped above 125 °C | ss_cold (89 s) and sf_hot (155 s) in way 0 with the full form's figures, tt, ff_hot and fs_cold still in way 0 after 390 s |
| 12 temperatures 15 °C apart, each started from 1.5 V as `dc` starts, itl1 to itl6 at their defaults | tt in 81 s at 0.3 ppm/°C from the full form; ss_cold had printed nothing after 149 s, when the trial was ended |
| the supply swept at −40 °C, then a temperature sweep started from that state through held nodes | the first point of the temperature sweep found no operating point |

The forms are compared outside CI by `python3 benches/forms.py`, which runs both forms at tt and
at each row's worst corner of the characterisation file through `signoff sim` and holds every
figure to a bound for its kind (`forms.py --bounds`). It compares two runs only where both ended in
the same way of `attempts.py`, because way 2 alone moves Vref by 0.10 mV at tt.

The comparison of both forms is in `forms.md`. All 205 figures of the short form lie inside their
bounds at tt and at each row's worst corner. The spread differs by 3e-9 in sigma/mean over the 39
samples that ended in the same way (sample 36 ended in way 0 in the full form and in way 2 in the
short one), tempco not at all, because both forms run one sweep, and the settling times by at most
0.15 us, inside the short form's step of 0.2 us. The slow ramp at ff_hot, unloaded and at 125 °C and 3.6 V, ended in way 4 in the full
form and in way 0 in the short one, so those two points are not compared.

The figures of every row at every corner of the clean-clone `.ci/run` at ef3709f (short form, cores
2 to 7) were also set against `characterisation.csv`, outside `forms.py`. All 124 agree within the
bounds of `forms.py` but one: settling times within 0.19 us, the phase margins within 0.0002°, noise
within 0.0005 nV/√Hz, and the other rows to their printed digits. The load-step tail at fs_cold reads
1.02e-3 mV in the short form against 9.1e-6 mV in the full form, 8 nV past the 1 uV bound, a
thousandth of the row's 1 mV (`miss:short_form_tail`).

## Mirror ratios

The `mirror` bench (`benches/mirror.sp`) simulates `bg_pmirror` alone at its working point in
`bandgap_sf`. VDD is at the corner's supply, a current source draws the gate unit's working
current (0.6253 uA) from `PG`, and a voltage source holds each output drain at its working voltage.
Both come from the `dc` bench at tt, 27 °C and 3.3 V, run once outside CI with a zero-volt source
in series with each drain of the bank, and the same values are used at every corner. The gate
unit's current is taken as the supply current less the outputs, so a unit on a wrong net changes
it too. `benches/mirror.py`, the bench's `post` script, divides each output's current by the gate
unit's and prints the largest distance of those ratios from the unit counts of
`analysis/values.toml`, in percent of the count (`ratio_err_pct`, row `mirror_ratio`).

| Output | Device | Units | Drain held at (V) | Ratio at tt, schematic | Ratio at tt, extracted | Ratio at tt, extracted with wire resistance |
|---|---|---|---|---|---|---|
| `Q3` | P01 | 4 | 0.6346 | 4.0097 | 4.0097 | 4.0098 |
| `A` | P02 | 2 | 0.3173 | 2.0056 | 2.0056 | 2.0057 |
| `VB` | P107 | 8 | 0.5061 | 8.0205 | 8.0205 | 8.0207 |
| `E1` | P100 | 1 | 1.0797 | 1.0020 | 1.0020 | 1.0020 |
| `E2` | P101 | 1 | 1.0797 | 1.0020 | 1.0020 | 1.0020 |
| `TAIL` | TAIL | 2 | 1.1503 | 2.0039 | 2.0039 | 2.0039 |
| `NREF` | NREF | 1 | 0.6261 | 1.0024 | 1.0024 | 1.0024 |

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| `ratio_err_pct`, bench on the schematic (%) | 0.281 | 0.096 | 0.406 | 0.150 | 0.339 |
| `ratio_err_pct`, bench on the extracted cell (%) | 0.281 | 0.096 | 0.402 | 0.150 | 0.339 |
| the same error inside `bandgap_sf` (%) | 0.281 | 0.172 | 0.460 | 0.178 | 0.310 |

The bench's figures are from `signoff sim signoff/bandgap.toml mirror --schematic --corner CORNER`,
one run for each corner, and on the extracted cell from the `mirror_ratio` row of the clean-clone
`.ci/run` of 9e675e5. At ff_hot (125 °C) the extracted cell reads 0.004 % lower (about 0.1 nA in
`A`). Its devices carry the drawn drain and source areas and perimeters with `pre_layout=0`, where
the schematic's take the model's pre-layout values, and at 125 °C the junction leakage that those
set is no longer below the printed digits. The second line is the same error read from the probed `dc` run above,
repeated at each corner, where the bank sits at that corner's own working point. The gate unit runs
at a source-drain voltage of only its VSG (0.89 V at tt), while the outputs see 2.1 to 3.0 V at tt.
Every output therefore reads high there, and more so the lower its drain sits (`A` the most, `TAIL`
the least). In the bench at 1.8 V the highest drains (`E1`, `E2` and `TAIL`) see less than the
gate unit's 0.77 to 0.99 V and read low.

The row allows 5 %. Moving one unit between two devices moves a ratio by at least 12.5 % (P107, 8
to 7 or 9), and by 25 % or more for any smaller device, while the worst corner reads 0.41 %
(ff_hot), so the bound lies well clear of both. The planted fault `mirror_ratio.patch` moves one
unit from P107 to P01 and reads 25.3 % at tt on the schematic (`Q3` at 5.0121, `VB` at 7.0179),
from the same `signoff sim` command in a patched copy of the checkout, and 25.05 to 25.41 % over
the five corners with the extracted cell in the faults check (Planted faults).

The extracted column is `signoff sim signoff/bandgap.toml mirror --corner tt`, which simulates
signoff's extraction of the drawn bank (351 fF of wiring capacitance and no wire resistance, as in
every bench), and gives 0.281 % as on the schematic, so at dc the extracted bank has every unit on
its net and nothing else. The last column is one run of the same bench with `parasitics = "rc"`
on `bg_pmirror` in a copy of the configuration (not committed), whose netlist adds 392 resistors,
most of them in the NWell. It reads 0.284 %, so the metal of the bank's source and drain wiring
moves the ratios by 2e-4 at most.

## Extracted cells in the benches

Every bench of `signoff/bandgap.toml` names `bg_npn8`, `bg_res`, `bg_q3` and `bg_pmirror` in its
`cell` list, so `signoff run` simulates the four drawn cells from their layouts inside the schematic
of the top. `bg_npn8`, `bg_q3` and `bg_pmirror` are simulated from signoff's Magic extraction, with
1798, 17 and 351 fF of wiring capacitance and no wire resistance. `bg_res` is simulated from the project's
own extraction (`make pex`, `extracted` in its `[[cell]]`), because Magic's netlist of it carries
6276 coupling capacitors between its nets (median 16 aF) and 1310 to VSS, and on those ngspice's
default solver ran the `tempco` bench at tt for more than 14 minutes of one core against 2.4 for
the schematic, and the `noise` bench for more than 30 minutes (signoff's time-out). The capacitors
carry no current at dc, but every one adds an entry to the sparse matrix and its fill-in. KLU
(`options = "klu"` in `[spice]`) ran the dc sweeps at about the schematic's speed, but the `loop`
bench then lost its working state in 3 of its 30 runs and the `noise` bench stopped in every way.

`sg13prims/parasitics.py` writes the project's extraction from signoff's Magic netlist. Every
coupling capacitor under 1 fF is put from each of its two nets to VSS at its full value (an
extractor's decoupled mode), and the 13 larger ones stay as they are. The largest resistor is
253 kohm and 1 fF is 159 Mohm at 1 MHz, the highest frequency that a row reads, so a grounded
coupling moves at most 1.6e-3 of a node's signal, while each net keeps at least its load. The
devices, the 747 floating resistor-body nodes that Magic ties to node 0 through 1e15 ohm, and
their order are kept. The result holds 1216 fF (Magic's netlist 816 fF) and ran the `tempco`
bench at tt in 2.8 minutes against 3.0 for the schematic, side by side on two cores.
signoff's `pex` check judges it against the schematic and against Magic's capacitance, and `lvs`
still judges the layout through Magic's own netlist.

A first form also eliminated each floating node exactly by the star-mesh transform before
grounding. It ran the `tempco` bench as fast, but in the clean-clone runs of `.ci/run` with it,
on 2 and on 6 cores, the `coreloop` bench at ff_hot had not found its operating point after 27
minutes, and on 2 cores signoff's 30-minute time-out left that run without a figure. The form
above gives 67.4° there in under two minutes (`signoff sim signoff/bandgap.toml coreloop --corner
ff_hot`). At dc the two
forms differ only in the sparse matrix's structure, so the held benches' operating point depends
on the order in which ngspice factors it, as in `miss:bench_stall`.

The one-point comparison at tt runs the same benches with Magic's full netlist of `bg_res`, with
KLU so that they finish (`signoff sim` with `bg_res` not given its `extracted` and `options =
"klu"`, not committed in that form), beside the schematic:

| Figure at tt | Schematic | Project's extraction | Magic's full netlist, KLU |
|---|---|---|---|
| PSRR at 100 Hz (dB) | 58.291 | 58.291 | 58.291 |
| PSRR at 1 MHz (dB) | −1.058 | −0.602 | −0.610 |
| core loop phase margin (°) | 59.73 | 59.33 | 59.28 |
| core loop unity-gain frequency (kHz) | 65.78 | 65.76 | 65.77 |
| output loop margin, 1 nF, no load (°) | 63.14 | 62.51 | 62.50 |
| output loop unity-gain frequency, 1 nF, no load (kHz) | 53.85 | 53.78 | 53.78 |
| load-step settling, no capacitor (us) | 13.33 | 13.26 | 13.24 |
| load-step settling, 1 nF (us) | 20.73 | 21.08 | 21.08 |
| noise at 100 kHz (nV/√Hz) | 218.07 | 220.96 | no figure |

The dc rows do not depend on the capacitors, and the `tempco` bench gives 25.458 ppm/°C at tt in
all three. Magic's full netlist gives no noise figure, because that bench had not finished after
30 minutes with the default solver and stops with KLU, and with KLU the `loop` run at tt with
1 nF and 1 mA lost its working state again (the other five agree with the project's extraction
within 0.03°). The extracted cells cost the PSRR at 1 MHz
and the noise at 100 kHz a little, both of them stretch rows; the noise at 100 kHz now misses the
paper's 220 nV/√Hz by 1 nV/√Hz.

## Planted faults

Each `[[fault]]` of `signoff/bandgap.toml` is a patch in `tests/faults/` that `signoff run` applies
to a copy of the project before it builds the copy and runs the row named, or for the two layout
faults the command `make check`, which must fail and print the words given. The ratio figures below
come from `signoff run signoff/bandgap.toml --only faults` once the benches took both drawn cells
from their extractions, the layout faults' messages from the faults check of a copy of the
configuration that holds only those two, and the mirror fault's figures from the faults check of a
copy that holds only the `mirror` bench, its row and its fault, with the extracted `bg_pmirror`. A `bg_npn8` with one edge dummy
removed and one with a gap in its ring had passed DRC and LVS (the project README, Cells), which
is why these two faults are judged by the layout check.

| Fault | Patch | Row that must fail | Figure in the copy |
|---|---|---|---|
| startup injection removed | both injection devices of `bg_start` removed | `startup_fast` | fails |
| npn ratio 1:4 | the four Q1 units beside each Q2 unit of `bg_npn8` made dummies (Q1 : Q2 = 80 : 20), pattern, schematic and layout alike | `tempco` | 539.8 to 629.7 ppm/°C over the five corners (worst sf_hot) |
| rppd ratio | R1's unit above the middle row of `bg_res` made an R2 unit (R1 16, R2 19 units), both views | `tempco` | 81.5 to 136.3 ppm/°C (worst fs_cold) |
| guard ring left out | the Activ of the ptap ring of `bg_res` taken out after the array is drawn | the layout check (`make check`) | no ptap ring around the group |
| end dummy left out | the dummy at the left end of the middle row of `bg_res` deleted after the array is drawn | the layout check (`make check`) | no unit at row 4, column 0 of the 9 × 83 grid |
| mirror ratio | one P107 unit of `bg_pmirror` made a P01 unit (P01 5, P107 7 units), both views | `mirror_ratio` | 25.05 to 25.41 % over the five corners (worst ff_hot) |

The schematics of both ratio faults are typed out again by the copy's `make schematics`, so the
patches change only the patterns. Tests in `tests/test_faults.py` apply each patch to a clean copy
of the files it touches and check that it changes only the units it names, and that each layout
patch adds only its own lines to `layout/bg_res.py` and draws a cell that the layout check fails
with the words of its fault.

## Results

From `signoff run signoff/bandgap.toml --only spec` (run at bf24f7a with the `mirror` bench not yet
configured) with `bg_npn8`, `bg_res`, `bg_q3` and `bg_pmirror` taken from their extractions
inside the schematic of `bandgap_sf` (no layout of the top yet), at the corner's temperature and
supply, and at 2.5 V for the load, load-step and loop rows. The spread is sigma over mean of 40
mismatch samples at tt. The dc figures are those of the schematic cells to four digits.

| Corner | Vref (V) | iq (uA) | I_PTAT (uA) | I_CTAT (uA) | Zero-load bias (uA) | Tempco (ppm/°C) | Tilt | Curvature | Line (mV/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6018 | 28.47 | 2.073 | 5.014 | 1.447 | 25.5 | +9.8 | 31.0 | 0.079 |
| ss_cold | 0.6029 | 28.69 | 1.465 | 5.383 | 0.793 | 34.9 | +34.9 | 32.1 | 0.065 |
| ff_hot | 0.5981 | 25.25 | 3.082 | 3.995 | 2.596 | 34.3 | −7.7 | 29.7 | 0.097 |
| sf_hot | 0.5952 | 19.48 | 2.570 | 3.273 | 2.174 | 44.1 | −15.9 | 33.9 | 0.101 |
| fs_cold | 0.6050 | 35.98 | 1.756 | 6.487 | 0.946 | 43.0 | +43.0 | 28.1 | 0.063 |

| Corner | Load (mV/mA) | PSRR 100 Hz (dB) | PSRR 1 MHz (dB) | Load step settling, 0 / 1 nF (us) | Tail, 0 / 1 nF (mV) | Core loop margin (°) |
|---|---|---|---|---|---|---|
| tt | 0.0025 | 58.3 | −0.6 | 13.2 / 21.1 | 1.2e−5 / 1.0e−6 | 58.5 |
| ss_cold | 0.0029 | 59.0 | −1.1 | 13.4 / 14.6 | 1.1e−5 / 3.2e−6 | 54.5 |
| ff_hot | 0.0023 | 54.9 | 0.9 | 15.2 / 30.6 | 6.9e−6 / 4.6e−6 | 66.7 |
| sf_hot | 0.0021 | 52.9 | 0.8 | 21.7 / 36.4 | 1.3e−5 / 1.9e−5 | 69.1 |
| fs_cold | 0.0032 | 60.2 | −0.2 | 9.9 / 13.6 | 9.1e−6 / 4.8e−6 | 52.3 |

Phase margin of the output loop (°), with its unity-gain frequency (kHz), at 2.5 V:

| Corner | no load, 0 | no load, 1 nF | 10 uA, 0 | 10 uA, 1 nF | 1 mA, 0 | 1 mA, 1 nF |
|---|---|---|---|---|---|---|
| tt | 116.6 (91) | 62.6 (54) | 117.0 (93) | 73.5 (64) | 117.5 (96) | 111.2 (95) |
| ss_cold | 127.7 (256) | 73.4 (68) | 127.1 (267) | 83.6 (86) | 126.5 (279) | 114.4 (245) |
| ff_hot | 95.1 (51) | 51.2 (37) | 95.2 (52) | 61.6 (43) | 95.5 (53) | 91.4 (53) |
| sf_hot | 98.3 (38) | 56.3 (28) | 98.5 (38) | 68.8 (33) | 98.8 (39) | 95.7 (39) |
| fs_cold | 125.6 (247) | 67.6 (83) | 125.4 (255) | 76.2 (100) | 125.1 (267) | 112.5 (242) |

Above the network's zero the output loop's gain flattens near 0 dB, so with no capacitor at the
cold corners it crosses late (242 to 279 kHz) with the phase still between −52° and −55°.

The startup benches, at the corner's temperature and supply, settling time after the ramp, and the
residual injected current read at the end of the slow ramp (`startup_residual`, and `startup_residual_hot` at
3.6 V and 125 °C at each process corner):

| Corner | 1 us ramp (us) | 1 us, 1 mA (us) | 1 us, 1 nF (us) | 10 ms ramp (us) | 10 ms, 1 mA (us) | Residual (uA) | Residual at 3.6 V, 125 °C (uA) |
|---|---|---|---|---|---|---|---|
| tt | 25.0 | 29.1 | 20.6 | 0.0 | 0.0 | 4.2e−8 | 2.8e−5 |
| ss_cold | 39.0 | 37.3 | 35.8 | 0.0 | 0.0 | 4.1e−9 | 1.2e−5 |
| ff_hot | 28.5 | 32.7 | 26.5 | 0.0 | 0.0 | 7.8e−5 | 7.8e−5 |
| sf_hot | 54.9 | 76.8 | 57.3 | 0.0 | 0.0 | 2.7e−5 | 2.9e−5 |
| fs_cold | 18.6 | 20.6 | 17.9 | 0.0 | 0.0 | 7.6e−9 | 3.2e−5 |

Seven runs needed another way of `attempts.py`. Four startup runs at ff_hot (`startup_fast` with
and without 1 nF, `startup_fast_loaded` and `startup_slow_loaded`) gave their figures with 1 pS
from every node to ground (way 2), as they did with the schematic cells, where they stopped in the
sweep at 1.5 V with a time step too small in the startup's diode npn (`xqqd`). Both `startup_slow`
runs at ff_hot, for its own row and for the residual at 125 °C and 3.6 V, stopped in way 2 as well
and gave their figures with ways 1 to 3 together (way 4), and the `load` bench at ss_cold gave its
figure in way 2. With only `bg_npn8` and `bg_res` extracted, `startup_slow` at ff_hot had ended in
way 2 and the `load` bench at ss_cold in way 0, so the order in which ngspice factors the larger
matrix again decides which way ends.

The worst corner of each row and its margin to the specification: tempco at sf_hot, 44.1 ppm/°C
(margin 15.9), line at sf_hot, 0.101 mV/V (margin 4.90), iq at fs_cold with the startup, 35.98 uA
(margin 4.02), load at fs_cold, 0.0032 mV/mA (margin 15.0), PSRR at sf_hot, 52.94 dB (margin 2.94),
load-step settling at sf_hot, 21.7 us (margin 28.3) and 36.4 us with 1 nF (margin 13.6), tail at
sf_hot, 1.3e−5 mV (margin 1.0) and 1.9e−5 mV with 1 nF, phase margin of the output loop
at ff_hot with 1 nF and no load, 51.2° (margin 6.2 to the project's 45°), and of the core loop at
fs_cold, 52.3° (margin 7.3). The startup rows are all worst at sf_hot, 1.8 V and 125 °C: the fast
ramp settles in 54.9 us (margin 45.1), loaded in 76.8 us (margin 23.2) and with 1 nF in 57.3 us
(margin 42.7), and both slow ramps settle before they end (0 us, margin 100). The residual injection
is largest at ff_hot, 7.8e−5 uA, against 0.02 uA (250 times below, at 3.6 V and 125 °C as well, where
the other process corners give 1.2e−5 to 3.2e−5 uA). The spread is 0.769 % one sigma over 40 samples
against 1 % (3 sigma 2.31 % against 3 %), and the analysis budget is 0.697 %. The extracted cells
renumber the instances, and the dummies of `bg_q3` and `bg_pmirror` in the schematic add instances,
so these samples are another draw (see Spread).

The core loop lost about 0.9° at every corner against the run with only `bg_npn8` and `bg_res`
extracted (53.2° at fs_cold then), because it is opened at the bank's gates and `PG` now carries
the bank's wiring. The output loop's margins moved by 0.4° at most and the load steps by 0.05 us.
The fast ramps moved by up to 1.6 us (ff_hot with 1 nF, 24.9 to 26.5 us), and by no more than
0.2 us at their worst corner.

With the schematic cells the same rows gave: load-step settling 21.9 and 36.1 us, output loop
margin 51.7° and core loop margin 53.9°, fast ramps 55.2, 77.0 and 56.9 us, all at the same
corners. The extracted cells move no row by more than 1.6° (the core loop) or 0.4 us.

The stretch rows at tt give 439.9 nV/√Hz at 1 kHz (the paper's 300 is missed), 220.51 nV/√Hz at
100 kHz (the paper's flat band of 220 is missed by 0.5 nV/√Hz, where the schematic cells gave 218.1
and the extraction of `bg_npn8` and `bg_res` alone 220.96) and −0.57 dB of PSRR at 1 MHz (the paper's 18 dB is missed, because with no capacitor on `vref`
n99's gate follows VDD there). The load regulation is a few microvolts over the whole range, and
the `load` bench runs at reltol 1e-7 to resolve it.

The zero-load bias is the current of R2, I_PTAT − I_CTAT/m. With the sixteen sink copies the
analysis puts 11.3 to 13.8 uA in n99 at zero load and −40 °C. The supply current includes the startup, 35.98 uA at fs_cold
against 35.90 uA in the analysis's sum.

Against the hand analysis, the tempco of each corner is within 1.1 ppm/°C, and tilt and curvature
within 1.1 ppm/°C. `tests/test_operating_point.py` compares Vref, I_PTAT, I_CTAT and the zero-load
bias at tt, 27 °C with the analysis (tolerances 1 %, 2 %, 2 % and 5 %).
`tests/test_dynamic_comparisons.py` compares the output loop's unity-gain frequency at tt with no
load and no capacitor (91.8 kHz) with the hand estimate (84.6 kHz, within 0.7 to 1.4 times), and
the PSRR at 100 Hz at tt with a transient of a 10 mV, 100 Hz tone on VDD (within 2 dB of the
bench's 58.29 dB). The third comparison integrates the output resistance of the `zout` bench at 0, 10,
50, 250 and 1000 uA over the load at tt and 2.5 V and holds the `load` bench's 2.51 uV to the
integral within 25 %. It found that the small-signal benches held a loaded point at the wrong load
(design review T6).
`tests/test_dynamic_benches.py` runs each new bench on stand-in cores with known answers.
`tests/test_startup_comparisons.py` runs `startup_fast` at tt and 3.3 V and holds its residual
(42.5 fA) to the analysis's run of the startup alone (43.15 fA) within 0.7 to 1.4 times, and its
settling (25.10 us) to a lower-bound estimate from opamp2's capacitor, opamp1's Miller capacitor and
the slower loop's unity-gain frequency (17.43 us, `analysis/README.md`) within 1 to 2 times. These
comparisons run the benches on the schematic netlist through `benches/standalone.py`, so their
figures are those of the schematic cells (the run above gives 91.1 kHz, 58.29 dB and 24.97 us).

## Spread

The `spread` row takes sigma over mean of Vref over 40 mismatch samples of the `dc` bench at tt.
The analysis budgets 0.697 % for it with 160 and 20 npn units, of which the npn pair holds 46 %,
the six core resistors 15 %, opamp1's pair 13 % and the bank 11 % (analysis, Spread budget). That
meets the project's target of 0.70 %. A draw of 40 samples then reaches the row's 1 % about once
in 9,000 (chi-square with 39 degrees of freedom), where with 72 and 9 units (0.875 %) it did about
once in ten.

Six draws of 40 samples are recorded in `spread/draws.txt` by `python3 benches/draws.py run -j 4`,
which runs `signoff sim signoff/bandgap.toml dc --schematic --corner tt --samples 40 --seed S` for
each seed. Seed 0 is CI's draw (ngspice seeds 1 to 40), and seed S draws ngspice seeds
S · 10000 + 1 to S · 10000 + 40.

| Draw (seed) | 72 and 9 units (%) | 160 and 20 units (%) | 160 and 20, `bg_res` with dummies (%) | and `bg_q3`, `bg_pmirror` with dummies (%) | the four drawn cells extracted (%) |
|---|---|---|---|---|---|
| 0 (CI) | 0.883 | 0.710 | 0.757 | 0.700 | 0.769 |
| 2026 | 1.007 | 0.693 | 0.664 | 0.631 | 0.545 |
| 2027 | 0.756 | 0.675 | 0.633 | 0.593 | 0.679 |
| 2028 | 0.757 | 0.656 | 0.739 | 0.819 | 0.730 |
| 2029 | 0.924 | 0.766 | 0.579 | 0.734 | 0.416 |
| 2030 | 0.811 | 0.804 | 0.686 | 0.606 | 0.582 |
| pooled, 240 samples | 0.877 | 0.733 | 0.693 | 0.688 | 0.630 |
| analysis budget | 0.875 with 256 draws (0.849 with the 64 of the time) | 0.697 | 0.697 | 0.697 | 0.697 |

The kit draws mismatch for each instance in netlist order, so the 184 dummies that `bg_res` gained
with its layout drew every sample anew, and so did the dummies of `bg_q3` (12) and `bg_pmirror` (4)
in the fifth column. The recorded draws (`spread/draws.txt`) run on the schematic netlist. Every
draw lies below the row's 1 %, the highest at 0.819 %, and the pooled 0.688 % lies 1.3 % below the
budget. The last column (`spread/draws_extracted.txt`, written by `python3 benches/draws.py run
--extracted -j 2`) runs the same seeds with `bg_npn8`, `bg_res`, `bg_q3` and `bg_pmirror` taken from
their extractions, as `signoff run` takes them. Their instances come in another order, so each seed
draws other values, and seed 0 gives the 0.769 % of CI's `spread` row (Results). The pooled 0.630 %
lies 9.6 % below the budget, inside the band of ±10.2 % that `make spread` applies to the schematic
draws, and 8.4 % below the schematic's 0.688 %, where two sigmas of 240 samples each scatter by
6.5 % one sigma. `make spread` judges only the schematic recordings, and the extracted one is
printed here. The recordings were made with `python3 benches/draws.py run -j 2` and `groups -j 2`
on the netlist of this design.

`make spread`, which CI runs, holds the pooled figure to the budget within a band of twice the
root-sum-square of the relative error of a sigma from 240 samples, 1 / sqrt(2 · 239), and of the
budget's, each term's share of the variance over sqrt(2 · 255). That is ±10.2 %, which catches a
factor of 2 in the total and a doubled or missing npn term (the total then moves by +54 % or
−26 %), but not a smaller term alone. Leaving out opamp1's pair moves the total by 7 %. Each group
is therefore run with its own devices alone carrying mismatch (`python3 benches/draws.py groups
-j 4`, 40 samples of ngspice seeds 20310001 to 20310040). The deck is the netlist that `signoff
sim` renders, with `mm_ok=0` added to every kit instance outside the group, so the product
netlist is not changed. A last run with `mm_ok=0` on every instance gives one Vref in all 40
samples, which shows that the edit acts. Each group is held to its own line of the budget within
twice the root-sum-square of 1 / sqrt(2 · 39) and 1 / sqrt(2 · 255), ±23.5 to 24.3 %.

| Group | Devices with mismatch | 72 and 9 units, measured against line (%) | 160 and 20 units, measured (%) | Line (%) | Result |
|---|---|---|---|---|---|
| npn | every unit of `bg_npn8` | 0.575 against 0.706 | 0.442 | 0.472 | pass |
| opamp1 pair | `MIN_1`, `MIN_2` of `bg_ota1` | 0.252 against 0.245 | 0.251 | 0.252 | pass |
| opamp2 | input and load pairs of `bg_ota2` | 0.239 against 0.224 | 0.241 | 0.223 | pass |
| bank | every device of `bg_pmirror` | 0.228 against 0.227 | 0.221 | 0.230 | pass |
| Q3 | `bg_q3` | 0.140 against 0.126 | 0.130 | 0.127 | pass |
| resistors | `bg_res` | 0.272 against 0.196, outside its band | 0.262 | 0.269 | pass |

The column of 160 and 20 units is the recording in `spread/groups.txt`, drawn on the netlist with
the dummies of `bg_q3` and `bg_pmirror`, which moved the bank's and Q3's figures (0.228 and 0.141 %
before).

The figures of 72 and 9 units come from a run of `draws.py` on a copy of the checkout at 80ced33,
held to the budget of that time, whose resistor terms came from 64 draws (design review P2). Both
recordings carry the sha256 of the netlist they were drawn from, without its comment lines, and
`make spread` fails on a recording of another netlist with the command that draws it again. A
draw that lies above the row's 1 % is printed, not failed, because the row itself is judged by
`signoff run` on CI's draw.

## Mismatch probes

Outside CI, the `tempco` and `line` benches were run on 40 mismatch samples at tt with
`signoff sim signoff/bandgap.toml BENCH --schematic --corner tt --samples 40`. Every sample
reached the working state. With Q1 and Q2 at 72 and 9 units, line stayed between 0.072 and
0.076 mV/V, tempco spread from 21.0 to 69.3 ppm/°C (sigma 11 ppm/°C) and its tilt from −42.9 to
+69.3 ppm/°C, while the curvature stayed between 22.3 and 24.7 ppm/°C. The offsets that spread
Vref also tilt it, and one sample of 40 lay above the 60 ppm/°C of the tempco row.

With 160 and 20 units, before `bg_res` gained its dummies, the `tempco` bench was run again in the
same way. Tempco spreads from 22.7 to 47.1 ppm/°C (mean 31.0, sigma 7.3 ppm/°C) and its tilt from
−24.5 to +47.1 ppm/°C, while the curvature stays between 30.4 and 32.2 ppm/°C, so no sample of the
40 reaches 60 ppm/°C at tt. The worst nominal corner (sf_hot, 44.1 ppm/°C) has 16 ppm/°C of room,
about two sigmas of the tt spread, and no corner other than tt was run with mismatch. The row is
judged at the nominal corners, so this stays listed as `miss:tempco_mismatch` rather than as a
failed row.

With `bg_npn8`, `bg_res`, `bg_q3` and `bg_pmirror` taken from their extractions, the bench ran once
more on 40 samples at tt (`signoff sim signoff/bandgap.toml tempco --corner tt --samples 40`),
another draw because the extracted cells and the new dummies renumber the instances. Tempco spreads
from 22.8 to 53.0 ppm/°C (mean 32.5, sigma 8.9 ppm/°C) and its tilt from −29.7 to +53.0 ppm/°C,
with the curvature between 30.3 and 31.9 ppm/°C, so again no sample reaches 60 ppm/°C. 15 of the 40
runs gave their figures in way 2 of `attempts.py`. The two sigmas, 7.3 and 8.9 ppm/°C, differ by 20 %,
about 1.3 times the 16 % expected between two sigmas of 40 samples each.

## Corner crossings

Every bench of `bandgap_sf` was run once outside CI at nine crossings of the specification's ranges
(`python3 benches/crossings.py`, which runs `signoff sim` on the schematic with the crossings as
corners), and the `dc` bench with 40 mismatch samples (CI's seeds) at each. The first six are slow
and cold, fast and hot at 1.8 V, and the MOS corners against the other resistor corner. The last
three are the crossings at −40 °C and 3.6 V where the benches once stopped or read a wrong state.
Capacitors are typical at every crossing. The load, load-step and loop benches run at 2.5 V as
their rows do, and the others at the crossing's own supply. The figures below are from that run,
with `dc`, `load` and `startup_slow_loaded` run again (`crossings.py --again`) after the `dc`
window and ways 3 and 4 were added, and `tempco` after its self-heating nodesets were taken out.

| Crossing | MOS | res | hbt | Temperature | VDD |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | wcs | wcs | −40 °C | 3.6 V |
| ff_hot_1v8 | ff | bcs | bcs | 125 °C | 1.8 V |
| ss_bcs_cold | ss | bcs | typ | −40 °C | 1.8 V |
| ss_bcs_hot | ss | bcs | typ | 125 °C | 1.8 V |
| ff_wcs_cold | ff | wcs | typ | −40 °C | 3.6 V |
| ff_wcs_hot | ff | wcs | typ | 125 °C | 3.6 V |
| tt_cold_3v6 | tt | typ | typ | −40 °C | 3.6 V |
| ff_cold_3v6 | ff | typ | typ | −40 °C | 3.6 V |
| ff_bcs_wcs_cold | ff | bcs | wcs | −40 °C | 3.6 V |

| Crossing | Vref (V) | iq (uA) | bias (uA) | spread, 40 samples (%) | highest iq of the samples (uA) | tempco (ppm/°C) | line (mV/V) | load (mV/mA) | PSRR (dB) | noise 1 kHz (nV/√Hz) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | 0.5901 | 29.67 | 0.792 | 0.770 | 29.89 | 29.3 | 0.061 | 0.0029 | 59.3 | 380 |
| ff_hot_1v8 | 0.5850 | 23.88 | 2.569 | 1.097 | 24.18 | 30.0 | 0.096 | 0.0022 | 54.8 | 548 |
| ss_bcs_cold | 0.5888 | 34.40 | 0.953 | 0.764 | 34.67 | 24.7 | 0.058 | 0.0032 | 60.8 | 361 |
| ss_bcs_hot | 0.5898 | 24.23 | 2.559 | 1.085 | 24.52 | 24.7 | 0.090 | 0.0025 | 54.6 | 562 |
| ff_wcs_cold | 0.5867 | 29.56 | 0.798 | 0.776 (1 gave no figure) | 29.79 | 26.7 | 0.063 | 0.0026 | 59.5 | 369 |
| ff_wcs_hot | 0.5862 | 20.76 | 2.139 | 1.103 | 21.00 | 26.7 | 0.102 | 0.0020 | 53.0 | 584 |
| tt_cold_3v6 | 0.5877 | 32.30 | 0.868 | 0.783 (1 gave no figure) | 32.54 | 22.5 | 0.060 | 0.0029 | 59.8 | 364 |
| ff_cold_3v6 | 0.5877 | 32.36 | 0.868 | 0.775 | 32.61 | 22.0 | 0.061 | 0.0028 | 60.0 | 359 |
| ff_bcs_wcs_cold | 0.5922 | 36.06 | 0.946 | 0.764 | 36.33 | 38.9 | 0.058 | 0.0030 | 60.5 | 348 |

| Crossing | loop margin, worst of 0 to 1 mA and 0 to 1 nF (°) | core loop margin (°) | load step, 0 / 1 nF (us) | tail, 0 / 1 nF (mV) |
|---|---|---|---|---|
| ss_cold_3v6 | 70.9 | 53.7 | 12.2 / 14.8 | 1.3e-05 / 1.1e-06 |
| ff_hot_1v8 | 54.8 | 69.5 | 17.3 / 30.7 | 3.8e-06 / 4.3e-06 |
| ss_bcs_cold | 67.9 | 55.4 | 10.3 / 14.2 | 4.9e-06 / 6.4e-07 |
| ss_bcs_hot | 54.8 | 70.9 | 17.7 / 31.9 | 1.7e-05 / 8.8e-06 |
| ff_wcs_cold | 71.2 | 51.1 | 11.8 / 13.5 | 1.7e-05 / 1.4e-06 |
| ff_wcs_hot | 56.9 | 68.7 | 20.9 / 34.2 | 3.1e-05 / 7e-06 |
| tt_cold_3v6 | 69.7 | 53.2 | 11.1 / 14.0 | 5.6e-06 / 1.4e-06 |
| ff_cold_3v6 | 69.9 | 51.8 | 10.8 / 13.4 | 1.6e-05 / 1.4e-06 |
| ff_bcs_wcs_cold | 68.5 | 52.4 | 9.8 / 12.9 | 5.7e-06 / 1e-06 |

The startup benches, at the crossing's own supply and at 3.6 V and 125 °C for the residual:

| Crossing | 1 us ramp (us) | 1 us, 1 nF (us) | 1 us, 1 mA (us) | 10 ms ramp (us) | 10 ms, 1 mA (us) | residual (uA) | residual at 3.6 V, 125 °C (uA) |
|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | 21.5 | 22.6 | 24.5 | 0.0 | 0.0 | 7.7e-09 | 1.2e-05 |
| ff_hot_1v8 | 42.3 | 44.1 | 100.3 | 0.0 | 0.0 | 5.9e-05 | 6.7e-05 |
| ss_bcs_cold | 32.4 | 29.5 | 31.5 | 0.0 | 0.0 | 4.1e-09 | 1.3e-05 |
| ss_bcs_hot | 52.1 | 54.9 | 61.9 | 0.0 | 0.0 | 1.1e-05 | 1.3e-05 |
| ff_wcs_cold | 18.9 | 62.3 | 21.3 | 0.0 | 0.0 | 7.6e-09 | 6.6e-05 |
| ff_wcs_hot | 32.8 | 28.9 | 39.5 | 0.0 | 0.0 | 6.6e-05 | 6.6e-05 |
| tt_cold_3v6 | 19.4 | 21.6 | 22.0 | 0.0 | 0.0 | 1.1e-05 | 2.8e-05 |
| ff_cold_3v6 | 18.3 | 37.9 | 20.5 | 0.0 | 0.0 | 7.7e-09 | 6.6e-05 |
| ff_bcs_wcs_cold | 17.4 | 20.4 | 19.5 | 0.0 | 0.0 | 7.7e-09 | 6.7e-05 |

How the runs went, counting the nominal runs of every bench and the 40 samples of `dc`:

| Crossing | runs | runs with no figure | runs read from a settled state | runs in a way after the first |
|---|---|---|---|---|
| ss_cold_3v6 | 61 | 0 | 1 | 9 |
| ff_hot_1v8 | 61 | 0 | 2 | 1 |
| ss_bcs_cold | 61 | 0 | 0 | 0 |
| ss_bcs_hot | 61 | 0 | 1 | 0 |
| ff_wcs_cold | 61 | 1 | 1 | 7 |
| ff_wcs_hot | 61 | 0 | 0 | 0 |
| tt_cold_3v6 | 61 | 1 | 13 | 17 |
| ff_cold_3v6 | 61 | 0 | 0 | 8 |
| ff_bcs_wcs_cold | 61 | 0 | 0 | 2 |

The settled state was read in 16 `dc` samples, 13 of them at tt, −40 °C and 3.6 V, where the
continuation hops most often, and in the targets of both loaded startup benches fast and hot at
1.8 V. No held bench (`psrr`, `noise`, `loop`, `coreloop`, `zout`) needed it in these runs, so
that path of `settle.part` has not yet run on the core.

Every figure above is from Q1 and Q2 at 72 and 9 units. After the redraw to 160 and 20 units the
`dc` bench ran again at every crossing (`crossings.py --again dc`), and its 40 samples at four of
them. The other five crossings, all cold, were left out for time, and the run was stopped by hand
during the samples of ss_bcs_cold. The samples of the two hot crossings that run last were run with
`signoff sim` on the crossings' configuration.

| Crossing | spread, 40 samples, 72 and 9 units (%) | spread, 160 and 20 units (%) | highest iq of the samples (uA) | samples in a way after the first |
|---|---|---|---|---|
| ss_cold_3v6 | 0.770 | 0.671 over 39 | 29.90 | 3 |
| ff_hot_1v8 | 1.097 | 0.820 | 24.24 | 1 |
| ss_bcs_hot | 1.085 | 0.812 | 24.58 | 1 |
| ff_wcs_hot | 1.103 | 0.822 | 21.05 | 1 |

The hot crossings now spread by 0.81 to 0.82 %, under the row's 1 %, so the repair holds them too.
No sample read a settled state. Sample 12 at ss_cold_3v6 was still in its first way after 23
minutes, in ngspice's gmin stepping, when the run was stopped, which is the stall of
`miss:bench_stall` in another sample.

Every row holds at every crossing except where a miss below says otherwise. The highest supply
current of any sample is 36.33 uA (ff, bcs, wcs at −40 °C and 3.6 V), below the 40 uA of the `iq`
row. With 72 and 9 units the three hot crossings spread by 1.085 to 1.103 % over their 40 samples,
above the 1 % that the `spread` row allows at tt, and with 160 and 20 units by 0.81 to 0.82 %
(table above). With 1 nF the fast ramp
with ff MOS and wcs resistors at −40 °C settles in 62.3 us, three times its 18.9 us without, and
still 37.7 us inside the row. Fast and hot at 1.8 V, the loaded fast ramp settles in 100.3 us,
past the 100 us of the rows, which is the case of `miss:load_1v8`.

Two samples gave no figure. The continuation of sample 25 at tt, −40 °C and 3.6 V ended smoothly in
the latched state (Vref 2.454 V, 49.4 uA), which the branch check cannot see, while the same sample
settles at 0.5883 V and 32.06 uA after a supply ramp (`rampop`). The `dc` bench now prints no
figure outside 0.4 to 0.8 V, as the other benches did (`miss:latched_sweep`). The sweep of sample
17 with ff MOS and wcs resistors at −40 °C stayed in ngspice's dynamic gmin stepping at one point,
and the run was ended after 5 minutes (7 minutes in the first run), because only `signoff`'s
30-minute time-out of a bench would have stopped it (`miss:bench_stall`).

The `loop` and `loadstep` benches at 1.8 V with 1 mA and 1 nF were run before this at the older
crossings with `standalone.py --dynamic` (908dcb9). There the loop found no working state fast and
hot and with ss MOS and bcs resistors, and the load step fast and hot settled in 59.4 us with a
1.09 mV tail. `crossings.py` runs them at 2.5 V only, as their rows do, so these figures stand in
`miss:load_1v8` as they were.

## Rules for the benches

- The load-step bench prints no figure when Vref at the end of a step, or at the end of the idle
  stretch before the first one, lies outside 1 % of the DC operating point of the working state at
  that load, which a continuation in the same deck finds. A loop that collapses under the step (vref
  pulled below ground and opamp1's inputs below the nMOS threshold) therefore fails both load-step
  rows instead of reading a short settling time. `tests/test_dynamic_benches.py` plays a recorded
  collapse (`tests/cases/loadstep_collapsed.txt`), a step that ends 1.2 % low, and one that ends
  0.9 % low, which must read 0 us.
- The loop benches print nothing unless the loop gain at dc is above 20 dB with a positive real
  part, so positive feedback or a dead loop fails the phase-margin rows.

- The startup benches take the expected Vref from a dc continuation of the working state at the
  same corner in the same deck, and print no figure when the run ends outside 1 % of it, so a
  reference stuck at a wrong level fails. Settling that ends during the ramp reads 0 us. Where a
  continuation is read but ends outside the working range (q3 below 0.3 V or Vref outside 0.4 to
  0.8 V), the target is the state at the end of the ramp, if that is a working state that moved by
  less than 50 uV over the last tenth of the run, and the bench prints `target_from_ramp = 1`
  (`continuation.part`, `ramp_end.part`). A slow ramp at ss_cold settled at 0.6012 V while its
  continuation read 0.8345 V, so a working part printed no figure. The fallback cannot tell a
  wrong state inside that range that holds still, and a loaded bench whose unloaded continuation
  left the range prints no figure, because its load resistor is sized from that value.
  `tests/test_startup_target.py` runs both parts on recorded vectors (`tests/cases/`).
  `tests/test_startup_benches.py` plays a recorded stuck reference
  (`tests/cases/startup_stuck.txt`), one that settles during the slow ramp
  (`tests/cases/startup_slow_early.txt`), ends 1.1 % and 0.9 % low, and a known exponential.
- Both startup ramps run unloaded and again with a resistor on VREF that draws 1 mA at the
  corner's Vref (rows `startup_fast_loaded` and `startup_slow_loaded`). Opamp1's inputs sit one VBE
  above `vb`, so its common-mode range holds with vref at 0 V while the output device is held off.
- The startup benches run with no capacitor on VREF (the locked rows) and with 1 nF, the top of
  the permitted range (row `startup_fast_cload`), as the load-step bench does (rows
  `loadstep_settle_cload` and `loadstep_ripple_cload`).
- The current that the startup still injects once Vref has settled is a binding row at every
  corner (`startup_residual`) and at 3.6 V and 125 °C at every process corner
  (`startup_residual_hot`), with a limit of 0.02 uA. OSDI devices give ngspice no terminal
  currents, so the slow ramp drives copies of the four devices that touch the core (both injection
  devices and both hold devices) to the same terminal voltages and sums their currents at its
  last point.
