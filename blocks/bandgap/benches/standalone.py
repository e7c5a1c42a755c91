import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "blocks/bandgap/analysis"))

import spice  # noqa: E402

sys.path.insert(0, str(ROOT / "blocks/bandgap/benches"))
import render  # noqa: E402

FIGURES = {"dc": ("vref_v", "iq_ua", "iptat_ua", "ictat_ua", "bias_ua"),
           "tempco": ("tc_ppm", "tilt_ppm", "curvature_ppm"), "line": ("line_mv_per_v",),
           "loop": ("pm_deg", "ugf_khz"), "coreloop": ("pm_deg", "ugf_khz"), "loadstep": ("settle_us", "tail_mv"),
           **{name: ("settle_us", "residual_ua") for name in ("startup_fast", "startup_fast_loaded", "startup_slow",
                                                             "startup_slow_loaded")}}


def bench_text(bench, variant, thermal=None, form="short"):
    """A rendered bench of one form without its title, with its includes written in and the simulation
    netlist's names for the npn self-heating nodes where the form sets them, or the given text in their
    place."""
    folder = ROOT / "build/benches" / variant / form
    netlist = ROOT / "build/netlist/sim" / f"bandgap_{variant}.spice"
    for path in (folder / f"{bench}.sp", netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built: run make netlists benches first")
    body = (folder / f"{bench}.sp").read_text().split("\n", 1)[1]
    # the short form of a bench in render.NODESET_BENCHES names the full form's nodesets
    nodesets = thermal
    if thermal is None:
        thermal = render.thermal_file(form, netlist.read_text(), f"bandgap_{variant}", drawn=())
        nodesets = render.thermal_file("full", netlist.read_text(), f"bandgap_{variant}", drawn=())
    return body.replace(".include thermal_nodesets.inc", nodesets).replace(".include thermal.inc", thermal)


def deck(bench, variant, mos, res, hbt, temp, vdd, cap="typ", params=None, form="short"):
    """A rendered bench with the kit's models and the schematic, for ngspice without signoff."""
    netlist = ROOT / "build/netlist/sim" / f"bandgap_{variant}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is not built: run make netlists first")
    # signoff appends its parameters after the deck, and so does this
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([f"bandgap {variant} {bench} at {mos} {res} {hbt} {temp} C {vdd} V",
                      *spice.model_lines(mos, res, hbt, cap=cap), f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", bench_text(bench, variant, form=form).replace("\n.end\n", "\n"), *extra, ".end", ""])


def measure(bench, variant, point, folder, params=None, form="short"):
    name, *corner = point
    output = spice.run(deck(bench, variant, *corner, params=params, form=form), Path(folder) / f"{bench}_{name}_{corner[-1]}")
    return spice.figures(output, FIGURES[bench])
