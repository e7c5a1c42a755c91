import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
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
STARTS = ("startup_fast", "startup_fast_loaded", "startup_slow", "startup_slow_loaded")
# the dynamic benches run at the crossings with the heaviest output: 1 mA and 1 nF
DYNAMIC = {"loop": {"iload": "1m", "cload": "1n"}, "loadstep": {"cload": "1n"}}

# slow and cold, fast and hot at 1.8 V, and the MOS corners against the other resistor corner
CROSSINGS = (
    ("ss_cold_3v6", "ss", "wcs", "wcs", -40, 3.6),
    ("ff_hot_1v8", "ff", "bcs", "bcs", 125, 1.8),
    ("ss_bcs_cold", "ss", "bcs", "typ", -40, 1.8),
    ("ss_bcs_hot", "ss", "bcs", "typ", 125, 1.8),
    ("ff_wcs_cold", "ff", "wcs", "typ", -40, 3.6),
    ("ff_wcs_hot", "ff", "wcs", "typ", 125, 3.6),
)


def bench_text(bench, variant, thermal=None):
    """A rendered bench without its title, with its includes written in and the simulation netlist's
    names for the npn self-heating nodes, or the given nodesets in their place."""
    folder = ROOT / "build/benches" / variant
    netlist = ROOT / "build/netlist/sim" / f"bandgap_{variant}.spice"
    for path in (folder / f"{bench}.sp", netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built: run make netlists benches first")
    body = (folder / f"{bench}.sp").read_text().split("\n", 1)[1]
    if thermal is None:
        thermal = render.thermal_text(netlist.read_text(), f"bandgap_{variant}", drawn=())
    return body.replace(".include thermal.inc", thermal)


def deck(bench, variant, mos, res, hbt, temp, vdd, cap="typ", params=None):
    """A rendered bench with the kit's models and the schematic, for ngspice without signoff."""
    netlist = ROOT / "build/netlist/sim" / f"bandgap_{variant}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is not built: run make netlists first")
    # signoff appends its parameters after the deck, and so does this
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([f"bandgap {variant} {bench} at {mos} {res} {hbt} {temp} C {vdd} V",
                      *spice.model_lines(mos, res, hbt, cap=cap), f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", bench_text(bench, variant).replace("\n.end\n", "\n"), *extra, ".end", ""])


def measure(bench, variant, point, folder, params=None):
    name, *corner = point
    output = spice.run(deck(bench, variant, *corner, params=params), Path(folder) / f"{bench}_{name}_{corner[-1]}")
    return spice.figures(output, FIGURES[bench])


def dynamic(args):
    """The loop and load-step benches at each crossing's supply and at 2.5 V. A run that prints no figure
    is reported as such, a transient that ngspice stops with a time step too small is reported as stopped,
    and any other failure stops the table."""
    jobs = [(bench, (*point[:5], vdd)) for point in CROSSINGS for vdd in sorted({point[5], 2.5})
            for bench in DYNAMIC]

    def one(job):
        bench, point = job
        try:
            return measure(bench, args.variant, point, args.out, DYNAMIC[bench])
        except spice.SpiceError as error:
            # a loop with no gain at any frequency fails its measures, and the bench then says why
            output = Path(args.out) / f"{bench}_{point[0]}_{point[-1]}" / "ngspice.out"
            text = output.read_text() if output.is_file() else ""
            dead = "Error: measure" in str(error) and "the core is not in its working state" in text
            if "ngspice exited with" in str(error) and "Timestep too small" in text:
                return {"error": str(error), "cell": "stopped: time step too small"}
            if "printed no figure" not in str(error) and not dead:
                raise
            return {"error": str(error), "cell": "no figure"}
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    print("| Crossing | VDD | phase margin, 1 mA, 1 nF (°) | unity gain (kHz) | load step settling, 1 nF (us) | tail (mV) |")
    print("|---|---|---|---|---|---|")
    for point in dict.fromkeys((job[1] for job in jobs)):
        loop, step = results[("loop", point)], results[("loadstep", point)]
        cells = [f"{loop['pm_deg']:.1f}", f"{loop['ugf_khz']:.1f}"] if "error" not in loop else [loop["cell"], ""]
        cells += [f"{step['settle_us']:.1f}", f"{step['tail_mv']:.3f}"] if "error" not in step else [step["cell"], ""]
        print(f"| {point[0]} | {point[5]} V | " + " | ".join(cells) + " |")


def startup(args):
    """Both ramps, unloaded and loaded, at each crossing's own supply; a run that prints no figure is
    reported as such."""
    jobs = [(bench, point) for point in CROSSINGS for bench in STARTS]

    def one(job):
        bench, point = job
        try:
            return measure(bench, args.variant, point, args.out)
        except spice.SpiceError as error:
            if "printed no figure" not in str(error):
                raise
            return None
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    print("| Crossing | VDD | 1 us ramp (us) | 1 us, 1 mA (us) | 10 ms ramp (us) | 10 ms, 1 mA (us) | residual (uA) |")
    print("|---|---|---|---|---|---|---|")
    for point in CROSSINGS:
        found = [results[(bench, point)] for bench in STARTS]
        cells = [f"{result['settle_us']:.1f}" if result else "no figure" for result in found]
        residual = max((result["residual_ua"] for result in found if result), default=None)
        cells.append(f"{residual:.2g}" if residual is not None else "no figure")
        print(f"| {point[0]} | {point[5]} V | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(description="the benches at the corner crossings")
    parser.add_argument("--variant", default="sf")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--dynamic", action="store_true", help="the loop and load-step benches instead")
    parser.add_argument("--startup", action="store_true", help="the startup benches instead")
    args = parser.parse_args()
    if args.dynamic:
        dynamic(args)
        return
    if args.startup:
        startup(args)
        return
    jobs = [("dc", point) for point in CROSSINGS] + [("tempco", point) for point in CROSSINGS[2:]]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: measure(job[0], args.variant, job[1], args.out), jobs))
    print("| Crossing | MOS | res | hbt | Temperature | VDD | Vref (V) | iq (uA) | bias (uA) | tempco (ppm/°C) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    tempco = {job[1][0]: result for job, result in zip(jobs, results) if job[0] == "tempco"}
    for (bench, point), result in zip(jobs, results):
        if bench != "dc":
            continue
        name, mos, res, hbt, temp, vdd = point
        box = f"{tempco[name]['tc_ppm']:.1f}" if name in tempco else "not run"
        print(f"| {name} | {mos} | {res} | {hbt} | {temp} °C | {vdd} V | {result['vref_v']:.4f} | "
              f"{result['iq_ua']:.2f} | {result['bias_ua']:.3f} | {box} |")


if __name__ == "__main__":
    main()
