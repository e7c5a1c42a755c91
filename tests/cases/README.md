# Test cases

The project's own test inputs. The text files with a `#` header say what they hold. The recordings
below come from runs of the project's benches on the `bandgap_sf` schematic, and the tests replay
them without a circuit, because any later change to the netlist draws every mismatch sample anew.

| File | Recorded from | Used by |
|---|---|---|
| `sweep_alternating.txt` | the `dc` sweep of sample 10 of CI's draw at the crossing of ff MOS, bcs resistors, wcs HBT, −40 °C and 3.6 V, with Vref, supply current and every loop node at each step | `test_branch.py` |
| `sweep_working.txt` | the same sweep of sample 1 at that crossing | `test_branch.py` |
| `abort_dc_sweep.out` | the `dc` bench of sample 20260001 at fs_cold (`--seed 2026`), stopped in its sweep at 1.64 V | `test_attempts.py` |
| `abort_startup_sweep.out` | `startup_fast` at tt, −40 °C and 3.6 V, stopped in its sweep at 1.51 V | `test_attempts.py` |
| `abort_held_sweep.out` | `psrr` at ff, −40 °C and 3.6 V, stopped in its sweep at 1.59 V | `test_attempts.py` |
| `abort_slow_ramp.out` | `startup_slow` of sample 70700010 at ss_cold (`--seed 7070`), stopped at 5.68 ms with a time step too small | `test_attempts.py`, `test_crossings.py` |
| `ended_dc.out` | the `dc` bench at tt, run to its end | `test_attempts.py` |
| `branch_left_line.out` | the `line` bench at ff_hot with Q1 and Q2 at 136 and 17 units, whose sweep ended off one branch with no figure | `test_attempts.py` |
| `spread_values.toml` | written by hand in the form of the `[spread]` section of the analysis's values file, with illustrative numbers | `test_draws.py` |
| `mm_ok_netlist.spice` | written by hand, a shortened copy of the cells that `signoff sim` renders for the `dc` bench, with one or two instances of each kind and one continuation line | `test_draws.py` |
| `parasitics_star.spice` | written by hand in the form of signoff's Magic extraction, two rppd units in series with one floating node and three capacitors between nets, whose grounded values the test works out by hand | `test_parasitics.py` |
| `startup_sweep_inside.txt` | written by hand in the form of `sweep_working.txt`: the last 100 mV of a smooth supply continuation to 3.3 V that ends in the working state at 0.6010 V | `test_startup_target.py` |
| `startup_sweep_high.txt` | written by hand, the same continuation ending smoothly at 0.8345 V, outside the working range, where the continuation of one mismatch sample of the slow ramp bench at ss_cold ended | `test_startup_target.py` |
| `startup_ramp_settled.txt` | written by hand, a 10 ms supply ramp run to 10.2 ms in which Vref settles at 0.6012 V, as that sample's ramp did, with q3 and the four startup copies' currents | `test_startup_target.py` |
| `startup_ramp_high.txt` | written by hand, the same ramp ending steady at 0.8345 V | `test_startup_target.py` |
| `startup_ramp_drifting.txt` | written by hand, the same ramp still rising by 2.4 mV over its last tenth | `test_startup_target.py` |

The two sweeps and the four stopped runs were recorded with the benches as they were at 908dcb9,
`ended_dc.out` with the repaired `dc` bench, and `branch_left_line.out` in the `signoff run` of the spread
repair. The logs were shortened by taking out the kit's
OSDI debug lines, the model and nodeset warnings, blank lines and the node listings that ngspice prints after a failed operating point. The sweeps
are the vectors of ngspice's ASCII raw output typed out as a table, one line a step, which
`test_branch.py` writes back as a raw file for ngspice to load.
